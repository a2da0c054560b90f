* IN and OUT joined only through other nets
C0 IN VSS 40f
C1 OUT VDDA 35f
C2 VSS VDDA 120f
C3 IN_BIAS OUT 5f
C4 IN OUTER 5f
R0 IN VSS 1k
