pair: input offset of the common-centroid differential pairs
* ==============================================================================
* pair.sp : input offset of the common-centroid differential pairs
* ==============================================================================
* Each pair takes 10 uA per unit pair from its tail, drains held at vdd and
* gate 2 at mid-supply. Gate 1 is swept about gate 2, and the offset is the
* difference at which the two drain currents are equal.

.param iunit = 10u
.param vcm = {vdd / 2}
Vdd vdd 0 {vdd}
Vcm g2 0 {vcm}
Vid g1 g2 0

* pairs: cell, unit pairs
X4 d41 d42 g1 g2 s4 0 diff_pair_w2p00_l0p50_u4
X8 d81 d82 g1 g2 s8 0 diff_pair_w2p00_l0p50_u8
X16 d161 d162 g1 g2 s16 0 diff_pair_w2p00_l0p50_u16_r4

I4 s4 0 {4 * iunit}
I8 s8 0 {8 * iunit}
I16 s16 0 {16 * iunit}

Vd41 vdd d41 0
Vd42 vdd d42 0
Vd81 vdd d81 0
Vd82 vdd d82 0
Vd161 vdd d161 0
Vd162 vdd d162 0

.control
dc vid -0.05 0.05 0.0001
let diff4 = i(vd41) - i(vd42)
let diff8 = i(vd81) - i(vd82)
let diff16 = i(vd161) - i(vd162)
meas dc vos4 when diff4 = 0
meas dc vos8 when diff8 = 0
meas dc vos16 when diff16 = 0
let offset4 = 1000 * vos4
let offset8 = 1000 * vos8
let offset16 = 1000 * vos16
echo "offset_mv = $&offset4"
echo "offset_mv = $&offset8"
echo "offset_mv = $&offset16"
echo "offset_large_mv = $&offset16"
.endc
.end
