=========================================
atilay: design review of the front end
=========================================

1. Scope
========

The plan of the 200 MHz receive front end was reviewed before any design work,
in three passes that each hunted one kind of failure: ordinary operation,
limits and mode changes, and budgets. A second review read the plan and the
specification again and filed its cases as an issue. This table keeps every
finding of both, with the failing case, its severity, the fix taken and the
test or run that covers it. A finding whose part is not built yet names the
row of signoff/pending that holds it open.

The first review also checked and found sound the coil equivalent and the
L-section values, the tank Q and the 8 fF half-bandwidth, the gate resistance
formula, the noise figure definition with the source written noisy=0, the
sign of the isolation figure, the catch of an open cascode gate, the supply
current, the bias drift with an ideal reference current and the area.

2. Findings
===========

The findings of the first review (1 to 9), of the second review (10) and of
the work since (11) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A poly gate-bias resistor loads the 100 kOhm input node
     - At 200 MHz a 5 MOhm poly line is an RC line with 1.6 uS (res_xhigh_po)
       to 4.7 uS (res_high_po) of input conductance, almost independent of
       its length, so F - 1 rises by 0.16 to 0.47 and the noise figure
       reached 1.80 dB at tt and 2.04 dB at ff_hot
     - high
     - No resistor on the input node. The gate bias comes from the replica
       through the VBIAS pin and the off-chip shunt inductor
     - Sectioned-line case of the hand analysis (unbuilt:analysis); noise
       bench at all eleven corners (lna:spec:nf); LVS of the LNA with only
       M1's gate on IN (unbuilt:lna_layout)
   * - 2
     - res_xhigh_po is noiseless and drift-free in ngspice
     - Its body is a voltage-dependent expression: 5 MOhm gave 1.9 nV/rtHz
       against 288 nV/rtHz, and 737 kOhm held within 0.01 % from -40 C to
       125 C
     - high
     - res_xhigh_po stays off every node where noise or drift matters; the
       LNA uses res_high_po
     - Resistor noise against 4kTR within 10 % with res_xhigh_po as the
       failing case (unbuilt:res_poly); a test that the LNA netlist has no
       res_xhigh_po on the signal path (unbuilt:lna_schematic)
   * - 3
     - Reverse isolation misses 30 dB through the cascode
     - A current into OUT moves node X by gds2/(gm2 + gmb2), and Cgd1 carries
       it into the input node; with M2 at 0.15 um isolation was 12.7 to
       24 dB
     - high
     - Budget gds2/(gm2 + gmb2) w Cgd1 Rp <= 0.02; M1 of 16 to 20 fingers of
       2 um; M2 at L of 0.3 um or more. Both device sizes are drawn now as
       rf_nfet_w2p00_l0p15_nf16 and rf_nfet_w2p00_l0p30_nf32
     - Reverse path line of the hand analysis (unbuilt:analysis); isolation
       bench over corners (lna:spec:isolation)
   * - 4
     - The cascode gate needs more than the supply at ss_hot
     - Vcas = Id Rdeg + Vdsat1 + 0.1 V + Vgs2(Vsb) reached 1.64 to 1.98 V,
       and with the gate at 1.45 V the gain fell to 16.6 to 28 dB
     - high
     - Gate-side headroom line held at ss_hot, ss_cold, sf_hot and
       ff_res_high; Id Rdeg moved towards 0.15 V
     - Headroom table over corners (unbuilt:analysis); Vds - Vdsat of M1 and
       M2 printed by the schematic runs (unbuilt:lna_schematic)
   * - 5
     - The weighting Gs (1 + Qs^2) overstates series noise sources
     - Rdeg read 0.079 by the formula against 0.017 in ngspice, the load
       0.071 against 0.005
     - medium
     - Split weighting, \|Ys + Yg\|^2/Gs at the gate and about Gs at the
       output
     - Hand model against ngspice by contributor within 30 %
       (unbuilt:analysis)
   * - 6
     - Three terms of Eq. (5) have no counterpart in the kit's model
     - nfet_01v8 has tnoimod = 1, rgatemod = 0 and acnqsmod = 0, so a
       per-term check of induced gate noise, correlation and gate resistance
       fails on a correct circuit
     - medium
     - Only modelled terms are compared; induced gate noise and correlation
       are hand-only margin; gate resistance is compared against an
       rc-extracted run
     - Gate resistance: rg.test on the extracted input device (see 11);
       the other terms in the model check (unbuilt:analysis)
   * - 7
     - Operating-point capacitances leave out overlap
     - Cgd read 0.046 fF from the operating point against 12.4 fF by AC
     - medium
     - Capacitances from AC small-signal runs at the bias
     - Cgs, Cgd and Cin against ngspice within 15 % (unbuilt:analysis)
   * - 8
     - The guard-ring check cannot tell which ring was deleted
     - M1 sits inside three p-tap rings, so deleting the outer one leaves two
       closed rings around it
     - medium
     - The guard ring is the closed p-tap ring on the substrate outside the
       deep n-well; inner rings do not count. rf_nfet now carries its own
       ring and ptap_ring adds the outer one, so the nesting exists
     - Isolation script cases (unbuilt:check_isolation); the
       guard_ring_deleted fault (unbuilt:guard_ring_deleted)
   * - 9
     - The committed tuning element depends on the netlist form
     - A single-device and a sectioned model put 10.6 fF and 1.4 fF on the
       gate, a detuning of 1.15 half-bandwidths (3.7 dB)
     - medium
     - The shunt inductor is computed from the typical extracted netlist
     - Gain at 200 MHz against the peak-gain frequency in the ac bench at tt
       (lna:spec:gain)
   * - 10
     - Lossless off-chip parts hide the network's own noise
     - With a noiseless amplifier, tests/cases/offchip_loss.sp gives 3.50 dB
       for a shunt inductor of Q 200, 5.41 dB for Q 100 and 4.02 dB for Q 200
       with a series capacitor of Q 1000; 1.5 dB needs Q 600 and a lossless
       capacitor. Every bench so far made both parts lossless
     - high
     - Every off-chip part in an LNA bench is a stated real part (capacitors
       of Q = 1000 with 0.5 nH, any inductor of Q = 200, at 200 MHz). The
       network was chosen again with these losses: the coil is tuned by a
       shunt capacitor, so the gate sees 2.91 kOhm and the network alone
       costs 0.18 dB at 27 C
     - offchip.test: offchip_loss keeps the first plan's 4.02 dB as a listed
       miss (tests:offchip_loss); tuned_coil_qc1000 and tuned_coil_qc500 hold
       the chosen network to (Q_coil/Q_C)(T/290 K) within 0.01 dB
   * - 11
     - The extraction lumps each finger's gate at its middle
     - The rc-extracted input device reads 15.6 Ohm of gate resistance at
       200 MHz where the finger line fed at both ends gives 9.73 Ohm. The
       extracted network ties each finger's gate to one node at its centre,
       so each finger counts R/4 in place of R/12
     - low
     - None in the layout. rf_nfet reports both rg_ohm (the line) and
       rg_lumped_ohm (the extracted form). Extracted runs overstate the gate
       resistance noise, which is on the safe side
     - rg.test: rg_simulated misses (tests:rg_simulated) and
       rg_lumped_simulated passes within 5 %
