* Claims to be the compiler's bitcell, but bl and br are swapped in the pin list.
.subckt attile_bitcell br bl wl vdd vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1
XMPDL q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1
XMPDR qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1
XMAXL bl wl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1
XMAXR br wl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1
.ends attile_bitcell
