v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [file dirname [abs_sym_path mirror_p_w24p00_l2p00_r32.sym]]/../build/netlist/mirror_p_w24p00_l2p00_r32.spice])"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -55 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
L 4 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=S dir=inout}
L 4 -100 20 -80 20 {}
T {S} -75 14 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=B dir=inout}
L 4 100 20 80 20 {}
T {B} 75 14 0 1 0.2 0.2 {}
