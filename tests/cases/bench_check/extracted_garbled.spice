* lna with a line that is not an element
.subckt lna IN OUT VSS
R1 IN OUT 3k
@@ 0x7f 0x45
R2 OUT VSS 1k
.ends lna
