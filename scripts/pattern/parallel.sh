#!/bin/sh
# Run each argument as a command line, with no more than JOBS (default: nproc)
# processes in all: min(JOBS, N) lanes side by side, each command given JOBS
# split evenly between the lanes, a lane taking the next command when its own
# ends. Fail if any fails. Each command's output is kept apart and printed
# whole at the end. (With JOBS=2, two lanes of one beat the commands one
# after another at two each: 130-135 s against 139-152 s for pattern-ci.)
set -u
jobs=${JOBS:-$(nproc)}
case $jobs in
  '' | *[!0-9]*) jobs=0 ;;
esac
[ "$jobs" -ge 1 ] || { echo "parallel.sh: JOBS '${JOBS-}' is not a positive integer" >&2; exit 1; }
lanes=$(( $# < jobs ? $# : jobs ))
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
i=0
for cmd in "$@"; do
  i=$((i + 1))
  printf '%s\n' "$cmd" >"$tmp/$i.cmd"
done
seq 1 $# | JOBS=$((jobs / lanes)) xargs -P "$lanes" -I{} \
  sh -c 'sh "$0/$1.cmd" >"$0/$1.log" 2>&1; echo $? >"$0/$1.rc"' "$tmp" {}
status=0
i=0
for cmd in "$@"; do
  i=$((i + 1))
  echo "== $cmd"
  cat "$tmp/$i.log"
  rc=$(cat "$tmp/$i.rc")
  [ "$rc" = 0 ] || { echo "== FAILED (exit $rc): $cmd"; status=1; }
done
exit $status
