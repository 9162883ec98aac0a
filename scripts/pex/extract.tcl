# Magic batch R+C extraction (Magic 8.3.629).
#   cd <run dir> && PEX_GDS=<file.gds> PEX_CELL=<top cell> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Writes <top cell>_raw.spice into the current directory: the top cell
# flattened (as <top cell>_flat), devices with their extracted W/L/AD/PD,
# every coupling and substrate capacitance (cthresh 0) and the wire
# resistance networks from extresist (nets split at each device terminal,
# nodes NET.tN / NET.nN). pex/finish.py then restores the cell name and the
# schematic's pin order.

proc fail {msg} { puts stderr "pex extract.tcl: $msg"; exit 1 }

foreach var {PEX_GDS PEX_CELL} {
    if {![info exists ::env($var)]} { fail "environment variable $var is not set" }
}
set gds $::env(PEX_GDS)
set top $::env(PEX_CELL)
if {![file readable $gds]} { fail "cannot read GDS $gds" }

gds drccheck false
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { fail "top cell $top not in $gds" }
load $top
# extresist works on one flat cell: flatten every level into a new cell.
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell

extract do resistance
extract all
# extresist reads the .sim/.nodes view of the extraction.
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o ${top}_raw.spice
if {![file exists ${top}_raw.spice]} { fail "ext2spice wrote no ${top}_raw.spice" }
puts "pex extract.tcl: wrote [file normalize ${top}_raw.spice]"
quit -noprompt
