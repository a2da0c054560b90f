subcircuit left open
.subckt lna IN VBIAS OUT IREF VDDA VDDB VSS
XM1 x IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
