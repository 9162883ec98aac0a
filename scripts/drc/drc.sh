#!/bin/sh
# Run the kit's full KLayout DRC deck on one GDS cell and count the result.
# usage: scripts/drc/drc.sh CELL.gds TOPCELL OUTDIR [EXPECTED_RULE]
# Rule groups: feol, beol, offgrid, and floating_met (metal on no via or
# contact: m1.x .. m5.x, inside the beol group); density and fill belong to a
# finished tile. The count refuses a report in which the floating group is missing.
set -eu
"$(dirname "$0")/../kit_check.sh" libs.tech/klayout/drc/sky130A_mr.drc
gds=$(realpath "$1"); top=$2; out=$3; expect=${4:-}
mkdir -p "$out"
out=$(realpath "$out")
deck=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/klayout/drc/sky130A_mr.drc
rm -f "$out/$top.lyrdb"
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$out/$top.lyrdb" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 >"$out/$top.klayout.log" 2>&1 ||
  { tail -20 "$out/$top.klayout.log"; echo "drc.sh: KLayout failed on $top"; exit 1; }
[ -s "$out/$top.lyrdb" ] || { echo "drc.sh: no report written for $top"; exit 1; }
klayout -b -r "$(dirname "$0")/count_lyrdb.py" -rd report="$out/$top.lyrdb" -rd floating_met=1 -rd expect="$expect"
