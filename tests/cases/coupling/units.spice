* one value in each form: 0.5 + 0.7 + 0.1 + 0.2 = 1.5 fF
C0 IN OUT 500a
C1 OUT IN 0.0007p
C2 IN OUT 1e-16
C3 IN OUT 2E-16
C4 IN VSS 3.25F
