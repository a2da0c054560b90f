* a capacitor value that cannot be read
C0 IN OUT 1.2x
C1 IN VSS 40f
