* lna with wiring capacitors between the model's nodes and to other nets
.subckt lna IN VBIAS OUT IREF VDDA VDDB VSS
R1 IN x 1k
R2 x OUT 1k
R3 OUT vcas 1k
Cw0 IN OUT 2e-15
Cw1 OUT IN 0.5f
Cw2 IN VSS 10f
Cw3 x IN 3e-15
Cw4 vcas OUT 4f
Cw5 VSS VDDA 7f
Cw6 OUT__2 VBIAS 1f
Cw7 IN IN 9f
Cw8 VSS vcas 6f
.ends lna
