* A named net with a single connection that is not a port: a floating gate.
.subckt probe_cell d g vss
XM1 d g_stub vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1
XM2 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1
.ends probe_cell
