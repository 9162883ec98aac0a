#!/bin/sh
# Run the test stages one after another, each as its own make target, and
# print a timing line per stage and a closing count. Every stage runs even
# after a failure, so one red stage does not hide another; the exit status
# is non-zero if any stage failed.
#   scripts/ci/stages.sh MAKE STAGE...
set -u
make=$1
shift
total=$#
n=0 passed=0 failed=0 summary=""
start_all=$(date +%s)
for stage in "$@"; do
    n=$((n + 1))
    echo "==== stage $n of $total: $stage"
    t0=$(date +%s)
    if $make --no-print-directory "$stage"; then verdict=ok; passed=$((passed + 1)); else verdict=FAILED; failed=$((failed + 1)); fi
    dt=$(( $(date +%s) - t0 ))
    echo "==== stage $stage: $verdict in $dt s"
    summary="$summary$(printf '%-14s %-7s %5d s' "$stage" "$verdict" "$dt")\n"
done
echo
echo "stage          result   time"
printf "$summary"
echo "total $(( $(date +%s) - start_all )) s"
echo "stages: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
