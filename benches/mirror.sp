mirror: ratio error and ratio of the current mirrors
* ==============================================================================
* mirror.sp : ratio error and ratio of the current mirrors
* ==============================================================================
* Each nfet input takes 20 uA per unit from a reference source on the
* supply, and each pfet input gives 20 uA per unit to a reference sink on
* ground. Each output is held at its input's voltage, so the ratio error is
* read at equal drain voltages. The reference is a stand-in whose current
* falls to zero within 0.1 V of its rail, so that an input that leaves it no
* room shows as a ratio error and not as an ideal current. The pfet mirrors
* have their sources and body on the supply.

.param iunit = 20u
.csparam iunit = {iunit}
Vdd vdd 0 {vdd}

* mirrors: cell, ratio
X1  in1  out1  0   0   mirror_n_w2p00_l1p00_r1
X4  in4  out4  0   0   mirror_n_w2p00_l1p00_r4
X8  in8  out8  0   0   mirror_n_w2p00_l1p00_r8
XP1 inp1 outp1 vdd vdd mirror_p_w2p00_l1p00_r1
XP4 inp4 outp4 vdd vdd mirror_p_w2p00_l1p00_r4
XP8 inp8 outp8 vdd vdd mirror_p_w2p00_l1p00_r8

B1 vdd in1 i = {iunit} * min(1, max(0, (v(vdd) - v(in1)) / 0.1))
E1 copy1 0 in1 0 1
Vm1 copy1 out1 0

B4 vdd in4 i = {iunit} * min(1, max(0, (v(vdd) - v(in4)) / 0.1))
E4 copy4 0 in4 0 1
Vm4 copy4 out4 0

B8 vdd in8 i = {iunit} * min(1, max(0, (v(vdd) - v(in8)) / 0.1))
E8 copy8 0 in8 0 1
Vm8 copy8 out8 0

* pfet outputs source current, so their meters point from the output
BP1 inp1 0 i = {iunit} * min(1, max(0, v(inp1) / 0.1))
EP1 copyp1 0 inp1 0 1
VmP1 outp1 copyp1 0

BP4 inp4 0 i = {iunit} * min(1, max(0, v(inp4) / 0.1))
EP4 copyp4 0 inp4 0 1
VmP4 outp4 copyp4 0

BP8 inp8 0 i = {iunit} * min(1, max(0, v(inp8) / 0.1))
EP8 copyp8 0 inp8 0 1
VmP8 outp8 copyp8 0

.control
op
let ratio1 = i(Vm1) / iunit
let ratio4 = i(Vm4) / iunit
let ratio8 = i(Vm8) / iunit
let error1 = 100 * abs(ratio1 / 1 - 1)
let error4 = 100 * abs(ratio4 / 4 - 1)
let error8 = 100 * abs(ratio8 / 8 - 1)
let ratiop1 = i(VmP1) / iunit
let ratiop4 = i(VmP4) / iunit
let ratiop8 = i(VmP8) / iunit
let errorp1 = 100 * abs(ratiop1 / 1 - 1)
let errorp4 = 100 * abs(ratiop4 / 4 - 1)
let errorp8 = 100 * abs(ratiop8 / 8 - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error4"
echo "error_pct = $&error8"
echo "error_pct = $&errorp1"
echo "error_pct = $&errorp4"
echo "error_pct = $&errorp8"
echo "ratio_large = $&ratio8"
.endc
.end
