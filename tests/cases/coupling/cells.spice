* two subcircuits and a top level, each with its own IN and OUT
.subckt lna IN OUT VDDA VSS
C0 IN OUT 1.5f
C1 IN VSS 30f
X0 VSS OUT VDDA bias
.ends
.subckt bias VSS OUT VDDA
C0 IN OUT 3f
C1 IN VSS 1f
.ends
X1 IN OUT VDDA VSS lna
C0 IN OUT 0.25f
