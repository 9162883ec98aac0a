#!/bin/sh
# DRC of one cell: the kit's full KLayout deck (sign-off; any violation fails)
# and Magic's drc(full) count beside it.
# usage: scripts/drc/run.sh CELL GDS OUTDIR
# Magic's latch-up tap rules (LU.2, LU.3, nwell.4) can only be met by a
# tiled block with its taps; on a lone bitcell or word-line driver (tapped by
# the row's tap column) they are reported, not failed,
# and the tiled block (attile_array2x2) must be clean of them too.
set -u
cell=$1; gds=$2; out=$3
here=$(dirname "$0")
"$here/../kit_check.sh" libs.tech/klayout/drc/sky130A_mr.drc libs.tech/magic/sky130A.magicrc || exit 2
mkdir -p "$out"
t0=$(date +%s)
"$here/drc.sh" "$gds" "$cell" "$out" >"$out/$cell.klayout.txt" 2>&1
kl_rc=$?
cat "$out/$cell.klayout.txt"
MAGIC_DRC_GDS=$(realpath "$gds") MAGIC_DRC_TOP=$cell \
  magic -dnull -noconsole -rcfile "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/magic/sky130A.magicrc" \
  "$(realpath "$here/magic_drc.tcl")" >"$out/$cell.magic.log" 2>&1 </dev/null
grep -E '^  [0-9]+  |^magic drc' "$out/$cell.magic.log" | tee "$out/$cell.magic.txt"
magic_total=$(sed -n 's/^magic drc(full) .*: \([0-9]*\) errors$/\1/p' "$out/$cell.magic.log")
[ -n "$magic_total" ] || { echo "run.sh: Magic DRC did not report a count for $cell"; exit 1; }
# Magic errors other than the tap-distance rules a lone leaf cell cannot meet.
magic_other=$(grep -E '^  [0-9]+  ' "$out/$cell.magic.txt" | grep -vE '\((LU\.2|LU\.3|nwell\.4)\)$' |
  awk '{s+=$1} END {print s+0}')
case $cell in attile_bitcell | attile_wl_driver) ;; *) magic_other=$magic_total ;; esac
kl_total=$(sed -n 's/.* \([0-9]*\) violations$/\1/p' "$out/$cell.klayout.txt")
echo "$cell klayout=${kl_total:-?} magic=$magic_total magic_not_tap=$magic_other seconds=$(( $(date +%s) - t0 ))" >"$out/$cell.summary"
[ $kl_rc -eq 0 ] && [ "$magic_other" -eq 0 ]
