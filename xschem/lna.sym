v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -55 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBIAS dir=out}
L 4 100 0 80 0 {}
T {VBIAS} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=out}
L 4 100 20 80 20 {}
T {OUT} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IREF dir=in}
L 4 -100 20 -80 20 {}
T {IREF} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDA dir=inout}
L 4 -100 40 -80 40 {}
T {VDDA} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDB dir=inout}
L 4 -100 60 -80 60 {}
T {VDDB} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
L 4 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
