rfnfet: gate resistance and transit frequency of the RF transistors
* ==============================================================================
* rfnfet.sp : gate resistance and transit frequency of the RF transistors
* ==============================================================================
* Each device is held at the LNA's current density by a servo on its gate.
* The servo reaches the gate through 1 MH, so at the AC frequencies the gate
* sees only the 1 A test current; v(g) is then the gate impedance and
* v(sense), which carries the drain current, is the current gain.

.param jd   = 44u
.param fmeas = 200e6

* devices: cell, total width in um
X1 d1 g1 0 0 rf_nfet_w2p00_l0p15_nf16_ptap
X2 d2 g2 0 0 rf_nfet_w2p00_l0p30_nf32_ptap
X3 d3 g3 0 0 rf_nfet_w2p00_l0p15_nf64_ptap

* bias servo and test current, one set per device
Vd1 s1 0 {vdd/2}
Vm1 s1 d1 0
Hs1 sense1 0 Vm1 1
Vr1 ref1 0 {jd*32}
Es1 gb1 0 ref1 sense1 1e4
Lb1 gb1 g1 1e6
It1 0 g1 dc 0 ac 1

Vd2 s2 0 {vdd/2}
Vm2 s2 d2 0
Hs2 sense2 0 Vm2 1
Vr2 ref2 0 {jd*64}
Es2 gb2 0 ref2 sense2 1e4
Lb2 gb2 g2 1e6
It2 0 g2 dc 0 ac 1

Vd3 s3 0 {vdd/2}
Vm3 s3 d3 0
Hs3 sense3 0 Vm3 1
Vr3 ref3 0 {jd*128}
Es3 gb3 0 ref3 sense3 1e4
Lb3 gb3 g3 1e6
It3 0 g3 dc 0 ac 1

.nodeset v(gb1)=0.7 v(gb2)=0.7 v(gb3)=0.7

.control
op
ac dec 40 1e8 2e11
meas ac rg_nf16 find vr(g1) at=200e6
meas ac rg_nf32 find vr(g2) at=200e6
meas ac rg_nf64 find vr(g3) at=200e6
meas ac ft_nf16_hz when vm(sense1)=1 fall=1
meas ac ft_nf32_hz when vm(sense2)=1 fall=1
meas ac ft_nf64_hz when vm(sense3)=1 fall=1
let ft_nf16 = ft_nf16_hz / 1e9
let ft_nf32 = ft_nf32_hz / 1e9
let ft_nf64 = ft_nf64_hz / 1e9
echo "rg_ohm = $&rg_nf16"
echo "rg_ohm = $&rg_nf32"
echo "rg_ohm = $&rg_nf64"
echo "ft_ghz = $&ft_nf16"
echo "ft_ghz = $&ft_nf32"
echo "ft_ghz = $&ft_nf64"
.endc
.end
