#!/bin/sh
# LVS of one cell: Magic extraction of the GDS, netgen against the reference
# SPICE, verdict by check.py.
#   run.sh CELL GDS REFERENCE.spice RUNDIR
# RUNDIR is emptied first; it ends up holding layout.gds (the input without
# well labels below the top cell: the prepared layout scripts/pex/run.sh
# extracts too), extract.log, CELL.spice (layout), netgen.log, lvs.out /
# lvs.json (netgen report) and verdict.txt.
# Exit status: 0 pass, 1 LVS fail, 2 tool or input error.
set -eu
tag=run.sh
if [ $# -ne 4 ]; then
    echo "usage: run.sh CELL GDS REFERENCE.spice RUNDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
. "$here/common.sh"
need_readable "$2" "$3"
gds=$(realpath "$2")
ref=$(realpath "$3")
rundir=$4
fresh_rundir "$rundir"
start=$(date +%s)

# Only the wells' physical connections count below the top cell.
klayout -b -r "$here/strip_well_labels.py" -rd input="$gds" -rd output=layout.gds \
    -rd top="$cell" </dev/null >strip.log 2>&1 || {
    echo "$tag: $cell: strip_well_labels.py failed, see $rundir/strip.log" >&2; exit 2; }

magic_batch "$here/extract.tcl" layout.gds
[ -s "$cell.spice" ] || { echo "$tag: $cell: no extracted netlist" >&2; exit 2; }

LVS_CELL=$cell netgen -batch lvs "$cell.spice $cell" "$ref $cell" \
    "$here/setup.tcl" lvs.out -json </dev/null >netgen.log 2>&1 || {
    echo "$tag: $cell: netgen failed, see $rundir/netgen.log" >&2; tail -5 netgen.log >&2; exit 2; }

status=0
python3 "$here/check.py" "$cell" lvs.out "$cell.spice" "$ref" >verdict.txt || status=$?
cat verdict.txt
echo "  ($cell: extract + LVS $(($(date +%s) - start)) s, report $rundir/lvs.out)"
exit $status
