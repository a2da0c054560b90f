v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {no_such_cell.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=a}
