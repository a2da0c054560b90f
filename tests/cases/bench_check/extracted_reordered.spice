* lna of a 3 to 1 divider, its ports in another order
.subckt lna VSS out IN
R1 IN OUT 3k
R2 OUT VSS 1k
Cw0 IN VSS 1e-15
.ends lna
