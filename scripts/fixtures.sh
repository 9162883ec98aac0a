#!/usr/bin/env bash
# Take the reference device lines out of the course seed, by command, never by hand.
# Usage: scripts/fixtures.sh [SEEDS_DIR]   (default ../shared/seeds)
set -euo pipefail
seeds=${1:-../shared/seeds}
seed="$seeds/000_75120c423110e3dc.txt"
out=tests/fixtures
mkdir -p "$out"
# Part 2: the reference schematic's device line (W=1); Part 5: the drawn one (W=2).
grep -m1 -o 'XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=.*mult=1' "$seed" > "$out/nfet_w1_device_line.spice"
grep -m1 -o 'XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=.*mult=1' "$seed" > "$out/nfet_w2_device_line.spice"
# The reference currents the course printed (uA): hand-written deck W=1, xschem W=1, drawn W=2.
{
  echo "bare_w1_uA $(grep -m1 -o 'drain current : [0-9.]* uA' "$seed" | grep -o '[0-9.]*')"
  echo "xschem_w1_uA $(grep -m1 -o 'draws [0-9.]* uA' "$seed" | grep -o '[0-9.]*')"
  echo "drawn_w2_uA $(grep -m1 -o 'drain current    [0-9.]* uA' "$seed" | grep -o '[0-9.]*')"
} > "$out/reference_currents.txt"
echo "wrote $out/nfet_w1_device_line.spice $out/nfet_w2_device_line.spice $out/reference_currents.txt"
