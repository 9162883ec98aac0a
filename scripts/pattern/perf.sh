#!/bin/sh
# The cost of `compile` per size, every view (netlist + GDS with its latch-up
# check). The limit is a count: the instructions it executes (valgrind
# --tool=callgrind, the same for the same binary and input however loaded the
# machine) may grow at most 1.5x faster than the number of cells, so from
# 16x16 to 64x64 (16x the cells) at most 24x. Wall time and peak RSS
# (/usr/bin/time) are reported beside it, not checked.
# Usage: perf.sh BIN OUTDIR
set -eu
bin=$1 out=$2
mkdir -p "$out"
printf '%-8s %8s %16s %12s %14s  (compile: netlist + GDS)\n' size cells instructions "time ms" "peak RSS KB"
for n in 8 16 32 64; do
  t0=$(date +%s%N)
  /usr/bin/time -f '%M' -o "$out/rss_$n" "$bin" compile --rows $n --cols $n --mux 2 --out "$out/$n" >/dev/null
  t1=$(date +%s%N)
  echo $(( (t1 - t0) / 1000 )) >"$out/us_$n"
  valgrind --tool=callgrind --callgrind-out-file="$out/callgrind_$n.out" --log-file="$out/callgrind_$n.log" \
    "$bin" compile --rows $n --cols $n --mux 2 --out "$out/vg_$n" >/dev/null
  sed -n 's/.*Collected : *\([0-9]*\).*/\1/p' "$out/callgrind_$n.log" >"$out/ir_$n"
  [ -s "$out/ir_$n" ] || { echo "perf: no instruction count in $out/callgrind_$n.log" >&2; exit 1; }
  printf '%-8s %8d %16s %12.1f %14s\n' "${n}x$n" $((n * n)) "$(cat "$out/ir_$n")" \
    "$(awk "BEGIN{print $(cat "$out/us_$n")/1000}")" "$(cat "$out/rss_$n")"
done
i16=$(cat "$out/ir_16") i64=$(cat "$out/ir_64") t16=$(cat "$out/us_16") t64=$(cat "$out/us_64")
echo "perf: 64x64 / 16x16 wall time ratio $(awk "BEGIN{printf \"%.2f\", $t64/$t16}") (reported, not checked)"
ratio=$(awk "BEGIN{printf \"%.2f\", $i64/$i16}")
if awk "BEGIN{exit !($i64 > 24 * $i16)}"; then
  echo "perf: 64x64 executed $i64 instructions against $i16 at 16x16 ($ratio x): more than 24x for 16x the cells" >&2
  exit 1
fi
echo "perf: 64x64 / 16x16 instruction ratio $ratio for 16x the cells (limit 24)"
