* IN without OUT
C0 IN VSS 40f
C1 IN VDDA 3f
