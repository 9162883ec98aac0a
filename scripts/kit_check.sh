#!/bin/sh
# Refuse a kit the flow cannot use before any tool runs, in the compiler's
# words (crates/tech/src/pdk.rs): a PDK other than sky130A, a PDK_ROOT that
# is not a folder, or a kit folder without the files the caller reads.
# usage: scripts/kit_check.sh [FILE...]   (each FILE relative to $PDK_ROOT/$PDK)
root=${PDK_ROOT:-/opt/pdk}
pdk=${PDK:-sky130A}
dir=$root/$pdk
fail() { echo "kit_check.sh: $*" >&2; exit 2; }
[ "$pdk" = sky130A ] || fail "PDK=$pdk: this compiler supports only sky130A (looked for $dir)"
[ -d "$root" ] || fail "PDK_ROOT=$root: no such folder (looked for $dir)"
[ -d "$dir" ] || fail "PDK_ROOT=$root: holds no $pdk kit (looked for $dir)"
for f in "$@"; do
    [ -f "$dir/$f" ] || fail "PDK_ROOT=$root PDK=$pdk: the kit lacks $f (looked for $dir/$f)"
done
