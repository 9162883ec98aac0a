#!/bin/sh
# Post-layout (R+C) extraction of one cell that has passed LVS.
#   run.sh CELL LVSDIR REFERENCE.spice RUNDIR OUTDIR
# LVSDIR is the cell's scripts/lvs/run.sh run directory: its layout.gds (the
# prepared layout, well labels stripped) is extracted, and its verdict.txt
# must say PASS. RUNDIR (emptied first) holds Magic's files and extract.log;
# OUTDIR receives CELL_pex.spice (.subckt CELL with the schematic's pin
# order) and CELL_caps.txt (extracted wire capacitance per pin net, fF).
set -eu
tag="pex run.sh"
if [ $# -ne 5 ]; then
    echo "usage: run.sh CELL LVSDIR REFERENCE.spice RUNDIR OUTDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../lvs/common.sh"
need_readable "$2/layout.gds" "$2/verdict.txt" "$3"
grep -q "^LVS $cell: PASS" "$2/verdict.txt" || {
    echo "$tag: $cell: $2/verdict.txt is not an LVS pass; a post-layout netlist needs one" >&2; exit 2; }
layout=$(realpath "$2/layout.gds")
ref=$(realpath "$3")
rundir=$4
mkdir -p "$5"
outdir=$(realpath "$5")
rm -f "$outdir/${cell}_pex.spice" "$outdir/${cell}_caps.txt"
fresh_rundir "$rundir"
start=$(date +%s)

magic_batch "$here/extract.tcl" "$layout"

# Write to temporaries so a failure leaves nothing half-written in OUTDIR.
python3 "$here/finish.py" "$cell" "${cell}_raw.spice" "$ref" "${cell}_pex.spice" "${cell}_caps.txt"
mv "${cell}_pex.spice" "${cell}_caps.txt" "$outdir/"
cat "$outdir/${cell}_caps.txt"
echo "  ($cell: R+C extraction $(($(date +%s) - start)) s, netlist $outdir/${cell}_pex.spice)"
