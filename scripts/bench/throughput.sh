#!/bin/sh
# Throughput benchmark: the main job (`make`) or CI (`.ci/run`) on a clean
# clone of HEAD, pinned to the cores CORES (taskset list, e.g. 0,1), as a
# user on a machine of that size would run them. A benchmark, not a test: it
# prints and writes each step's wall time and the total, and fails only when
# a step fails.
#   scripts/bench/throughput.sh main|ci CORES REPORTS
# main: each of the Makefile's MAIN_STEPS timed on its own (together they
# are `make`), then the cross-check of the tt Liberty the main job wrote
# (`make bench-main-xcheck`, timed apart: it is not part of the main job).
# ci: `CI=true HOME=<empty> bash .ci/run`, its stage table read from the log.
set -u
what=$1 cores=$2
mkdir -p "$3"
reports=$(cd "$3" && pwd)
case $what in main | ci) ;; *) echo "throughput: unknown benchmark '$what' (main or ci)" >&2; exit 2 ;; esac
top=$(git rev-parse --show-toplevel) || exit 2
n=$(taskset -c "$cores" nproc) || { echo "throughput: cannot pin to cores '$cores'" >&2; exit 2; }
clone=$(mktemp -d /tmp/attile-bench.XXXXXX)
home=$(mktemp -d /tmp/attile-bench-home.XXXXXX)
git clone -q "$top" "$clone" || exit 2
rev=$(git -C "$clone" log -1 --format='%h %s')
out=$reports/bench_$what.txt
log=$reports/bench_$what.log
: > "$log"
# A fresh environment for the clone's make, as a user's shell has: no JOBS or BUILD
# (the clone's Makefile counts the pinned cores) and no make of ours around it.
clean_env="-u JOBS -u BUILD -u MAKEFLAGS -u MFLAGS -u MAKELEVEL"
pinned() { (cd "$clone" && env $clean_env HOME="$home" taskset -c "$cores" "$@") >> "$log" 2>&1; }
start=$(date +%s)
{
    echo "bench-$what: clean clone of $rev in $clone"
    echo "bench-$what: cores $cores ($n; JOBS left unset, so the clone's make runs $n at once), started $(date -u '+%Y-%m-%d %H:%M UTC'), log $log"
} | tee "$out"
rc=0
if [ "$what" = main ]; then
    steps=$(make -s -C "$clone" print-main-steps) || exit 2
    total=$(echo $steps | wc -w)
    i=0
    for step in $steps; do
        i=$((i + 1))
        echo "bench-main: step $i of $total: $step (so far $(( $(date +%s) - start )) s)"
        t0=$(date +%s)
        pinned make "$step"
        s=$?
        printf '%-14s %-7s %6d s\n' "$step" "$([ $s -eq 0 ] && echo ok || echo FAILED)" $(( $(date +%s) - t0 )) | tee -a "$out"
        [ $s -eq 0 ] || { rc=1; break; }
    done
    printf '%-14s %-7s %6d s\n' "main job" "$([ $rc -eq 0 ] && echo ok || echo FAILED)" $(( $(date +%s) - start )) | tee -a "$out"
    if [ $rc -eq 0 ]; then
        t0=$(date +%s)
        echo "bench-main: the cross-check of the main job's tt Liberty"
        pinned make bench-main-xcheck
        s=$?
        printf '%-14s %-7s %6d s (not part of the main job)\n' "xcheck tt" "$([ $s -eq 0 ] && echo ok || echo FAILED)" $(( $(date +%s) - t0 )) | tee -a "$out"
        [ $s -eq 0 ] || rc=1
    fi
else
    (cd "$clone" && env $clean_env CI=true HOME="$home" taskset -c "$cores" bash .ci/run) < /dev/null > "$log" 2>&1
    rc=$?
    # The stage runner's own table (scripts/ci/stages.sh), then .ci/run's total.
    sed -n '/^stage  *result  *time$/,/^stages: /p' "$log" | tee -a "$out"
    grep '^ci: make test took' "$log" | tee -a "$out"
    grep -q '^stages: ' "$log" || { echo "bench-ci: no stage table in $log" | tee -a "$out"; rc=1; }
fi
echo "bench-$what: exit $rc after $(( $(date +%s) - start )) s" | tee -a "$out"
exit $rc
