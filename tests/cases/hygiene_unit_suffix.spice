* W=1u means one metre-millionth to the netlist writer but misses every model bin.
.subckt probe_cell d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15u W=1u nf=1 mult=1
.ends probe_cell
