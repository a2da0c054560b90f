load on an R line of res_xhigh_po
.subckt lna IN VBIAS OUT IREF VDDA VDDB VSS
R1 OUT VDDA sky130_fd_pr__res_xhigh_po w=1.41 l=6.46
.ends
