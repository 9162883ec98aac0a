#!/bin/sh
# Each planted fault must make the pattern test fail, for its own reason:
#   flip-cell    a cell outside the tested words starts inverted -> "cell row R col C: ends at"
#   wrong-write  the first write drives bit 0 inverted        -> "read (op 1) row 0 col 0: expected 0"
# A 4x4 array is enough to show the checks fire.
# Usage: faults.sh BIN BUILD
set -u
bin=$1 build=$2
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
run() { # fault expected-text
  "$bin" --build "$build" pattern --rows 4 --cols 4 --mux 2 --corner tt --plant-fault "$1" >"$tmp/$1.log" 2>&1
  echo $? >"$tmp/$1.rc"
}
# One ngspice process each: side by side only when JOBS allows two.
if [ "${JOBS:-$(nproc)}" -ge 2 ] 2>/dev/null; then
  run flip-cell & run wrong-write & wait
else
  run flip-cell; run wrong-write
fi
status=0
printf '%-12s %-40s %s\n' fault "expected finding" caught
for pair in "flip-cell|cell row 2 col 1: ends at" "wrong-write|read (op 1) row 0 col 0: expected 0"; do
  f=${pair%%|*} want=${pair#*|}
  if [ "$(cat "$tmp/$f.rc")" != 0 ] && grep -qF "$want" "$tmp/$f.log"; then
    caught=yes
  else
    caught=no; status=1; cat "$tmp/$f.log"
  fi
  printf '%-12s %-40s %s\n' "$f" "$want" "$caught"
done
exit $status
