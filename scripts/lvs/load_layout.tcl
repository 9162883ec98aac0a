# Magic Tcl, sourced by scripts/lvs/extract.tcl and scripts/pex/extract.tcl:
# read the prepared layout $LAYOUT_GDS (scripts/lvs/run.sh's layout.gds) and
# load its top cell $LAYOUT_CELL. The caller sets `tag` for its messages.

proc fail {msg} { puts stderr "$::tag: $msg"; exit 1 }

foreach var {LAYOUT_GDS LAYOUT_CELL} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set gds $::env(LAYOUT_GDS)
set top $::env(LAYOUT_CELL)
if {![file readable $gds]} { fail "cannot read GDS $gds" }

gds drccheck false
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { fail "top cell $top not in $gds" }
load $top
