#!/bin/sh
# Post-layout (R+C) extraction of one cell.
#   run.sh CELL GDS REFERENCE.spice RUNDIR OUTDIR
# RUNDIR (emptied first) holds Magic's files and extract.log; OUTDIR receives
# CELL_pex.spice (.subckt CELL with the schematic's pin order) and
# CELL_caps.txt (extracted wire capacitance per pin net, fF).
set -eu
if [ $# -ne 5 ]; then
    echo "usage: run.sh CELL GDS REFERENCE.spice RUNDIR OUTDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
gds=$(realpath "$2")
ref=$(realpath "$3")
rundir=$4
mkdir -p "$5"
outdir=$(realpath "$5")
: "${PDK_ROOT:?PDK_ROOT is not set}"
for f in "$gds" "$ref"; do
    [ -r "$f" ] || { echo "pex run.sh: $cell: cannot read $f" >&2; exit 2; }
done

rm -rf "$rundir" "$outdir/${cell}_pex.spice" "$outdir/${cell}_caps.txt"
mkdir -p "$rundir"
cd "$rundir"
start=$(date +%s)

# Only the wells' physical connections count below the top cell.
klayout -b -r "$here/../lvs/strip_well_labels.py" -rd input="$gds" -rd output=layout.gds \
    -rd top="$cell" </dev/null >strip.log 2>&1 || {
    echo "pex run.sh: $cell: strip_well_labels.py failed, see $rundir/strip.log" >&2; exit 2; }

PEX_GDS=layout.gds PEX_CELL=$cell magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/extract.tcl" </dev/null >extract.log 2>&1 || {
    echo "pex run.sh: $cell: Magic extraction failed, see $rundir/extract.log" >&2; tail -5 extract.log >&2; exit 2; }

# Write to temporaries so a failure leaves nothing half-written in OUTDIR.
python3 "$here/finish.py" "$cell" "${cell}_raw.spice" "$ref" "${cell}_pex.spice" "${cell}_caps.txt"
mv "${cell}_pex.spice" "${cell}_caps.txt" "$outdir/"
cat "$outdir/${cell}_caps.txt"
echo "  ($cell: R+C extraction $(($(date +%s) - start)) s, netlist $outdir/${cell}_pex.spice)"
