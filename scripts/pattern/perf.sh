#!/bin/sh
# Time `compile` per size, every view (netlist + GDS with its latch-up check;
# wall clock to the microsecond, peak RSS from
# /usr/bin/time) and fail if the cost grows faster than the number of cells:
# from 16x16 to 64x64 (16x the cells) the time may grow at most 24x.
# Usage: perf.sh BIN OUTDIR
set -eu
bin=$1 out=$2
mkdir -p "$out"
printf '%-8s %8s %12s %14s  (compile: netlist + GDS)\n' size cells "time ms" "peak RSS KB"
for n in 8 16 32 64; do
  t0=$(date +%s%N)
  /usr/bin/time -f '%M' -o "$out/rss_$n" "$bin" compile --rows $n --cols $n --mux 2 --out "$out/$n" >/dev/null
  t1=$(date +%s%N)
  us=$(( (t1 - t0) / 1000 ))
  echo $us >"$out/us_$n"
  printf '%-8s %8d %12.1f %14s\n' "${n}x$n" $((n * n)) "$(awk "BEGIN{print $us/1000}")" "$(cat "$out/rss_$n")"
done
t16=$(cat "$out/us_16") t64=$(cat "$out/us_64")
if [ $((t64)) -gt $((24 * t16)) ]; then
  echo "perf: 64x64 took ${t64} us against ${t16} us at 16x16: more than 24x for 16x the cells" >&2
  exit 1
fi
echo "perf: 64x64 / 16x16 time ratio $(awk "BEGIN{printf \"%.2f\", $t64/$t16}") for 16x the cells"
