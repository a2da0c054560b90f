* 2 fF between IN and OUT, the limit itself
C0 IN OUT 0.7f
C1 OUT IN 1.3f
C2 IN VSS 40f
