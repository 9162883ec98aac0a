# Refused: a 3-way column mux is not supported.
rows = 16
cols = 16
mux = 3
