* The gate wire stopped a grid step short: the schematic tool invented net1.
.subckt probe_cell d g vss
XM1 d net1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1
.ends probe_cell
