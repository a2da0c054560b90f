* no_port : the bottom plate group C0 is not a port
.subckt no_port TOP C1 DUM
X0 TOP C1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends no_port
