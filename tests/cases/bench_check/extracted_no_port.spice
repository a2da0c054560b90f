* lna without its VSS port
.subckt lna IN OUT
R1 IN OUT 3k
R2 OUT 0 1k
.ends lna
