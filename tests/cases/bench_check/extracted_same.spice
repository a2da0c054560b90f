* lna of a 3 to 1 divider, its ports in the bench's order
.subckt lna IN OUT
+ VSS
R1 IN OUT 3k
R2 OUT VSS 1k
Cw0 IN OUT 2e-15
.ends lna
