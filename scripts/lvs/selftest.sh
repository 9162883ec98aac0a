#!/bin/sh
# The LVS flow on a kit standard cell, read where it lies in the PDK:
#  1. sky130_fd_sc_hd__inv_1 layout against its kit netlist must pass;
#  2. against a copy of that netlist (in DIR) with the nfet W changed
#     0.65 -> 0.55 it must fail on properties, and only on properties.
#   selftest.sh DIR
set -eu
[ $# -eq 1 ] || { echo "usage: selftest.sh DIR" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
"$here/../kit_check.sh" libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
dir=$1
cell=sky130_fd_sc_hd__inv_1
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$dir"

"$here/run.sh" $cell "$lib/gds/sky130_fd_sc_hd.gds" "$lib/spice/sky130_fd_sc_hd.spice" "$dir/asdrawn"

# Only the one subcircuit, with its nfet narrowed.
awk -v c=$cell '$1 == ".subckt" && $2 == c {on = 1} on {print} on && $1 == ".ends" {exit}' \
    "$lib/spice/sky130_fd_sc_hd.spice" >"$dir/narrow_ref.spice"
grep -q 'nfet_01v8 .*w=650000u' "$dir/narrow_ref.spice" || { echo "selftest: kit netlist of $cell changed, no w=650000u (0.65 um) nfet" >&2; exit 2; }
sed -i 's/\(nfet_01v8 .*\)w=650000u/\1w=550000u/' "$dir/narrow_ref.spice"
status=0
"$here/run.sh" $cell "$lib/gds/sky130_fd_sc_hd.gds" "$dir/narrow_ref.spice" "$dir/narrow" || status=$?
if [ $status -eq 1 ] && grep -q 'FAIL reasons=properties$' "$dir/narrow/verdict.txt"; then
    echo "lvs-selftest: pass (as drawn matches; narrowed W caught as a property error)"
else
    echo "lvs-selftest: the narrowed nfet was not caught as a property error (status $status)" >&2
    exit 1
fi
