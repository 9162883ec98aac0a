#!/bin/sh
# The planted cell-ratio-1 fault (pull-down narrowed to the access device's
# size) at several Monte Carlo seeds: the read SNM rows must catch it at
# every seed, on a measured figure (not one that went missing).
#   cell_ratio_seeds.sh BIN BUILD SPEC "SEED ..."
# Prints, per seed, the rows and corners that caught it; exits 1 unless every seed was caught.
set -u
bin=$1 build=$2 spec=$3 seeds=$4
rows=read_snm_tt,read_snm_ss_cold
total=$(echo $seeds | wc -w)
n=0 caught=0
for s in $seeds; do
    n=$((n + 1))
    dir=$build/faults/cell-ratio-1/seed-$s
    mkdir -p "$dir"
    echo "spec-fault: seed $s ($n of $total): 40 Monte Carlo cells per corner of the read SNM rows"
    if ! "$bin" --build "$dir" bench --spec "$spec" --mc-runs 40 --seed "$s" --plant-fault cell-ratio-1 --mc-only > "$dir/bench.log" 2>&1; then
        tail -20 "$dir/bench.log"
        echo "spec-fault: seed $s: the benches failed to run" >&2
        exit 1
    fi
    if "$bin" --build "$dir" spec --spec "$spec" --rows $rows \
        --figures "$dir/reports/bitcell_fault_cell_ratio_1_figures.json" --out "$dir/reports/spec.json" > "$dir/spec.log" 2>&1; then
        echo "spec-fault: seed $s: cell ratio 1 PASSED the read SNM rows (not caught)"
        continue
    fi
    hits=$(grep -E '^read_snm_(tt|ss_cold) .* FAIL ' "$dir/spec.log" | grep -v 'FAILED TO MEASURE' | awk '{printf "%s%s at %s (%s mV)", sep, $1, $2, $3; sep=", "}')
    if [ -n "$hits" ]; then
        caught=$((caught + 1))
        echo "spec-fault: seed $s: caught on $hits"
    else
        cat "$dir/spec.log"
        echo "spec-fault: seed $s: the spec failed, but not on a measured read SNM row"
    fi
done
if [ $caught -ne $total ]; then
    echo "spec-fault: cell-ratio-1 caught at $caught of $total seeds" >&2
    exit 1
fi
echo "spec-fault: cell-ratio-1 caught at every seed ($total of $total: $seeds)"
