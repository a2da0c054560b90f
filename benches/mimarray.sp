mimarray: group capacitances of the capacitor arrays
* ==============================================================================
* mimarray.sp : group capacitances of the capacitor arrays
* ==============================================================================
* TOP sits at mid-supply, as at the comparator input of a capacitor DAC, and
* takes a 1 V signal at 1 MHz while every bottom-plate group and the dummies
* sit at ground, each group through its own meter, so each meter
* reads the capacitance from TOP to its group alone. A "cap" line names the
* cell and group of each value (benches/mim_ratio.tcl weighs them).

.param freq = 1e6
.csparam freq = {freq}

* arrays: cell, groups C0 up
X2 top2 b20 b21 b22 0 mim_array_w4p00_l4p00_n2
X4 top4 b40 b41 b42 b43 b44 0 mim_array_w4p00_l4p00_n4
X8 top8 b80 b81 b82 b83 b84 b85 b86 0 mim_array_w4p00_l4p00_n8

Vt2 top2 0 dc {vdd / 2} ac 1
Vt4 top4 0 dc {vdd / 2} ac 1
Vt8 top8 0 dc {vdd / 2} ac 1

V20 b20 0 0
V21 b21 0 0
V22 b22 0 0
V40 b40 0 0
V41 b41 0 0
V42 b42 0 0
V43 b43 0 0
V44 b44 0 0
V80 b80 0 0
V81 b81 0 0
V82 b82 0 0
V83 b83 0 0
V84 b84 0 0
V85 b85 0 0
V86 b86 0 0

.control
set numdgt=9
ac lin 1 $&freq $&freq
let c = imag(i(v20)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n2 C0 $&c"
let c = imag(i(v21)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n2 C1 $&c"
let c = imag(i(v22)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n2 C2 $&c"
let c = imag(i(v40)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n4 C0 $&c"
let c = imag(i(v41)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n4 C1 $&c"
let c = imag(i(v42)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n4 C2 $&c"
let c = imag(i(v43)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n4 C3 $&c"
let c = imag(i(v44)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n4 C4 $&c"
let c = imag(i(v80)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C0 $&c"
let c = imag(i(v81)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C1 $&c"
let c = imag(i(v82)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C2 $&c"
let c = imag(i(v83)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C3 $&c"
let c = imag(i(v84)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C4 $&c"
let c = imag(i(v85)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C5 $&c"
let c = imag(i(v86)) / (2 * pi * freq)
echo "cap mim_array_w4p00_l4p00_n8 C6 $&c"
.endc
.end
