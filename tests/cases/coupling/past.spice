* 2.01 fF between IN and OUT in two capacitors, one written each way
C0 IN OUT 1.01f
C1 OUT IN 1f
C2 IN VSS 40f
C3 OUT VDDA 35f
C4 VSS VDDA 120f
