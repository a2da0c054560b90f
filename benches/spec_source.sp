* ==============================================================================
* spec_source.sp : the specification's source of the nf, gain and isolation rows
* ==============================================================================
* The coil (1.7 Ohm in series with 56 nH) is stepped up off-chip to a
* parallel-equivalent source of 100 kOhm. A lossless series capacitor makes
* the coil present rp at 200 MHz, and a lossless shunt inductor at node tap
* resonates out what the LNA shows there through its blocking capacitor. The
* bench tunes lshunt at each corner: it drives tap with an AC current, reads
* the susceptance and sets lshunt = 1 / (w0 B). The default lshunt of 1 H
* leaves the susceptance as it is, within 1e-6 of it.
* With lossless step-up parts the source's noise is the coil's alone.
* Rcoil is noisy=0, so a bench counts the source noise as 4 k 290 K Rcoil,
* which equals the noise figure against rp at 290 K.
* The LNA's own off-chip parts keep their stated losses: the blocking
* capacitor has 0.5 nH in series and an ESR of X/1000 at 200 MHz or 50 mOhm,
* whichever is larger, and the gate feed from VBIAS is a noisy resistor.

.subckt spec_source emf in vbias tap lshunt=1 cblock=100p rbias=1Meg
.param w0      = 1256637061.4359171
.param rcoil   = 1.7
.param lcoil   = 56n
.param rp      = 100k
.param xseries = {sqrt(rp * rcoil - rcoil * rcoil)}
.param cseries = {1 / (w0 * (w0 * lcoil + xseries))}
.param esl     = 500p
.param qcap    = 1000
.param esrmin  = 0.05
.param rblock  = {max(1 / (w0 * cblock) / qcap, esrmin)}

* coil
Rcoil   emf      coil     {rcoil} noisy=0
Lcoil   coil     step     {lcoil}

* lossless step-up: series capacitor, then shunt inductor at tap
Cseries step     tap      {cseries}
Lshunt  tap      0        {lshunt}

* blocking capacitor to IN
Rblock  tap      block_x  {rblock}
Lblock  block_x  block_y  {esl}
Cblock  block_y  in       {cblock}

* gate bias from VBIAS, thin-film resistor
Rbias   vbias    in       {rbias}
.ends spec_source
