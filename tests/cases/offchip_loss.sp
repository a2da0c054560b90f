offchip_loss: noise figure set by off-chip matching losses
* ==============================================================================
* offchip_loss.sp : noise figure set by off-chip matching losses
* ==============================================================================
* The amplifier is a noiseless probe on IN, so every resistor but Rcoil counts
* as loss. NF = 20 log10(onoise_spectrum / onoise_rcoil) at 290 K.
* Lossless means Q = 1e12 on Lsh but only 1e8 on Cs: a smaller ESR costs the
* sparse solver enough digits to move the gain by 0.1 %.

.temp 16.85

* off-chip parts
.param twopi = 6.283185307179586
.param f0    = 200e6
.param w0    = {twopi*f0}
.param rcoil = 1.7
.param lcoil = 56n
.param cs    = 1.649p
.param cin   = 40f
.param ql    = 1e12
.param qc    = 1e8

* Lsh tunes out the coil branch, seen in parallel form, plus Cin at f0
.param xs    = {w0*lcoil - 1/(w0*cs)}
.param lsh   = {1/(w0*(w0*cin - xs/(rcoil*rcoil + xs*xs)))}

* coil
Vemf  emf   0      dc 0 ac 1
Rcoil emf   coil   {rcoil}
Lcoil coil  cap    {lcoil}

* series capacitor with ESR
Resr  cap   capi   {1/(w0*cs*qc)}
Cs    capi  in     {cs}

* shunt inductor with parallel loss
Lsh   in    vbias  {lsh}
Rp    in    vbias  {ql*w0*lsh}
Vbias vbias 0      0

* noiseless amplifier
Cin   in    0      {cin}

.control
* hand formula terms
let w       = 2*pi*200e6
let rs      = @rcoil[resistance]
let xs      = w*@lcoil[inductance] - 1/(w*@cs[capacitance])
let rt      = (rs*rs + xs*xs)/rs
let wlsh    = w*@lsh[inductance]
let ql_15   = rt/((10^0.15 - 1)*wlsh)
let lsh_nh  = @lsh[inductance]*1e9
let rt_kohm = rt/1e3
echo "lsh_nh = $&lsh_nh"
echo "rt_kohm = $&rt_kohm"

* lossless
noise v(in) Vemf lin 1 200e6 200e6 1
let nf   = 20*log10(onoise_spectrum/onoise_rcoil)
let nf_h = 10*log10(1 + rt/@rp[resistance] + @resr[resistance]/rs)
echo "nf_lossless = $&nf"
echo "nf_lossless_hand = $&nf_h"
ac lin 1 200e6 200e6
let gain = mag(v(in))/mag(v(emf))
echo "gain_lossless = $&gain"

* Q_L = 100
alterparam ql = 100
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf   = 20*log10(onoise_spectrum/onoise_rcoil)
let nf_h = 10*log10(1 + rt/@rp[resistance] + @resr[resistance]/rs)
echo "nf_ql100 = $&nf"
echo "nf_ql100_hand = $&nf_h"

* Q_L = 200
alterparam ql = 200
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf   = 20*log10(onoise_spectrum/onoise_rcoil)
let nf_h = 10*log10(1 + rt/@rp[resistance] + @resr[resistance]/rs)
echo "nf_ql200 = $&nf"
echo "nf_ql200_hand = $&nf_h"
ac lin 1 200e6 200e6
let gain = mag(v(in))/mag(v(emf))
echo "gain_ql200 = $&gain"

* Q_L = 600
alterparam ql = 600
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf   = 20*log10(onoise_spectrum/onoise_rcoil)
let nf_h = 10*log10(1 + rt/@rp[resistance] + @resr[resistance]/rs)
echo "nf_ql600 = $&nf"
echo "nf_ql600_hand = $&nf_h"

* Q_L = 200, Q_C = 1000
alterparam ql = 200
alterparam qc = 1000
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf   = 20*log10(onoise_spectrum/onoise_rcoil)
let nf_h = 10*log10(1 + rt/@rp[resistance] + @resr[resistance]/rs)
echo "nf_ql200_qc1000 = $&nf"
echo "nf_ql200_qc1000_hand = $&nf_h"

* Q_L for 1.5 dB
alterparam ql = $&ql_15
alterparam qc = 1e8
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf = 20*log10(onoise_spectrum/onoise_rcoil)
echo "ql_1p5db = $&ql_15"
echo "nf_ql_1p5db = $&nf"
.endc

.end
