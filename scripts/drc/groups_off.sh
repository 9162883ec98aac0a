#!/bin/sh
# The count must refuse a deck run that checked less than drc.sh asks for:
# with no rule groups switched on the deck writes a report with zero
# categories and "0 errors" even on a broken layout; with feol, beol and
# offgrid but not floating_met its floating-metal checks (m1.x .. m5.x) are missing.
# usage: scripts/drc/groups_off.sh BROKEN.gds TOPCELL OUTDIR
set -u
"$(dirname "$0")/../kit_check.sh" libs.tech/klayout/drc/sky130A_mr.drc || exit 2
gds=$(realpath "$1"); top=$2; mkdir -p "$3"; out=$(realpath "$3")
here=$(dirname "$0")
deck=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/klayout/drc/sky130A_mr.drc

# refused TAG REASON [DECK SWITCHES...]: the deck run with those switches only
# must be refused by the count (as drc.sh calls it) for REASON.
refused() {
  tag=$1 reason=$2; shift 2
  klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$out/$tag.lyrdb" "$@" >"$out/$tag.log" 2>&1
  if klayout -b -r "$here/count_lyrdb.py" -rd report="$out/$tag.lyrdb" -rd floating_met=1 >"$out/$tag.count.txt" 2>&1; then
    echo "groups_off.sh: FAIL: the count accepted a run with $tag"; cat "$out/$tag.count.txt"; exit 1
  fi
  grep -q "$reason" "$out/$tag.count.txt" || { echo "groups_off.sh: FAIL: $tag refused for the wrong reason"; cat "$out/$tag.count.txt"; exit 1; }
  echo "deck with $tag: refused for \"$reason\" (as it must be)"
}
refused groups-off "zero rule categories"
refused floating_met-off "floating-metal group did not run" -rd feol=1 -rd beol=1 -rd offgrid=1
