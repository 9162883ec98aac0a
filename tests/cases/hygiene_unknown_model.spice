* A device model the compiler does not use (and the kit spells differently).
.subckt probe_cell d g vss
XM1 d g vss vss sky130_fd_pr__nfet_01v8_typo L=0.15 W=1 nf=1 mult=1
.ends probe_cell
