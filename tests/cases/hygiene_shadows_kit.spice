* A cell named like the kit's nfet (what `compile --name sky130_fd_pr__nfet_01v8`
* wrote before names were checked): ngspice would bind every nfet to it.
.subckt sky130_fd_pr__nfet_01v8 a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1
.ends sky130_fd_pr__nfet_01v8
