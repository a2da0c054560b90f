mirror: ratio error and ratio of the current mirrors
* ==============================================================================
* mirror.sp : ratio error and ratio of the current mirrors
* ==============================================================================
* Each input takes 20 uA per unit from a reference source on the supply,
* and each output is held at its input's voltage, so the ratio error is read
* at equal drain voltages. The reference source is a stand-in whose current
* falls to zero within 0.1 V of its rail, so that an input that leaves it no
* room shows as a ratio error and not as an ideal current.

.param iunit = 20u
.csparam iunit = {iunit}
Vdd vdd 0 {vdd}

* mirrors: cell, ratio
X1 in1 out1 0 0 mirror_n_w2p00_l1p00_r1
X4 in4 out4 0 0 mirror_n_w2p00_l1p00_r4
X8 in8 out8 0 0 mirror_n_w2p00_l1p00_r8

B1 vdd in1 i = {iunit} * min(1, max(0, (v(vdd) - v(in1)) / 0.1))
E1 copy1 0 in1 0 1
Vm1 copy1 out1 0

B4 vdd in4 i = {iunit} * min(1, max(0, (v(vdd) - v(in4)) / 0.1))
E4 copy4 0 in4 0 1
Vm4 copy4 out4 0

B8 vdd in8 i = {iunit} * min(1, max(0, (v(vdd) - v(in8)) / 0.1))
E8 copy8 0 in8 0 1
Vm8 copy8 out8 0

.control
op
let ratio1 = i(Vm1) / iunit
let ratio4 = i(Vm4) / iunit
let ratio8 = i(Vm8) / iunit
let error1 = 100 * abs(ratio1 / 1 - 1)
let error4 = 100 * abs(ratio4 / 4 - 1)
let error8 = 100 * abs(ratio8 / 8 - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error4"
echo "error_pct = $&error8"
echo "ratio_large = $&ratio8"
.endc
.end
