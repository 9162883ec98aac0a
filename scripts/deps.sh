#!/bin/sh
# The machine's tools checked, and the Debian packages the flow uses that the
# machine notes do not list installed (apt-get, as root).
# The EDA tools and the kit come with this kind of machine; Debian's packages
# of the same names are other versions whose figures would differ, so a
# missing one is an error here, never an install.
#   scripts/deps.sh
set -eu
missing=""
for t in make cargo ngspice magic netgen klayout openroad sta iverilog vvp python3; do
    command -v "$t" >/dev/null 2>&1 || missing="$missing $t"
done
[ -z "$missing" ] || { echo "deps: not on PATH:$missing (they come with the machine; see README)" >&2; exit 1; }
cargo --version >/dev/null 2>&1 ||
    { echo "deps: cargo finds no toolchain (with an empty HOME set RUSTUP_HOME=/root/.rustup)" >&2; exit 1; }

# fonts-dejavu-core: the plots' font; time: /usr/bin/time (make perf).
packages="fonts-dejavu-core time"
need=""
for p in $packages; do
    dpkg-query -W -f='${Status}\n' "$p" 2>/dev/null | grep -q ' installed$' || need="$need $p"
done
if [ -n "$need" ]; then
    echo "deps: installing Debian packages:$need"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    # shellcheck disable=SC2086 # one word a package
    apt-get install -y -qq $need </dev/null
fi
echo "deps: tools on PATH, Debian packages present ($packages)"
