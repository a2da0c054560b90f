* a capacitor line without its value
C0 IN OUT
C1 IN VSS 40f
