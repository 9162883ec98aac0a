#!/bin/sh
# The deck with no rule groups switched on writes a report with zero
# categories and "0 errors" even on a broken layout: the count must refuse it.
# usage: scripts/drc/groups_off.sh BROKEN.gds TOPCELL OUTDIR
set -u
"$(dirname "$0")/../kit_check.sh" libs.tech/klayout/drc/sky130A_mr.drc || exit 2
gds=$(realpath "$1"); top=$2; mkdir -p "$3"; out=$(realpath "$3")
deck=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/klayout/drc/sky130A_mr.drc
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$out/$top.lyrdb" >"$out/klayout.log" 2>&1
if klayout -b -r "$(dirname "$0")/count_lyrdb.py" -rd report="$out/$top.lyrdb" >"$out/count.txt" 2>&1; then
  echo "groups_off.sh: FAIL: the count accepted a run with no rule groups"; cat "$out/count.txt"; exit 1
fi
grep -q "zero rule categories" "$out/count.txt" || { echo "groups_off.sh: FAIL: wrong reason"; cat "$out/count.txt"; exit 1; }
echo "deck with rule groups off: refused for zero rule categories (as it must be)"
