load on res_xhigh_po
.subckt lna IN VBIAS OUT IREF VDDA VDDB VSS
XRL OUT VDDA VSS sky130_fd_pr__res_xhigh_po_1p41 L=6.46 mult=1 m=1
.ends
