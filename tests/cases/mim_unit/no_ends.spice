* no_ends : the subcircuit is cut short
.subckt no_ends TOP C0 C1 DUM
X0 TOP C0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
