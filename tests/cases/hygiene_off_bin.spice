* A pull-up narrower than the smallest pfet_01v8 model bin (0.42 um).
.subckt probe_cell d g vdd
XM1 d g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.3 nf=1 mult=1
.ends probe_cell
