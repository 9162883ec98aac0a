#!/bin/sh
# LVS of one cell: Magic extraction of the GDS, netgen against the reference
# SPICE, verdict by check.py.
#   run.sh CELL GDS REFERENCE.spice RUNDIR
# RUNDIR is emptied first; it ends up holding layout.gds (the input without
# well labels below the top cell), extract.log, CELL.spice (layout),
# netgen.log, lvs.out / lvs.json (netgen report) and verdict.txt.
# Exit status: 0 pass, 1 LVS fail, 2 tool or input error.
set -eu
if [ $# -ne 4 ]; then
    echo "usage: run.sh CELL GDS REFERENCE.spice RUNDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
gds=$(realpath "$2")
ref=$(realpath "$3")
rundir=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
for f in "$gds" "$ref"; do
    [ -r "$f" ] || { echo "run.sh: $cell: cannot read $f" >&2; exit 2; }
done

rm -rf "$rundir"
mkdir -p "$rundir"
cd "$rundir"
start=$(date +%s)

# Only the wells' physical connections count below the top cell.
klayout -b -r "$here/strip_well_labels.py" -rd input="$gds" -rd output=layout.gds \
    -rd top="$cell" </dev/null >strip.log 2>&1 || {
    echo "run.sh: $cell: strip_well_labels.py failed, see $rundir/strip.log" >&2; exit 2; }

LVS_GDS=layout.gds LVS_CELL=$cell magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/extract.tcl" </dev/null >extract.log 2>&1 || {
    echo "run.sh: $cell: Magic extraction failed, see $rundir/extract.log" >&2; tail -5 extract.log >&2; exit 2; }
[ -s "$cell.spice" ] || { echo "run.sh: $cell: no extracted netlist" >&2; exit 2; }

LVS_CELL=$cell netgen -batch lvs "$cell.spice $cell" "$ref $cell" \
    "$here/setup.tcl" lvs.out -json </dev/null >netgen.log 2>&1 || {
    echo "run.sh: $cell: netgen failed, see $rundir/netgen.log" >&2; tail -5 netgen.log >&2; exit 2; }

status=0
python3 "$here/check.py" "$cell" lvs.out "$cell.spice" "$ref" >verdict.txt || status=$?
cat verdict.txt
echo "  ($cell: extract + LVS $(($(date +%s) - start)) s, report $rundir/lvs.out)"
exit $status
