bench with an nf= device and wnflag set
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
Vd d 0 1.8
Vg g 0 0.8
.option rshunt=1e12
.option wnflag=1
.control
op
.endc
.end
