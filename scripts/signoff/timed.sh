#!/bin/sh
# Run a command, append "<label> <seconds> s <pass|FAIL>" to a times file, keep its status.
# usage: timed.sh TIMES_FILE LABEL COMMAND...
times=$1 label=$2
shift 2
mkdir -p "$(dirname "$times")"
t0=$(date +%s%N)
"$@"
rc=$?
t1=$(date +%s%N)
verdict=pass
[ $rc -eq 0 ] || verdict=FAIL
printf '%-34s %7.1f s  %s\n' "$label" "$(awk "BEGIN{print ($t1-$t0)/1e9}")" $verdict >>"$times"
exit $rc
