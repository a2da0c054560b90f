* lna with a port that the bench's lna lacks
.subckt lna IN OUT VSS VDD
R1 IN OUT 3k
R2 OUT VSS 1k
R3 VDD VSS 1k
.ends lna
