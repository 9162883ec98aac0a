#!/bin/sh
# Run each argument as a command line, side by side; fail if any fails.
# Each command's output is kept apart and printed whole when it ends.
set -u
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
i=0
for cmd in "$@"; do
  i=$((i + 1))
  ( sh -c "$cmd" >"$tmp/$i.log" 2>&1; echo $? >"$tmp/$i.rc" ) &
done
wait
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
