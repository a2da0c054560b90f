==========================================
atilay: hand analysis of the 200 MHz LNA
==========================================

1. Design
=========

The low-noise amplifier is sized by hand analysis before it is drawn. This
part settles the input network. The coil (1.7 Ohm in series with 56 nH) is
tuned by an off-chip shunt capacitor, so the gate sees the coil's own
parallel equivalent of 2.91 kOhm. The gate is coupled to the tank by a 100 pF
blocking capacitor and biased from VBIAS through an off-chip 1 MOhm resistor.
With every off-chip part written as a stated real part, this network adds
0.190 dB on its own at 27 C, and 0.389 dB with an amplifier of 130 Ohm noise
resistance. No step-up of the source resistance does better for any
amplifier noise resistance below 454 Ohm.

The analysis is the Python package analysis/ (numpy and scipy). Its stated
inputs are in analysis/inputs.toml. ``make analysis`` writes every figure of
this document to build/analysis/report.txt and runs its ngspice
cross-checks, one run folder each. ``make test`` runs the same cross-checks as
pytest cases. ``make figures`` regenerates the plots in doc/figures, which are
committed with their generator, analysis/plots.py. Every figure below is
from ``make analysis`` on the commit that carries this document unless a test
is named.

Sections 5 to 8 size the amplifier, and section 9 takes it to the
specification's 100 kOhm source, which sets M1's finger count. M1 has 56
fingers of 2 um at 0.15 um and carries 1.9 mA; the cascode M2 has 192
fingers of 2 um at 0.3 um; the load is 4 strings of res_high_po (432 Ohm at
tt); IREF of 7.42 uA enters an nfet mirror (1:4) whose output feeds a pfet
mirror (1:32), which biases both through a replica scaled down by 2 and a
res_high_po level shift. On the tuned coil the hand model predicts 0.31 dB
to 0.58 dB of noise figure, 48.2 dB to 51.3 dB of gain, at least 35.5 dB of
isolation with the 4 fF coupling budget over the eleven corners, and a
sigma/mean of M1's current of 0.0349 at most under mismatch. Every budget of
the plan's section 4 closes at every corner except four. The halved M1
raises two on the tuned coil: the series sources at the gate read 0.0567 at
ss_hot against 0.05, and M1's flicker noise 0.0211 against 0.02. The noise
of the load and the cascode reads 0.0054 at ff_hot against 0.005, and the
bias current 0.98 mA against 0.5 mA (sections 6.4, 7.4 and 9.1). The sizes and predictions are in
analysis/design_point.json, which ``make design-point`` writes
(analysis/design.py) and which ``make test`` holds to a fresh run of that
generator. The tables of sections 5 to 8 are generated into doc/tables by
``make figures`` (analysis/tables.py) from the committed design point.

2. Noise factor of the common-source stage
==========================================

2.1 Formulas
------------

The formulas are those of the technical note Common-Source LNA: Noise, with
gamma = 2/3, delta = 4/3 and c = j0.395 as the note states. analysis/note.py
holds the simplified Eq. (1), the full sum of Eq. (5) term by term from
Eq. (6) to Eq. (32) (drain noise, induced gate noise, gate resistance, source
resistance, correlation and the source term), and G_opt and B_opt of
Eq. (33) and Eq. (34).

The note prints Eq. (16) with a minus sign before Z_src, and the sign is
carried into Eq. (17) to Eq. (19). KCL on Fig. 3 gives a plus sign, because
the source impedance is in series with Rg and Z_in2 around the gate
resistance's noise current. A nodal solution of Fig. 3 (analysis/note.py,
``nodal``) is the second calculation. With Rs = 0, where the note's other
approximations are exact, it agrees with the plus sign to 1e-9 and not with
the printed one (test_note_gate_resistance_sign). Eq. (5) is kept as printed
to reproduce the note, and ``printed=False`` gives the corrected form, which
the stage model uses (section 6).

With Rs above zero, Eq. (5) and the nodal solution differ, because Eq. (6)
leaves out the degeneration of the drain noise and Eq. (10) injects the
induced gate noise at the gate alone. The difference grows with Rs, as the
table below shows for gm 20 mS, g_do 25 mS, Cgs 150 fF, gamma 2/3, delta 4/3,
c 0.395 and a 3 kOhm source tuned to Cgs at 200 MHz
(test_note_nodal_against_eq5_with_degeneration and
test_note_nodal_source_resistance_only).

.. list-table::
   :header-rows: 1

   * - Rg (Ohm)
     - Rs (Ohm)
     - F - 1 by Eq. (5)
     - F - 1 by the nodal solution
     - Eq. (5) over nodal
   * - 10
     - 2
     - 0.02145
     - 0.02039
     - 1.05
   * - 10
     - 5
     - 0.02450
     - 0.02172
     - 1.13
   * - 0
     - 2
     - 0.01701
     - 0.01594
     - 1.07
   * - 0
     - 5
     - 0.02005
     - 0.01727
     - 1.16

The stage model solves the amplifier and its network by its own nodal
matrix, and takes from Eq. (5) only the induced gate noise and its
correlation, with Rg and Rs both zero in that call. The stage has no source
degeneration, and its gate resistance enters as a separate term, so Eq. (5)
is used only where it agrees with the nodal solution to 1e-9.

The formulas are held by the tests below (tests/python/test_note.py).

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - test_note_noiseless_device
     - F = 1 by Eq. (1), Eq. (5) and the nodal solution with gamma = delta = 0 and Rg = Rs = 0
   * - test_note_eq5_is_eq1_without_rg_and_rs
     - Eq. (5) equals Eq. (1) with Rg = Rs = 0, as Sec. III says of the first three sources
   * - test_note_gate_resistance_sign
     - the plus sign of Eq. (16) against the nodal solution
   * - test_note_gate_resistance_per_ohm
     - each ohm of Rg costs 1/Re(Z_src)
   * - test_note_nodal_source_resistance_only
     - the nodal solution with Rg = 0 and Rs > 0, within 15 % of Eq. (5)
   * - test_note_nodal_against_eq5_with_degeneration
     - F - 1 by Eq. (5) and by the nodal solution at Rs of 2 and 5 Ohm, as tabled above
   * - test_note_optimum_is_least_eq1
     - G_opt and B_opt within 1 % of the numerical minimum of Eq. (1); the opposite sign of B_opt lies far from it

2.2 Device of the note
----------------------

The note gives W_eff = 840 um and V_on = 250 mV but not its device model,
which the companion note on gain defines and which is not available here.
The device is therefore the square law with velocity saturation,
alpha = (1 + rho/2)/(1 + rho)^2 with rho = V_on/(E_sat L), g_do = mu C_ox
(W/L) V_on, g_m = alpha g_do and C_gs = (2/3) C_ox W L. The parameters that
the note does not give were assumed as listed below, once and without
adjustment.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Assumed value
     - Basis
   * - Gate oxide
     - 4.1 nm (C_ox = 8.42 fF/um2)
     - a typical 0.18 um thin oxide
   * - Channel length
     - 0.18 um
     - drawn length, no reduction
   * - Effective electron mobility
     - 400 cm2/(V s)
     - typical at moderate field
   * - Saturation velocity
     - 1e5 m/s (E_sat L = 0.90 V)
     - electron saturation velocity
   * - Gate resistance
     - 0.44 Ohm
     - silicided poly of 8 Ohm/sq, fingers of 5 um contacted at one end, R_sheet W_f/(3 n L)
   * - Source resistance
     - 0.36 Ohm
     - 300 Ohm um over the width
   * - L_src,p of the optimum source
     - 712.9 nH
     - the note's Fig. 6 gives the optimum source as a figure only; the inductance of its Fig. 9 is taken as that of Fig. 6

2.3 Reproduced figures
----------------------

The figures of Sec. IV by the assumed device are listed below against the
note's. The noise figures are taken at the note's source (2826 Ohm with
712.9 nH).

.. list-table::
   :header-rows: 1

   * - Figure
     - Note
     - Assumed device
     - Deviation
   * - R_opt by Eq. (33)
     - 2826 Ohm
     - 2313 Ohm
     - -18.2 %
   * - L_src,p by Eq. (34)
     - 712.9 nH
     - 635.2 nH
     - -10.9 %
   * - NF by Eq. (1)
     - 0.01165 dB
     - 0.01415 dB
     - +21.4 %
   * - NF by Eq. (5), as printed
     - 0.02131 dB
     - 0.02075 dB
     - -2.6 %
   * - NF by Eq. (5), plus sign of Eq. (16)
     - 0.02131 dB
     - 0.02788 dB
     - +30.9 %
   * - NF by the nodal solution
     - 0.02131 dB
     - 0.02756 dB
     - +29.3 %

The note's own figures fix the device more closely than the assumptions do.
R_opt and L_src,p give alpha and C_gs through Eq. (33) and Eq. (34), the
Eq. (1) figure then gives g_m, and E_sat L follows from alpha. Rg and Rs keep
the ratio of the assumed geometry and are scaled until Eq. (5) as printed
gives 0.02131 dB. The two devices are compared below.

.. list-table::
   :header-rows: 1

   * - Quantity at 840 um, 250 mV
     - Assumed
     - Implied by the note's figures
   * - alpha
     - 0.698
     - 0.632
   * - C_gs
     - 849 fF
     - 767 fF
   * - g_m
     - 274 mS
     - 278 mS
   * - Rg
     - 0.44 Ohm
     - 0.52 Ohm
   * - Rs
     - 0.36 Ohm
     - 0.42 Ohm

Most of the deviation of R_opt comes from C_gs (11 % high, which a shorter
effective channel would remove) and from alpha (10 % high). The implied
device reproduces the note exactly where it was drawn from
(test_note_implied_device_round_trip), so it is only a test of the tables
below, which it was not fitted to.

Table I of the note is reproduced by Eq. (5) with the implied device, over
V_on at W_eff = 840 um and L_src,p = 712.9 nH. Each cell gives the
reproduced figure over the note's, in dB.

.. list-table::
   :header-rows: 1

   * - Rp
     - 100 mV
     - 150 mV
     - 200 mV
     - 250 mV
   * - 10 kOhm
     - 0.077/0.072
     - 0.060/0.056
     - 0.053/0.049
     - 0.049/0.045
   * - 50 kOhm
     - 0.358/0.333
     - 0.282/0.261
     - 0.246/0.227
     - 0.227/0.209
   * - 100 kOhm
     - 0.689/0.641
     - 0.546/0.506
     - 0.478/0.442
     - 0.442/0.407

Every cell lies 7 % to 9 % above the note (test_note_table_1_implied, 10 %
bar). With the assumed device the cells lie 11 % to 34 % above.

Table II is reproduced at Rp = 100 kOhm. Each cell gives the width of least
Eq. (5) over the note's width, and the figure at that width over the note's.

.. list-table::
   :header-rows: 1

   * - L_src,p
     - 100 mV
     - 150 mV
     - 200 mV
     - 250 mV
   * - 500 nH
     - 1178/1240 um, 0.950/1.06 dB
     - 1240/1240 um, 0.754/0.88 dB
     - 1292/1240 um, 0.648/0.80 dB
     - 1335/1240 um, 0.579/0.77 dB
   * - 700 nH
     - 842/880 um, 0.699/0.67 dB
     - 886/880 um, 0.552/0.52 dB
     - 923/880 um, 0.472/0.45 dB
     - 954/880 um, 0.421/0.42 dB
   * - 900 nH
     - 655/720 um, 0.554/0.53 dB
     - 689/720 um, 0.435/0.39 dB
     - 718/720 um, 0.372/0.32 dB
     - 742/720 um, 0.331/0.28 dB

The widths lie within 10 % of the note's. The figures lie within 20 % except
at 500 nH and 250 mV, which reads 0.579 dB against 0.77 dB (25 % under) at
its own best width and 0.596 dB at the note's width (23 % under). These two
cases miss and are listed in signoff/pending (tests:test_note_table_2_implied,
tests:test_note_table_2_at_note_width). The trends of both tables hold for
both devices (test_note_table_trends). The figure falls as V_on rises and
rises with Rp. It falls as L_src,p rises, and so does the width at which it
is least.

The plot below shows Eq. (5) against width at 250 mV with the implied device,
in the manner of the note's Fig. 10, with the note's Table II points.

.. image:: figures/note_widths.png

3. Coil
=======

The coil's parallel equivalent at 200 MHz is listed below, from its formula and
an ngspice AC impedance sweep of 150 MHz to 250 MHz
(test_coil_equivalent_ngspice, 1 % bar).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand
     - ngspice
   * - Parallel resistance
     - 2914.7 Ohm
     - 2914.74 Ohm
   * - Parallel inductance
     - 56.033 nH
     - 56.0327 nH
   * - Capacitance for resonance
     - 11.30 pF
     - \ 
   * - Unloaded Q
     - 41.4
     - \ 

4. Input network
================

4.1 Stated parts
----------------

Every off-chip part is a stated real part at 27 C, the temperature of the
study. A capacitor is its capacitance with 0.5 nH in series and an ESR of
X/1000 at 200 MHz or 50 mOhm, whichever is larger. An inductor has an ESR of
X/200. The bias resistor is noisy. The coil's 1.7 Ohm is counted at 290 K,
as the benches count it, so that F = 1 + (every other noise)/(4 k 290 K
Rcoil) at the gate.

The networks are ladders of one-ports (analysis/network.py). The branch is
the coil with any part in its loop, then come the shunt parts at the tank,
the blocking capacitor and the parts at IN. Each part's noise is
4 k T Re(Z) at its place, and its share of F - 1 follows from the transfer
of that place to the gate, which is exact for the ladder. The amplifier is a
capacitance at IN with a noise voltage of 4 k 290 K Rn behind it, so at
resonance its share is close to Rn over the parallel resistance at the gate.
Each network is tuned by its shunt element so that IN is resonant at
200 MHz.

4.2 Networks compared
---------------------

The step-ups compared are listed below, with the amplifier's input
capacitance at zero, so that all of the tuning capacitance is the lossy
part. Rp is the parallel resistance of the coil with the parts in its loop.

.. list-table::
   :header-rows: 1

   * - Network
     - Rp
     - NF alone
     - NF with Rn = 130 Ohm
   * - Coil tuned by a shunt capacitor
     - 2.91 kOhm
     - 0.184 dB
     - 0.381 dB
   * - Series inductor, then shunt capacitor
     - 3 kOhm
     - 0.201 dB
     - 0.393 dB
   * - Series inductor, then shunt capacitor
     - 5 kOhm
     - 0.550 dB
     - 0.667 dB
   * - Series inductor, then shunt capacitor
     - 10 kOhm
     - 1.177 dB
     - 1.237 dB
   * - Series inductor, then shunt capacitor
     - 30 kOhm
     - 2.658 dB
     - 2.678 dB
   * - Series capacitor, then shunt inductor (the first plan)
     - 100 kOhm
     - 4.431 dB
     - 4.442 dB
   * - Series capacitor, then shunt capacitor (a step-down)
     - 1 kOhm
     - 0.257 dB
     - 0.801 dB

The first plan's network reads 4.43 dB here against the 4.02 dB of
tests/cases/offchip_loss.sp, because the stated parts carry 0.5 nH on the
series capacitor, the tuning is all inductor, and the parts sit at 27 C in
place of 290 K.

The plot below gives the noise figure of the best network at each Rp from
1 kOhm to 100 kOhm, for amplifier noise resistances of 25 Ohm to 1 kOhm. The
step just below 2.91 kOhm is the 50 mOhm floor of the series capacitor's
ESR, and the kink near 45 kOhm is where the series capacitor with a shunt
inductor overtakes the series inductor.

.. image:: figures/network_choice.png

The tuned coil is the best network up to an amplifier noise resistance of
454 Ohm, above which a small step-up starts to pay. A step-up to 5 kOhm
breaks even with the tuned coil at 684 Ohm. The best Rp is 3.16 kOhm for
Rn = 500 Ohm and 5.0 kOhm for 1 kOhm. The candidate of the plan has about
130 Ohm, so the study confirms the tuned coil (test_network_chosen). With a
noisy enough amplifier the pick changes (test_network_study_can_overturn).

4.3 Gate feed
-------------

The gate feeds are compared on the tuned coil with the candidate's 404 fF at
IN. Each row gives the noise figure of the network alone and with
Rn = 130 Ohm, and the share of F - 1 that the feed adds.

.. list-table::
   :header-rows: 1

   * - Feed
     - NF alone
     - NF with Rn = 130 Ohm
     - Feed's share of F - 1
   * - Blocking capacitor 100 pF and off-chip 1 MOhm (chosen)
     - 0.190 dB
     - 0.389 dB
     - 0.0030 (bias resistor) + 0.00006 (blocking capacitor)
   * - Bias through the coil, 10 nF bypass at its cold end
     - 0.304 dB
     - 0.503 dB
     - 0.0304 (bypass ESR in the coil's loop)
   * - Blocking capacitor and an on-chip res_high_po line of 1.1 MOhm
     - 0.236 dB
     - 0.437 dB
     - 0.0141 (line conductance)

The bypass capacitor's 50 mOhm adds its value over 1.7 Ohm to F - 1, which is
second-review finding 14. The on-chip line is drawn as 32 kit devices in
series (analysis/poly_feed.py), because one device lumps its capacitance at
its ends and reads 0.93 uS where the sectioned line reads 4.71 uS (16
devices read 4.59 uS). The chosen feed's share stays inside the 0.005 budget
(test_network_feed_choice).

4.4 Check against ngspice
-------------------------

The network-alone figures are held against ngspice .noise of the same
networks, drawn from the same parts, with a noiseless probe at IN and the
method of tests/cases/tuned_coil.sp (tests/python/test_network.py,
test_poly_feed.py, 0.05 dB bar). The gain to IN is held within 1 %.

.. list-table::
   :header-rows: 1

   * - Network
     - Hand
     - ngspice
   * - Chosen network with its feed and 404 fF
     - 0.19001 dB
     - 0.19001 dB
   * - Series inductor at 10 kOhm
     - 1.17696 dB
     - 1.17696 dB
   * - Bias through the coil (series resistance in the coil's loop)
     - 0.30365 dB
     - 0.30364 dB
   * - First plan at 100 kOhm
     - 4.43097 dB
     - 4.43097 dB
   * - On-chip poly line feed, kit models
     - 0.2360 dB
     - 0.2360 dB

The ladder is exact, so the two agree to the last digit. The simple loss sum
of section 4.5 is the hand figure that is not exact.

4.5 Bench network
-----------------

benches/bench_network.sp is the one subcircuit of the chosen network that
every LNA bench includes. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - emf
     - hot side of the coil's EMF, which the bench drives against ground (the coil's cold end)
   * - in
     - the LNA input, behind the blocking capacitor
   * - vbias
     - the bias pin, through the 1 MOhm resistor to in

The generator of the design point writes the subcircuit, and its parameters
are listed below with their defaults from the design point.

.. include:: tables/design_network.rst

Rcoil is written noisy=0, so each bench counts the source's noise as
4 k 290 K Rcoil. The tuning capacitance is computed for the input
capacitance of the typical extracted LNA once it exists. The tests below
hold the subcircuit to its hand values with the LNA replaced by the
candidate's 404 fF and the tuning solved for it
(tests/python/test_bench_network.py).

.. list-table::
   :header-rows: 1

   * - Test
     - Hand
     - ngspice
     - Bar
   * - Resistance at IN at 200 MHz
     - 2773.5 Ohm
     - 2773.4 Ohm
     - 1 %
   * - Resonance at IN
     - 200 MHz
     - 200.00 MHz
     - 1 %
   * - Noise figure alone, against the loss sum (T/290 K)(G_tune Rp + n^2 Rp/R_b + r_block/Rp)
     - 0.18984 dB
     - 0.19001 dB
     - 0.02 dB
   * - Committed subcircuit against its generation from the design point
     - \ 
     - \ 
     - exact

The resistance at IN is the coil's 2914.7 Ohm in parallel with the tuning
capacitor's loss, stepped down by the square of the capacitive divider
n = C_block/(C_block + C_in) and in parallel with the bias resistor.

4.6 Blocking capacitance
------------------------

Besides its small loss, the blocking capacitor sets the gate feed's time
constant R_b C_block, which the start-up bench reads, and the tail that
follows a strong kick. M1's gate capacitance is nonlinear, so while the input
tank rings after a burst the mean of IN moves off VBIAS and the bias resistor
carries a small net charge. Once the ring has gone, IN sits off VBIAS by that
charge over the capacitance at IN, which is mostly C_block, and returns with
R_b C_block. The mean's offset is the nonlinear part of the charge over the
whole capacitance at IN, so the tail at IN falls with the square of C_block,
and both grow with the square of the burst. The ring decays with about 60 ns
and is 1e-7 of its peak at 1 us, so a tail of a few nanovolts at OUT moves
the ringdown figure, which compares the envelopes at 2 us and at 1 us
(README, section 6.3).

The first design point took 47 pF. The table below gives ringdown for a
3 mV burst with 47 pF and with 100 pF at every corner, from
``make characterise`` (the block and short forms). With 47 pF the row of at
most 0.5 failed at ss_hot, ss_cold and ff_res_high. At ss_hot the envelope at
2 us, which is the tail, reads 69.2 nV with 47 pF and 15.3 nV with 100 pF,
4.52 times less against (100/47)^2 = 4.53.

.. list-table::
   :header-rows: 1

   * - Corner
     - 47 pF
     - 100 pF
   * - tt
     - 0.419
     - 0.108
   * - ss_hot
     - 0.748
     - 0.412
   * - ss_cold
     - 0.646
     - 0.276
   * - ff_cold
     - 0.316
     - 0.031
   * - ff_hot
     - 0.314
     - 0.055
   * - sf_hot
     - 0.454
     - 0.141
   * - sf_cold
     - 0.433
     - 0.110
   * - fs_hot
     - 0.476
     - 0.151
   * - fs_cold
     - 0.446
     - 0.112
   * - ss_res_low
     - 0.283
     - 0.047
   * - ff_res_high
     - 0.564
     - 0.207

The blocking capacitor is therefore 100 pF, the top of the plan's range of
20 pF to 100 pF. Its series resistance stays at the 50 mOhm floor of the
stated parts at either value, so the noise figure of the network is
unchanged (0.190 dB alone, section 4.3), and the tuning capacitance moves by
0.5 fF. The start-up time grows with the gate feed's constant, from 333 us
to 705 us at tt by the hand figure of the README (section 6.3), and the
start-up row is a stretch row with no limit. The ringdown row holds for a
3 mV burst, which swings OUT by 0.35 V. With the burst at 1 mV and at 10 mV
ringdown reads 0.048 and 0.392 at tt, and 0.184 and 0.731 at ss_hot. The
tail at 2 us at ss_hot grows 9.2 times from 1 mV to 3 mV, as the square of
the burst gives, so the tail over the ring grows as the burst. At 3 mV that
share is 0.70 at ss_hot (ringdown 0.41), and it reaches 1 (ringdown 0.5)
near 4.3 mV.

5. Device data
==============

5.1 Probes
----------

Every device figure is read from sky130.lib.spice (the kit's combined
models) at the corners of signoff/lna.limits.toml, with the process, resistor
and capacitor sections and the temperature of each corner
(analysis/corners.py). A probe (analysis/device.py) holds one kit finger of
nfet_01v8 at a drain current and Vds, or as a diode, and reads:

- gm, gds, gmb, Vth and Vdsat from the operating point, and g_do from a copy
  with Vds = 0;
- the terminal admittances of four copies at 200 MHz, each with one terminal
  driven, which give Cgg, Cgs, Cgd, Cgb and the drain and source
  capacitances with overlap included;
- the channel ("id") and flicker ("1overf") entries of .noise at 200 MHz,
  with the drain current read through a 1 V/A source.

Each finger of an rf_nfet netlist is its own kit device, so a whole device
is one finger scaled by the finger count (test_device_fingers_scale holds
four drawn fingers to one finger times four within 0.1 %). Each finger
carries the drain and source diffusion (ad, as, pd and ps) that
atilay::rf_nfet draws for it, as Magic extracts it: each contact column's
area and whole perimeter, shared equally by the fingers beside it. A scaled
probe takes the mean over the fingers, which gives the whole device's
junction capacitance exactly, and the stage netlist gives every finger its
own. The diffusion lowered the predicted gain by at most 0.18 dB (ss_hot)
and moved the noise figure by under 0.001 dB against the design point
without it. The probes are
held to second simulations at one bias (tests/python/test_device.py):

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Bar
   * - gm
     - slope of Id over Vgs between two operating points 2 % apart
     - 1 %
   * - Cgg
     - mean gate current of a 10 mV gate ramp over 10 ns
     - 3 %
   * - Drain noise
     - .noise read across a noiseless 1 kOhm drain resistor
     - 3 %

5.2 Data at the design's density
--------------------------------

The table below gives one finger of 2 um at 7 uA/um and Vds = 0.5 V at three
corners. The full sweep over finger width (1, 2 and 4 um), length (0.15, 0.3
and 0.5 um), density (1 to 35 uA/um) and every corner is written by
``make device-data`` to build/device_data/device_data.csv. CI runs a cut of
18 points (tests/python/test_sweep.py).

.. include:: tables/device_data.rst

The kit's channel noise over 4 k T gm lies between 1.1 and 2.2, well above the
2/3 of the note, and it rises with length. Flicker at 200 MHz adds 7 % to
104 % of the channel term, most at the shortest length and at ff_cold. Even
with its flicker, the shortest length has the least drain noise over gm^2 at
a given current, because its channel term and its gm/Id are both the best,
so M1 is drawn at 0.15 um.

6. Stage model
==============

6.1 Circuit
-----------

The stage and its bias are listed below with the sizes of the design point.
The stage model's netlist, written by analysis/stage.py, holds kit devices;
the schematic that signoff measures, xschem/lna.sch, places the library's
cells of the same sizes (rf_nfet, res_poly, mirror and mim_decap), each
through a symbol whose netlist is the cell's own subcircuit. The picture
below is written by ``make figures``.

.. image:: figures/lna_schematic.svg

.. include:: tables/design_circuit.rst

IREF is sourced into the diode input of the nfet mirror, whose output pulls
its ratio times IREF out of the pfet mirror's diode input at node PM. The
pfet mirror pushes its own ratio times that into VCAS, and the replica
current flows through R_shift, M2r and M1r to ground. M1r's gate is M2r's
drain, so the replica pair is a cascoded diode. M2 and M2r share their gate
and their current density, so X sits at XR and M1 carries the replica ratio
times the replica current with its drain at the replica's drain voltage
(finding 16). The level shift sets X = VBIAS + I_r R_shift - Vgs2, which
leaves M1 and M2 their Vdsat plus a margin at every corner. A stack of two
diodes, as the plan first had it, puts VCAS at Vgs1 + Vgs2, about 1.75 V at
ss_cold, above the 1.62 V supply, so the cascode gate is taken from the
replica's own stack. VBIAS reaches IN through the off-chip 1 MOhm resistor.

The first form of this bias fed IREF straight into VCAS, 0.32 V under the
1.62 V supply at ss_cold (finding 18), and had a replica ratio of 8. Only a
pfet can push current into VCAS (finding 24), and a pfet input leaves the
IREF pin no room at ss_cold (finding 25), so the input is the nfet form and
the pfet form only turns the current. The replica ratio and the mirrors'
large units are set by the mismatch budget (finding 26, section 6.4). The
mirrors' gain of 128 keeps IREF and the pfet input's branch to under 4 % of
the bias current, so the bias current is nearly all the replica's, and it
exceeds the 0.5 mA budget (section 6.4). The pfet mirror's ratio of 32 is
past the 1:16 that the primitive first allowed, and its ratio limit is now
32.

6.2 Model
---------

The bias comes first (analysis/stage.py, ``bias``). VBIAS is Vgs of M1r at
XR with the replica current, and VCAS is VBIAS plus that current times R_shift
at the corner. X and XR follow from Vgs of M2 and M2r at their drain and bulk
voltages, and M1's current moves by gm1 times the difference of its Vgs at X
from VBIAS. The replica current is not taken as stated: both mirrors are run
in ngspice at the corner with IREF into the nfet input and the pfet output
held at the new VCAS (``mirrors``), which gives the replica current with the
mirrors' error, the IREF pin's voltage, node PM, the current drawn from VDDB
and the Vds - Vdsat of an input and an output finger of each mirror (finding
28). The probes and the mirror run are repeated at each new bias until no
voltage moves by more than 0.2 mV and the replica current by no more than
2e-4 of itself.

The small-signal model is the circuit of nodes IN, X, OUT and VCAS with the
probes' admittances of M1 and M2, the load's admittance at 200 MHz, the
250 fF bench load and the 4 fF coupling from OUT to IN. VCAS is not an AC
ground: its admittance to ground without M2 (the pfet mirror's output,
R_shift into the replica, and both decoupling arrays) is read from an
ngspice AC run of that bias network at the corner (``vcas_admittance``), and
M2's gate terms tie it to X and OUT. Every bulk is at AC ground. The bench network of section 4.5 is attached at IN with the
committed tuning capacitance and its parts at the corner's temperature. The
model gives the gain from the EMF to OUT, the input admittance with the
Miller terms of Cgd1 and the coupling, and each noise term as the output
noise of its source over that of the coil. The isolation is v(OUT) over
v(IN) for a current into OUT with the EMF shorted.

Two terms have no counterpart in the kit's model and are reported as
hand-only. The gate resistance of M1 is the value that atilay::rf_nfet
computes for its size (3.80 Ohm for 56 fingers, the rg_ohm of its report),
in series between IN and the gate. Induced gate noise and its correlation
come from Eq. (5) of the note with delta = 4/3 and c = j0.395, with the
kit's gm, g_do and Cgs and the kit's gamma.

The model shows two effects that the plan's rule of thumb leaves out:

- A series resistance between the tank and the gate costs
  (Rg/Rp)(1 + (omega C_in Rp)^2) in F - 1, not Rg/Rp, because the gate
  capacitance is part of the resonant tank. At the design point's 363 fF
  that is 2.8 times Rg/Rp, and at 644 fF (192 fingers) 6.5 times.
- M1's drain noise moves node X by about i_d/(gm2 + gmb2), and Cgd1 carries
  that into the 2.7 kOhm input node, where M1 amplifies it again. With M2 of
  64 fingers this raised the channel term by 10 % to 12 % for 128 fingers of
  M1 and by 25 % for 192, against the same term without the return path;
  \|1 + j (gm1/(gm2 + gmb2)) omega Cgd1 R_node\|^2 gives 8 % and 20 %. The
  cascode's own noise reaches the output the same way. A wide M2 shrinks
  both, which is why M2 has 192 fingers; at the design point the return
  path adds 2 % or less.

6.3 Headroom lines
------------------

The drain-side line is (Vdsat1 + 0.1 V) + (Vdsat2 + 0.1 V) + Id RL with RL at
the corner's own value, against VDD - 0.12 V (1.5 V at 1.62 V). The
gate-side lower line is Vdsat1 + 0.1 V + Vgs2 at its Vsb, against VCAS, and
the upper line VCAS <= VDD - 0.1 V. No degeneration is used, so Id Rdeg is
zero. The reverse path through the cascode is
gds2/(gm2 + gmb2) omega Cgd1 R_node, with R_node the impedance at IN.

Every bias device is held to Vds - Vdsat of at least 0.1 V as well: M1r
(Vds = XR), M2r (Vds = VBIAS - XR), and an input and an output finger of
each mirror. The pfet mirror's output bounds VCAS from above more tightly
than the upper line, VCAS <= VDD - \|Vdsat\| - 0.1 V, and the nfet mirror's
output needs PM, VDDB less the pfet input's Vsg, at least its Vdsat plus
0.1 V over ground. The IREF pin's room is VDDB less the pin's voltage, the
nfet input's Vgs, against the plan's 0.4 V.

6.4 Bias through the mirrors and its mismatch
---------------------------------------------

The bias at every corner is listed below, from the committed design point
(``python -m analysis design``, tables by ``make figures``). The mirror
error is the replica current against its value with ideal mirrors, 0.95 mA.
The bias current is all that VDDB and the IREF source give, IREF counted
once, and the supply current adds M1's. The four margin columns are
Vds - Vdsat in volts.

.. include:: tables/design_bias.rst

The mirrors deliver 0.5 % (ff_cold) to 3.2 % (ss_cold) less than 0.95 mA
into the replica, so M1 carries 1.835 mA (ss_cold) to 1.901 mA (ff_cold),
and its current drifts 2.5 % from tt at worst (ss_cold), against 0.6 % with
an ideal IREF into VCAS. The error comes mostly from channel-length
modulation in the pfet mirror: its input sits at its Vsg of 1.04 V to
1.34 V and its output at VDD less VCAS, 0.43 V to 0.93 V, which is 0.36 V to
0.88 V lower (0.88 V at ss_cold). The IREF pin keeps 0.88 V (ss_cold) to 1.28 V
of room, and 0.875 V with IREF 5 % high. The least Vds - Vdsat of a bias
device is 0.148 V, M1r's at ff_hot.

Mismatch is run by the generator itself (analysis/mismatch.py) in the form
that signoff simulates: one kit device per finger, mismatch only (the kit's
MC_MM_SWITCH), 120 samples at tt and 40 at every other corner, seed 1 for
every corner. The deck of each corner holds four circuits that each draw at
every sample: the whole stage with both mirrors and an ideal IREF (M1's
current), the stage alone with the replica current forced into VCAS (its
share), the nfet mirror alone with its output held at PM, and the pfet
mirror alone with its input current forced and its output held at VCAS.
The figures are listed below.

.. include:: tables/design_mismatch.rst

sigma/mean of M1's current is 0.0259 (ss_hot) to 0.0349 (ff_cold) over 40
samples against the plan's 0.035, and 0.0273 at tt over 120 samples. The
replica's share (M1, M2, M1r, M2r and R_shift) is 0.025 to 0.033, the nfet
mirror's 0.003 to 0.004 and the pfet mirror's 0.006 to 0.008; the three add
in squares to within 4 % of the whole at every corner. At tt the first 40
samples read 0.0307, the next 40 0.0263 and the last 40 0.0243, a spread
between groups of about two standard errors of a 40-sample figure. The
figures over the corners rose from 0.0197 to 0.0273 to the present ones
when M1 went from 112 fingers to 56 and its replica from 56 to 28 for the
specification's source (section 9.1): fewer fingers draw a larger spread
of Vth. The cold corners lie 30 % above
the hot ones, because gm/Id of M1 is higher at -40 C. Every corner draws the
same seed, so the corners share their random draws and differ by the bias
alone.

The replica ratio was set by three recorded attempts, listed below. The
attempts' runs are the generator's own Monte Carlo with the seed 1; the
first run stopped after 63 samples at tt, when ngspice's mc_source, which
keeps every earlier circuit in memory, reached its 17 GB data limit (each
sample's circuit is now removed before the next draw).

.. list-table::
   :header-rows: 1

   * - Attempt
     - sigma/mean of M1's current
     - Bias current (mA)
     - Result
   * - Ratio 4 (M1r 28 fingers, M2r 48), nfet mirror of 4 um by 8 um,
       pfet mirror of 24 um by 4 um
     - 0.0377 to 0.0380 at the four cold corners (40 samples), 0.0287 to
       0.0289 at the hot ones, 0.032 at tt (63 samples)
     - 0.47 to 0.49
     - misses 0.035
   * - The same, the replica's share alone (mirrors' share taken to zero)
     - 0.0368 to 0.0370 at the cold corners
     - 0.47 to 0.49
     - misses 0.035 without the mirrors
   * - Ratio 2 at 1.9 mA, M1 at 1.58 mA considered for the 0.5 mA budget
     - 0.0203 to 0.0271 at 1.9 mA
     - 0.96 to 0.98 at 1.9 mA
     - at 1.58 mA the series sources at the gate read 0.0560 at ss_hot
       against 0.05 (hand model, design point with M1's current changed)

The analysis behind the table: sigma/mean of M1's current is about
(gm1/Id1) sigma(dVth), and the variance of dVth goes as 1/N1r + 1/N1 =
(r + 1)/N1 for N1 fingers of M1 and a ratio r. From the replica's 0.0369
at r = 4 and the mirrors' 0.0077 in squares, 0.035 needs r of 3.3 or
less, which draws at least 1.9 mA/3.3 + 0.02 mA = 0.60 mA of bias. More
fingers of M1 at r = 4 lower the spread but raise the series sources at the
gate past 0.05 (section 7.2), and less current in M1 does the same. The
design point therefore takes r = 2, and the plan's 0.5 mA for bias stays
unmet at 0.98 mA (ff_cold), listed in signoff/pending. The supply current is
2.79 mA to 2.88 mA against the specification's 5 mA. The attempts were made
with M1 of 112 fingers; with 56 fingers and r = 2 the cold corners reach
0.0349, within the 0.035 budget by 0.3 %.

6.5 Decoupling of VCAS and VBIAS
--------------------------------

VCAS, M2's gate, is a node of the bias: the pfet mirror's output pushes the
replica current into it, and R_shift leads from it into the replica's
stack. A current into OUT reaches VCAS through Cgd2, and what VCAS moves
M2's gate moves X and, through Cgd1, IN. The study below
(analysis/decoupling.py, ``make decoupling``) replaces the VCAS decoupling
array of the schematic with 0 to 25 units of 20 um by 20 um cap_mim_m3_1 in
the ac bench and reads isolation and gain at tt and ss_hot. The table is
from its run on the design point of that time, with M1 of 112 fingers, on
the tuned coil; it has not been run again.

.. include:: tables/decoupling_study.rst

One or two units read no better than none, at tt 0.14 dB worse with one.
From six units on the isolation rises with the capacitance and the gain
settles within 0.05 dB. Twelve units (9.76 pF in a 3 x 4 array of
5,296 um2) give 35.28 dB at tt and 34.35 dB at ss_hot, 4.35 dB over the
specification's 30 dB at the worst corner of the study; twenty-five units
would add 0.34 dB and 0.29 dB for about twice the area. The design point
takes twelve.

VBIAS has a reason of its own that does not show at 200 MHz. Without
decoupling, the impedance from VBIAS to ground peaks at 1.83 times its
low-frequency value near 7.9 GHz at tt and 1.78 times near 7.1 GHz at
ss_hot: M1r's gate is M2r's drain, so the replica stack is a loop of two
poles, at XR and at VBIAS, and the peak shows it lightly damped. Two units
(1.63 pF, 916 um2) make VBIAS the loop's dominant pole, and the impedance
then falls from 1 kHz on with no peak. Isolation and gain at 200 MHz move
by 0.01 dB or less with it.

7. Design point
===============

7.1 Sizes
---------

The sizes of analysis/design_point.json are listed below with the basis of
each.

.. include:: tables/design_sizes.rst

7.2 Sizing
----------

The generator (analysis/design.py) sizes R_shift and RL from the margins. A
first pass at ss, res high, 125 C and 1.62 V (the crossing of finding 12)
sets them there, and three passes over every corner follow. Each pass moves
R_shift so that the least M1 margin over the corners is 0.15 V, and RL so
that the least M2 margin is 0.15 V, or more where IREF off by 5 % would take
it under 0.1 V. The 5 % is an assumed accuracy of the reference current's
source (finding 17).

The finger counts were chosen from runs of the same generator with the
finger counts of its inputs changed, listed below with each term at its
worst corner (ss_hot for the series sources, ff_hot for the load and
cascode). The last row is the design point's own. The rows above it are
recorded runs from before the mirror bias and the finger diffusion of
section 5.1, and those above the row of 96 and 192 fingers also predate the
5 % IREF tolerance and the twelve decoupling units. At 112 and 192 fingers
the recorded run lay within 4 % of the design point of that time in each
noise term and within 0.2 dB in isolation, so the rows still show the
trade on the tuned coil.

.. include:: tables/design_fingers.rst

More M1 fingers raise gm but also Cgd1 and C_in, which raise the return path
and the gate resistance's cost, so on the tuned coil the series sources at
ss_hot are least near 112 fingers. The specification's 100 kOhm source sets
M1 at 56 fingers instead (section 9.1): there M1's input capacitance is no
longer free, and the tuned coil's series-source and flicker budgets are
missed by 13 % and 6 % (section 7.4). A wider M2 helps both budgets. M2 of
192 fingers brings the load and cascode to their budget, which the design
point misses by 7.9 % at ff_hot (section 7.4). M2 of 256 fingers
gains under 2 % more and reaches the rf_nfet procedure's limit of 256
fingers. The noise map below shows the M1 trade at the design point's IR
drops.

.. image:: figures/nf_map.png

The map is made by ``make figures`` (analysis/plots.py) from the committed
design point, with the tank tuned to each point's input capacitance. The
dotted lines are constant current, and the star is the design point.

7.3 Predicted figures
---------------------

The figures that the hand model predicts at every corner are listed below.
The noise figure with the kit's terms is the one that ngspice can show. The
noise figure with all terms adds the gate resistance, induced gate noise and
correlation.

.. include:: tables/design_figures.rst

The noise terms (F - 1) at every corner are listed below.

.. include:: tables/design_terms.rst

The bias and headroom at every corner are listed below. The gain against
frequency follows in the figure after the table, from ``make figures``: the
hand model at three corners as lines and ngspice as points.

.. include:: tables/design_headroom.rst

.. image:: figures/gain_frequency.png

7.4 Budgets
-----------

Each budget of the plan's section 4 at its worst corner is listed below,
with the margins of M1 and M2 for IREF off by 5 % (test_design_budget, one
case each), the least margin of the bias devices and the IREF pin's room
for IREF off by 5 %, and the mismatch row from the generator's Monte Carlo.
Every one closes except four. The series sources at the gate read 0.0567
at ss_hot against 0.05 and M1's flicker noise 0.0211 against 0.02, because
M1 has 56 fingers for the specification's source (section 9.1); with 112
fingers both closed (0.0499 and 0.0125). The noise of the load and the
cascode reads 0.0054 at ff_hot against 0.005. It read 0.00523 with 112
fingers, 0.00507 while the model held VCAS at AC ground (section 6.5) and
0.00498 before the stage carried the rf_nfet diffusion (section 5.1), whose
junction capacitance at X raises the share of M2's channel noise by 6.6 %.
The bias current reads 0.982 mA at ff_cold against 0.5 mA, which the
mismatch budget sets (section 6.4). The four misses are listed in
signoff/pending.

.. include:: tables/design_closing.rst

7.5 Halved input device
-----------------------

The design point file also holds the predictions for M1 with half its
fingers and the replica kept, which the input_fingers_halved fault will be
held to. Halving M1 halves its current with gm and Cgs, so the gain falls by
5.9 dB to 6.2 dB and F - 1 grows 1.7 to 1.8 times, far past the model
check's bars of 1.5 dB and 30 % (test_design_halved_predictions).

.. include:: tables/design_halved.rst

8. Comparison with ngspice
==========================

The stage of the design point is simulated in the bench network at every
corner (analysis/stage_sim.py), with the kit's devices, resistors and MIM
capacitors, the replica, both mirrors and an ideal IREF sourced from VDDB
into the IREF pin, the 250 fF load and the 4 fF coupling from OUT to the
gate. gm1 is read from the stage's operating point,
and Cgs and Cgd from a probe at the simulated bias. C_in is the input
admittance read through a 0 V source at the gate. The noise entries of
ngspice are grouped by device: M1's "id" entries against the channel term,
its "1overf" entries against flicker on their own, and each resistor's entries
against its thermal term. The entries must sum to the output noise within
1e-6, or the run fails. R_shift, the replica, the mirrors and the kit
devices' remaining entries are in ngspice only. Read at tt, ss_cold, ss_hot
and ff_hot from the run of ``make figures``, the mirrors add 3.2e-4
(ss_cold) to 7.7e-4 (ff_hot) to F - 1 and R_shift up to 2.4e-4 (ff_hot),
through VBIAS and the bias resistor, and each of the others under 1e-4. The
hand model leaves them out, so its noise figure reads up to 0.005 dB low. gm1, Cgs1 and
Cgd1 agree within 0.1 %, because the hand figures come from the same kit
device at the predicted bias; their comparison holds the bias prediction,
and the gain, C_in and noise terms hold the composition of the stage. The
plan sets no bar for M1's current, the bias current, the margins, the IREF
pin's room and the isolation, which are compared against bars set here (5 %,
5 %, 0.02 V, 0.02 V and 0.1 dB). With VCAS's admittance in the model
(section 6.2) the isolation agrees with ngspice's within 0.005 dB at every
corner; while the model held VCAS at AC ground it read 0.6 dB to 0.9 dB
above. The worst entry of each compared figure over the
eleven corners is listed below (test_check_design_point_at_every_corner;
``make analysis`` writes every row to build/analysis/model_check.txt).

.. include:: tables/design_comparison.rst

The run at the crossing of finding 12 prints the margins of M1 and M2 and the
isolation with 4 fF from OUT to IN, and fails under 0.1 V or 30 dB
(test_stage_crossing_of_finding_12). The same crossing with IREF 5 % high
and 5 % low passes (test_stage_iref_tolerance_at_crossing). With IREF 10 %
high it does not, and that case stays listed in signoff/pending
(test_stage_iref_ten_percent_high_at_crossing).

9. The specification's source
=============================

The specification sets the source of the nf, gain and isolation rows: the
coil stepped up off-chip to a parallel-equivalent source of 100 kOhm whose
inductance resonates out the LNA input at 200 MHz (README, section 6.2).
Sections 5 to 8 size the stage on the tuned coil. This section says what
the source changes: the gate feed and M1's finger count, and why the
isolation row is out of reach with this structure.

9.1 Noise figure
----------------

At 100 kOhm the source's conductance Gs is 10 uS, so every conductance at IN
counts against it at its own temperature. The gate feed of 1 MOhm adds F - 1
of 0.1 at 290 K and 0.137 at 125 C. With M1 of 112 fingers the noise figure
read 1.781 dB at ss_hot on the capacitance extraction with the 1 MOhm feed,
and 1.412 dB with 10 MOhm (``signoff run signoff/lna.toml`` on each). The
feed is 10 MOhm with this source (``r_feed``), which adds a tenth of the
1 MOhm's share. The tuned coil's benches keep the 1 MOhm feed of section 4.3.

M1's channel noise reaches IN through the gate's susceptance, which the
source's inductor cancels, and through the 4 fF from OUT to IN. In the
schematic's noise deck at ss_hot with 112 fingers and the 10 MOhm feed, M1's
drain-current entries gave 0.151 of F - 1 with the 4 fF and 0.055 without
it, and the noise figure read 1.004 dB and 0.570 dB (edited copies of
signoff's ss_hot deck, not committed). A smaller M1 lowers both, and cuts
the gate resistance's cost, about Rg B^2 / Gs, to about a quarter, since B
halves and Rg barely moves (3.80 Ohm against 3.51 Ohm). M1 therefore has 56
fingers at the same
1.9 mA, with the replica, the load and the level shift sized again by the
generator (section 7.2). On the capacitance extraction the noise figure
reads 0.33 dB to 0.60 dB, 0.597 dB at ss_hot (README, section 6.5), against
0.76 dB to 1.41 dB with 112 fingers. The cost is 1.6 dB of isolation, which
misses either way (section 9.2), and on the tuned coil the series-source and
flicker budgets of section 7.4. The fresh review of this change also noted
that a 10 MOhm part with a few tens of fF of body capacitance spread along
it is a line, not a lumped resistor, at 200 MHz, and may then cost as much
as 1 MOhm; the stated part here is lumped, and that case is not run.

9.2 Isolation
-------------

With the source tuned to the loaded LNA, the isolation bench's ratio
v(OUT)/v(IN) for a current into OUT is Av - G/Y12. Av = -Y21/Y22 is the
voltage gain from IN to OUT, Y12 the reverse admittance (the 4 fF and the
LNA's own), and G the conductance at IN without the share that the feedback
brings. The susceptance that the inductor cancels includes the feedback's
Miller share, and the conductance of that share cancels the imaginary part
of Av's phase lag, so that::

    |v(OUT)/v(IN)|^2 = (Re Av)^2 + (G / (w C12))^2

G / (w C12) is about 2 (10 uS of source, 0.1 uS of feed and the LNA's
own, over 6.95 uS for 5.5 fF), so the row reads the real part of the gain
from IN to OUT. The ac bench prints it as stage_re. At tt the schematic
reads Re Av = -9.97 and an isolation of 20.15 dB, which gives
G / (w C12) = 2.0; at ss_hot -9.48 and 19.67 dB, at ff_hot -7.79 and
18.08 dB, all with M1 of 112 fingers (edited copies of signoff's decks, not
committed). On the capacitance extraction with M1 of 56 fingers
(``signoff run signoff/lna.toml``, section 6.5 of the README) stage_re
reads -6.28 (ff_hot) to -8.94 (ss_cold), and the isolation lies 0.25 dB to
0.43 dB above 20 log10 of its size at each of the eleven corners, which
gives G / (w C12) of 2.0 to 2.2.

The row needs Re Av of about 31.5 at every corner. With a resistive load,
Re Av is at most gm1 RL = (gm1/ID) V_RL. The load's drop V_RL is about 1 V at
1.62 V, with M1 and M2 held 0.15 V above Vdsat (section 7.2), and it falls
with the resistors' low corner at ff_hot. gm1/ID is about 10 per volt at
M1's density, and at the weak-inversion limit about 22 per volt at 125 C
(1/(n kT/q) with n = 1.3), so Re Av stays under about 22 and the isolation
under about 27 dB even there. The attempts below, on the schematic of M1 of
112 fingers with the 10 MOhm feed (edited copies of signoff's tt, ss_hot and
ff_hot decks, not committed), bear this out.

========================================================= ========= ========= ========= ====================
Attempt                                                   tt (dB)   ss_hot    ff_hot    NF, tt / ss_hot / ff_hot
========================================================= ========= ========= ========= ====================
As built                                                  20.15     19.67     18.08     0.69 / 1.00 / 0.89
Load of 2 strings at half the current                     19.79     18.58     17.61
M1 of 224 fingers at 1.9 mA, weaker inversion             20.58     20.11     17.60     1.72 / 2.34 / 2.66
M1 of 56 fingers at 1.9 mA                                18.63     16.84     16.87     0.38 / 0.55 / 0.43
M2 of 64 fingers, less capacitance at OUT                 19.59     19.42     17.17     0.91 / 1.33 / 1.23
The 250 fF load taken out                                 20.59     20.38     18.44     0.72 / 1.07 / 0.91
Off-chip choke of 1.8 uH (Q 200) across one 2.4 kOhm load 32.01     31.84     29.87     2.60 / 3.37 / 2.65
========================================================= ========= ========= ========= ====================

Taking out the 250 fF load lifts the isolation by 0.4 dB only, so the output
pole is not the limit; the load's drop is. An off-chip choke carries M1's
current past the load, which then sets the gain alone, and the isolation
reaches 30 dB at two of the three corners. The noise figure then fails:
M1's drain noise returns to IN through the 4 fF in proportion to Av, and its
share of F - 1 grows with Av squared. The fresh review of this change found
the same conflict in 16 choke cases of its own, every one of 29.7 dB or more
at 1.69 dB or more of noise figure, and a best of 21.17 dB in 48 cases with a
resistive load (design review, finding 39). The row stays listed as unmet
in signoff/pending, with its figure on the extraction: 16.39 dB at ff_hot
with M1 of 56 fingers, against 17.99 dB with 112.
