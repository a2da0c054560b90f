* lna defined twice
.subckt lna IN OUT VSS
R1 IN OUT 3k
R2 OUT VSS 1k
.ends lna
.subckt lna IN OUT VSS
R1 IN OUT 1k
.ends lna
