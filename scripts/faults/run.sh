#!/bin/sh
# The planted faults (the original specification's and the flow's own), each run through the check
# that must catch it (the fault targets of the flow fragments), with the
# evidence matched on the rule or row name, not on a non-zero exit alone.
#   scripts/faults/run.sh BUILD
# Prints: fault, check, expected rule, caught; exits 1 unless all are caught.
set -u
build=$1
logs=$build/faults/logs
mkdir -p "$logs"
make=${MAKE:-make}

# fault | make target | check | expected rule | evidence (extended regex on the target's log)
cat > "$logs/plan.txt" <<'PLAN'
cell-ratio-1|spec-fault|spec checker (Monte Carlo read SNM, seeds 1-3)|read_snm_tt / read_snm_ss_cold|^spec-fault: cell-ratio-1 caught at every seed
bitline-no-access|bitline-fault|spec checker (bitline on the column)|bitline_diff|^bitline-fault: bitline-no-access caught on:
bl-br-short|lvs-faults|netgen LVS|nets|^bl-br-short .* yes$
open-net|lvs-faults|netgen LVS|nets|^open-net .* yes$
missized-pulldown|lvs-faults|netgen LVS|properties (W)|^missized-pulldown .* yes$
poly-spacing|drc-faults|KLayout full deck|poly.2|^expected violation of poly.2 found
floating-met|drc-faults|KLayout full deck (floating_met)|m1.x|^expected violation of m1.x found
no-taps|fault-no-taps|compiler latch-up rule|LU.2/LU.3|^fault no-taps: caught by the compiler's latch-up rule: rule LU
flip-cell|pattern-faults|pattern test (transistor level)|cell changed outside the words|^flip-cell +cell row 2 col 1: ends at +yes$
wrong-write|pattern-faults|pattern test (transistor level)|read data|^wrong-write +read \(op 1\) row 0 col 0: expected 0 +yes$
swapped-sense|macro-vectors-fault|macro vectors against Icarus|dout mismatch|^macro-vectors-fault: caught$
short-clock|macro-period-fault|back-to-back minimum period|fails back to back|^macro-period-fault: refused$
PLAN

n=$(wc -l < "$logs/plan.txt")
i=0
for target in $(cut -d'|' -f2 "$logs/plan.txt" | uniq); do
    i=$((i + 1))
    echo "faults: running $target"
    $make -s "$target" > "$logs/$target.log" 2>&1
    echo "faults: $target exit $?"
done

missed=0
printf '\n%-18s %-38s %-32s %s\n' fault check "expected rule" caught | tee "$build/faults/table.txt"
while IFS='|' read -r fault target check rule evidence; do
    if grep -Eq "$evidence" "$logs/$target.log"; then caught=yes; else caught=no; missed=$((missed + 1)); fi
    printf '%-18s %-38s %-32s %s\n' "$fault" "$check" "$rule" "$caught" | tee -a "$build/faults/table.txt"
done < "$logs/plan.txt"
if [ $missed -ne 0 ]; then
    echo "faults: $missed of $n planted faults NOT caught (logs in $logs)" >&2
    exit 1
fi
echo "faults: all $n planted faults caught"
