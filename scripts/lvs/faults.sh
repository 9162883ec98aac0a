#!/bin/sh
# Planted layout faults must each fail LVS of the bitcell for the right reason.
#   faults.sh BIN BUILD FAULT:REASON...
# For each fault the compiler writes a faulty bitcell GDS into
# BUILD/faults/<fault>/ (never into sources); LVS runs against the clean
# reference netlist, after the clean cell has passed. Caught means: LVS
# failed, the expected check.py reason is among the reasons, and for a
# property fault the topology matched and the differing property is W. Prints a table; exits 1 unless every fault is caught.
set -u
if [ $# -lt 3 ]; then
    echo "usage: faults.sh BIN BUILD FAULT:REASON..." >&2
    exit 2
fi
bin=$1 build=$2
shift 2
here=$(cd "$(dirname "$0")" && pwd)
cell=attile_bitcell
ref=$build/faults/reference
mkdir -p "$ref"
"$bin" --build "$build" netlist --cell bitcell --out "$ref" >/dev/null || exit 2

# A fault is only caught for its own reason if the clean cell passes.
echo "lvs-faults: clean $cell first"
rm -rf "$build/faults/clean"
"$bin" --build "$build" gds --cell bitcell --out "$build/faults/clean/gds" >/dev/null || exit 2
if ! "$here/run.sh" $cell "$build/faults/clean/gds/$cell.gds" "$ref/$cell.spice" "$build/faults/clean/lvs"; then
    echo "lvs-faults: the clean $cell does not pass LVS, so no fault can be caught for its own reason" >&2
    exit 1
fi

table=""
missed=0
n=0
for spec in "$@"; do
    n=$((n + 1))
    fault=${spec%%:*} want=${spec#*:}
    dir=$build/faults/$fault
    echo "lvs-faults: $n of $#: $fault (expect LVS fail: $want)"
    rm -rf "$dir"
    if ! "$bin" --build "$build" gds --cell bitcell --plant-fault "$fault" --out "$dir/gds"; then
        echo "lvs-faults: $fault: the compiler could not plant this fault" >&2
        table="$table$fault|LVS|$want|no (not planted)\n"; missed=$((missed + 1)); continue
    fi
    status=0
    "$here/run.sh" $cell "$dir/gds/$cell.gds" "$ref/$cell.spice" "$dir/lvs" || status=$?
    got=$(sed -n 's/.*FAIL reasons=\([a-z,]*\).*/\1/p' "$dir/lvs/verdict.txt" 2>/dev/null)
    caught=no
    if [ $status -eq 1 ] && echo ",$got," | grep -q ",$want,"; then
        caught=yes
        if [ "$want" = properties ]; then
            # Same topology, and the property that differs is W.
            if [ "$got" != properties ] || ! grep -q '^ *w circuit1:' "$dir/lvs/verdict.txt"; then
                caught=no
            fi
        fi
    fi
    [ $caught = yes ] || missed=$((missed + 1))
    table="$table$fault|LVS ($cell)|$want (got: ${got:-pass or error})|$caught\n"
done

printf '\n%-20s %-22s %-40s %s\n' fault check "expected reason" caught
printf "$table" | while IFS='|' read -r f c r k; do
    printf '%-20s %-22s %-40s %s\n' "$f" "$c" "$r" "$k"
done
if [ $missed -ne 0 ]; then
    echo "lvs-faults: $missed of $# planted faults not caught" >&2
    exit 1
fi
echo "lvs-faults: all $# planted faults caught"
