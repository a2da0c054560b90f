own: a deck that defines a load of its own
.subckt load a b
R1 a b 1k
.ends load

X1 in out 0 0 mirror_n_w2p00_l1p00_r1
XL out 0 load
.end
