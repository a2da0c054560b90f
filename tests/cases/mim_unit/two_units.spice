* two_units : two 4 x 4 um units on TOP, written in the form of Magic's extraction
.subckt two_units TOP C0 C1 DUM
X0 TOP C0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 TOP C1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4
+ l=4
C0 TOP DUM 1e-18
.ends two_units
