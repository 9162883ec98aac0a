# Shell functions shared by scripts/lvs/run.sh and scripts/pex/run.sh (sourced).
# The caller sets `tag` (its name in messages), `cell` and `here` (its folder) first.
: "${PDK_ROOT:?PDK_ROOT is not set}"
"$here/../kit_check.sh" libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl || exit 2

# need_readable FILE...: exit 2 naming the first input that cannot be read.
need_readable() {
    for f in "$@"; do
        [ -r "$f" ] || { echo "$tag: $cell: cannot read $f" >&2; exit 2; }
    done
}

# fresh_rundir DIR: empty DIR and work inside it.
fresh_rundir() {
    rm -rf "$1"
    mkdir -p "$1"
    cd "$1"
}

# magic_batch SCRIPT GDS: run a Magic Tcl script on the kit's tech file in the
# current directory, on GDS with top cell $cell (LAYOUT_GDS, LAYOUT_CELL for
# load_layout.tcl); log in extract.log.
magic_batch() {
    LAYOUT_GDS=$2 LAYOUT_CELL=$cell magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$1" </dev/null >extract.log 2>&1 || {
        echo "$tag: $cell: Magic extraction failed, see $PWD/extract.log" >&2; tail -5 extract.log >&2; exit 2; }
}
