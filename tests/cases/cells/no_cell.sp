empty: a deck without cells
V1 a 0 1
R1 a 0 1k
.end
