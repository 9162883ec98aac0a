# One of the compiler's own cell names: the array would shadow its precharge cell.
rows = 8
cols = 8
mux = 1
name = "attile_precharge"
