* a divider under another name than lna
.subckt amp IN OUT VSS
R1 IN OUT 3k
R2 OUT VSS 1k
.ends amp
