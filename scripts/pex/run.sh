#!/bin/sh
# Post-layout (R+C) extraction of one cell that has passed LVS.
#   [PEX=c] run.sh CELL LVSDIR REFERENCE.spice RUNDIR OUTDIR
# LVSDIR is the cell's scripts/lvs/run.sh run directory: its layout.gds (the
# prepared layout, well labels stripped) is extracted, and its verdict.txt
# must say PASS. RUNDIR (emptied first) holds Magic's files and extract.log;
# OUTDIR receives CELL_pex.spice (.subckt CELL with the schematic's pin
# order) and CELL_caps.txt (extracted wire capacitance per pin net, fF).
# With PEX=c the wire resistance is left out (capacitance only) and the files
# are CELL_pex_c.spice and CELL_caps_c.txt.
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
case "${PEX:-rc}" in
    rc) sfx="" kind="R+C" ;;
    c) sfx="_c" kind="C-only" ;;
    *) echo "$tag: PEX='$PEX': known: rc, c" >&2; exit 2 ;;
esac
net="${cell}_pex$sfx.spice" caps="${cell}_caps$sfx.txt"
rm -f "$outdir/$net" "$outdir/$caps"
fresh_rundir "$rundir"
start=$(date +%s)

magic_batch "$here/extract.tcl" "$layout"

# Write to temporaries so a failure leaves nothing half-written in OUTDIR.
python3 "$here/finish.py" "$cell" "${cell}_raw.spice" "$ref" "$net" "$caps"
mv "$net" "$caps" "$outdir/"
cat "$outdir/$caps"
echo "  ($cell: $kind extraction $(($(date +%s) - start)) s, netlist $outdir/$net)"
