# Magic's own full DRC on a GDS cell, reported beside the KLayout deck.
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# with the environment MAGIC_DRC_GDS=FILE.gds MAGIC_DRC_TOP=CELL set.
set gds $env(MAGIC_DRC_GDS)
set top $env(MAGIC_DRC_TOP)
gds read $gds
load $top
# Check the flattened cell, so errors inside instances count once each.
flatten ${top}_flat
load ${top}_flat
select top cell
drc on
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n 0
set why [drc listall why]
foreach {rule boxes} $why {
    set k [llength $boxes]
    incr n $k
    puts "  $k  $rule"
}
puts "magic drc(full) $top: $n errors"
quit -noprompt
