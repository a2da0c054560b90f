* lna cut off before its .ends
.subckt lna IN OUT VSS
R1 IN OUT 3k
R2 OUT VSS 1k
