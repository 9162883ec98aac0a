#!/bin/sh
# Planted fault: a 16x16 block compiled with its tap columns removed must be
# refused by the compiler's latch-up tap rule (LU.2/LU.3), naming the rule,
# with nothing written. Passes only if the compile fails for that reason.
# usage: no_taps.sh BIN OUTDIR   (OUTDIR under build/)
set -u
bin=$1 out=$2
rm -rf "$out"
mkdir -p "$(dirname "$out")"
if "$bin" compile --rows 16 --cols 16 --mux 4 --plant-fault no-taps --out "$out" >"$out.log" 2>&1; then
  echo "fault no-taps: compile ACCEPTED a block without taps: the latch-up rule caught nothing" >&2
  exit 1
fi
grep -q 'latch-up tap distance rule LU.2' "$out.log" || {
  cat "$out.log" >&2
  echo "fault no-taps: compile failed, but not on the latch-up tap rule" >&2
  exit 1
}
if [ -n "$(ls -A "$out" 2>/dev/null)" ]; then
  echo "fault no-taps: the refused compile left files in $out" >&2
  exit 1
fi
echo "fault no-taps: caught by the compiler's latch-up rule: $(grep -m1 -o 'rule LU[^(]*' "$out.log")"
