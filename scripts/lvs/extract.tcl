# Magic batch extraction for LVS.
#   cd <run dir> && LAYOUT_GDS=<file.gds> LAYOUT_CELL=<top cell> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Writes <top cell>.spice into the current directory: one flat .subckt of the
# top cell with its ports (every level of the project's own hierarchy is
# flattened into it, so netgen compares every device, no black box).
# Magic's .ext files land in the current directory too (extract there; the
# path options put them in surprising places).

set tag extract.tcl
source [file join [file dirname [info script]] load_layout.tcl]
select top cell

extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $top.spice
if {![file exists $top.spice]} { fail "ext2spice wrote no $top.spice" }
puts "extract.tcl: wrote [file normalize $top.spice]"
quit -noprompt
