# A name in the kit's namespace: the array's .subckt would shadow the kit's nfet.
rows = 8
cols = 8
mux = 1
name = "sky130_fd_pr__nfet_01v8"
