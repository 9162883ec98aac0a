# A 16x16 array with a 2-way column mux: 8 data bits, 32 words.
rows = 16
cols = 16
mux = 2
