# Magic batch extraction for LVS.
#   cd <run dir> && LVS_GDS=<file.gds> LVS_CELL=<top cell> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Writes <top cell>.spice into the current directory: one flat .subckt of the
# top cell with its ports (every level of the project's own hierarchy is
# flattened into it, so netgen compares every device, no black box).
# Magic's .ext files land in the current directory too (extract there; the
# path options put them in surprising places).

proc fail {msg} { puts stderr "extract.tcl: $msg"; exit 1 }

foreach var {LVS_GDS LVS_CELL} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set gds $::env(LVS_GDS)
set top $::env(LVS_CELL)
if {![file readable $gds]} { fail "cannot read GDS $gds" }

gds drccheck false
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { fail "top cell $top not in $gds" }
load $top
select top cell

extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $top.spice
if {![file exists $top.spice]} { fail "ext2spice wrote no $top.spice" }
puts "extract.tcl: wrote [file normalize $top.spice]"
quit -noprompt
