v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist bench_network ctune=@ctune cblock=@cblock"
template="name=xnet ctune=10p cblock=47p"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path bench_network.sym]]/../benches/bench_network.sp])"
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
B 5 -102.5 -2.5 -97.5 2.5 {name=emf dir=inout}
L 4 -100 0 -80 0 {}
T {emf} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=in dir=out}
L 4 100 0 80 0 {}
T {in} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbias dir=inout}
L 4 -100 20 -80 20 {}
T {vbias} -75 14 0 0 0.2 0.2 {}
