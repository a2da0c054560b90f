res: value of the res_poly resistors
* ==============================================================================
* res.sp : value of the res_poly resistors
* ==============================================================================
* Each resistor is held at vdd from R0 to R1, with R1 and its ring at 0; its
* value is vdd over the current drawn. A "cell" line names the resistor
* whose value follows (benches/res_error.tcl pairs them).

X1 a1 0 0 res_poly_w1p41_l6p36_s1_p4
X2 a2 0 0 res_poly_w5p73_l0p51_s1_p5
X3 a3 0 0 res_poly_w1p41_l4p35_s4_p1
* the LNA's load RL and level shift R_shift at the design point's sizes
X4 a4 0 0 res_poly_w1p41_l6p30_s1_p4_bus3p00
X5 a5 0 0 res_poly_w5p73_l3p90_s1_p1

V1 a1 0 {vdd}
V2 a2 0 {vdd}
V3 a3 0 {vdd}
V4 a4 0 {vdd}
V5 a5 0 {vdd}

.control
set numdgt=9
op
echo "cell res_poly_w1p41_l6p36_s1_p4"
let r_ohm = v(a1) / -i(v1)
print r_ohm
echo "cell res_poly_w5p73_l0p51_s1_p5"
let r_ohm = v(a2) / -i(v2)
print r_ohm
echo "cell res_poly_w1p41_l4p35_s4_p1"
let r_ohm = v(a3) / -i(v3)
print r_ohm
echo "cell res_poly_w1p41_l6p30_s1_p4_bus3p00"
let r_ohm = v(a4) / -i(v4)
print r_ohm
echo "cell res_poly_w5p73_l3p90_s1_p1"
let r_ohm = v(a5) / -i(v5)
print r_ohm
.endc
.end
