# Magic batch R+C (or C only) extraction (Magic 8.3.629).
#   cd <run dir> && LAYOUT_GDS=<layout.gds of the LVS run> LAYOUT_CELL=<top cell> [PEX=c] \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Writes <top cell>_raw.spice into the current directory: the top cell
# flattened (as <top cell>_flat), devices with their extracted W/L/AD/PD,
# every coupling and substrate capacitance (cthresh 0) and the wire
# resistance networks from extresist (nets split at each device terminal,
# nodes NET.tN / NET.nN). pex/finish.py then restores the cell name and the
# schematic's pin order. PEX=c leaves the resistance out: every net one node,
# with its coupling and substrate capacitance.

set tag "pex extract.tcl"
source [file join [file dirname [info script]] .. lvs load_layout.tcl]
# extresist works on one flat cell: flatten every level into a new cell.
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell

set with_r [expr {![info exists env(PEX)] || $env(PEX) ne "c"}]
if {$with_r} { extract do resistance }
extract all
if {$with_r} {
    # extresist reads the .sim/.nodes view of the extraction.
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}

ext2spice lvs
ext2spice cthresh 0
if {$with_r} { ext2spice extresist on }
ext2spice subcircuit top on
ext2spice -o ${top}_raw.spice
if {![file exists ${top}_raw.spice]} { fail "ext2spice wrote no ${top}_raw.spice" }
puts "pex extract.tcl: wrote [file normalize ${top}_raw.spice]"
quit -noprompt
