#!/bin/sh
# Compile whole blocks and sign their layout off.
# usage: blocks.sh BIN DIR TIMES check|pex ROWS:COLS:MUX...
#   check: KLayout full deck + Magic drc(full) (scripts/drc/run.sh), then LVS
#          (scripts/lvs/run.sh) of DIR/<name>/<name>.gds against <name>.spice
#   pex:   R+C extraction of the same block (its LVS run's prepared layout) into DIR/<name>/pex
# BLOCK=macro signs off whole macros (attile-sram macro) instead of arrays.
# Every size runs even if one fails; the exit status is non-zero if any failed.
set -u
block=${BLOCK:-compile}
bin=$1 dir=$2 times=$3 what=$4
shift 4
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
status=0
n=0
for size in "$@"; do
  n=$((n + 1))
  IFS=: read -r rows cols mux <<EOF
$size
EOF
  name=attile_sram_${rows}x${cols}_m${mux}
  out=$dir/$name
  echo "== $what $name ($n of $#)"
  if [ "$what" = check ]; then
    "$here/timed.sh" "$times" "compile $name" "$bin" "$block" --rows "$rows" --cols "$cols" --mux "$mux" --out "$out" || { status=1; continue; }
    "$here/timed.sh" "$times" "drc $name" "$root/scripts/drc/run.sh" "$name" "$out/$name.gds" "$out/drc" || status=1
    "$here/timed.sh" "$times" "lvs $name" "$root/scripts/lvs/run.sh" "$name" "$out/$name.gds" "$out/$name.spice" "$out/lvs" || status=1
  else
    [ -f "$out/lvs/layout.gds" ] || { echo "blocks.sh: $out/lvs/layout.gds missing: run the check first" >&2; status=1; continue; }
    "$here/timed.sh" "$times" "pex $name" "$root/scripts/pex/run.sh" "$name" "$out/lvs" "$out/$name.spice" "$out/pex-run" "$out/pex" || status=1
  fi
done
exit $status
