* A clean inverter: every net named, every gate driven.
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1
.ends inv
