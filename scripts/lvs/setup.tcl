# netgen setup for attile-sram LVS: the kit's sky130A setup (device classes,
# W/L compared at 1 %, pin permutations), then every subcircuit of the
# project's own that is not the top cell is flattened in both circuits, so no
# cell of ours is ever compared as a black box.
# The top cell name comes from the environment (LVS_CELL), set by run.sh.

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set lvs_top $::env(LVS_CELL)
foreach circuit {1 2} {
    foreach cell [cells list -all -circuit$circuit] {
        # Kit primitives stay devices; netgen also lists each netlist file as
        # a cell. Everything else is ours and is flattened.
        if {$cell eq $lvs_top || [string match sky130_fd_pr__* $cell] || [file exists $cell]} { continue }
        puts "setup.tcl: flattening $cell in circuit $circuit"
        flatten class "-circuit$circuit $cell"
    }
}
