* ==============================================================================
* bench_network.sp : coil, tuning and gate feed of every LNA bench
* ==============================================================================
* The bench drives the coil's EMF at port emf against ground, which is the
* coil's cold end. Rcoil is noisy=0, so a bench counts the source noise as
* 4 k 290 K Rcoil itself. Every capacitor is an 0402 part: 0.5 nH in series
* and an ESR of X/1000 at 200 MHz or 50 mOhm, whichever is larger. The
* default ctune resonates 404 fF at IN (c_tune_pf of python -m analysis.report).

.subckt bench_network emf in vbias ctune=10.806p cblock=47p rbias=1Meg
* w0 is 2 pi 200 MHz
.param w0     = 1.2566370614359172e9
.param esl    = 0.5n
.param qcap   = 1000
.param esrmin = 0.05
.param rtune  = {max(1/(w0*ctune)/qcap, esrmin)}
.param rblock = {max(1/(w0*cblock)/qcap, esrmin)}

* coil, 1.7 Ohm and 56 nH
Rcoil  emf      coil     1.7 noisy=0
Lcoil  coil     tank     56n

* tuning capacitor across the coil
Rtune  tank     tune_x   {rtune}
Ltune  tune_x   tune_y   {esl}
Ctune  tune_y   0        {ctune}

* blocking capacitor to IN
Rblock tank     block_x  {rblock}
Lblock block_x  block_y  {esl}
Cblock block_y  in       {cblock}

* gate bias from VBIAS, thin-film resistor
Rbias  vbias    in       {rbias}
.ends bench_network
