tuned_coil: noise figure of the coil tuned by a lossy shunt capacitor
* ==============================================================================
* tuned_coil.sp : noise figure of the coil tuned by a lossy shunt capacitor
* ==============================================================================
* The amplifier is a noiseless probe on IN, and all of the capacitance is the
* tuning capacitor. Its loss is written as the parallel resistor Q_C/(w0 C),
* which sits at the simulator's temperature. Rcoil is noisy=0 and its noise
* is counted at 290 K in the figure, as the noise bench does:
* NF = 10 log10(1 + inoise^2/(4 k 290 K Rcoil)).

.temp 27

* off-chip parts
.param twopi = 6.283185307179586
.param f0    = 200e6
.param w0    = {twopi*f0}
.param rcoil = 1.7
.param lcoil = 56n
.param qc    = 1000

* resonance of the coil alone at f0
.param ctune = {lcoil/(rcoil*rcoil + w0*w0*lcoil*lcoil)}

* coil, cold end grounded
Vemf  emf   0      dc 0 ac 1
Rcoil emf   coil   {rcoil} noisy=0
Lcoil coil  in     {lcoil}

* tuning capacitor with its parallel loss
Ctune in    0      {ctune}
Rloss in    0      {qc/(w0*ctune)}

.control
let kt0 = 4*1.380649e-23*290*@rcoil[resistance]
let ctune_pf = @ctune[capacitance]*1e12
echo "ctune_pf = $&ctune_pf"

* Q_C = 1000
noise v(in) Vemf lin 1 200e6 200e6 1
let nf = 10*log10(1 + inoise_spectrum^2/kt0)
echo "nf_qc1000 = $&nf"
ac lin 1 200e6 200e6
let gain = mag(v(in))/mag(v(emf))
echo "gain_qc1000 = $&gain"

* Q_C = 500
alterparam qc = 500
reset
noise v(in) Vemf lin 1 200e6 200e6 1
let nf = 10*log10(1 + inoise_spectrum^2/kt0)
echo "nf_qc500 = $&nf"
.endc

.end
