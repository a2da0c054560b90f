=========================================
atilay: design review of the front end
=========================================

1. Scope
========

The plan of the 200 MHz receive front end was reviewed before any design work,
in three passes that each hunted one kind of failure: ordinary operation,
limits and mode changes, and budgets. A second look at the plan and the
specification found that its lossless off-chip parts hid the first input
network's own noise (finding 10), and the input network was chosen again with
stated losses. One fresh reviewer, given only the requirements and the changed
plan, then worked cases through it with small ngspice runs on the kit's models
(findings 12 to 16). The hand analysis then replaced the plan's diode stack
for the cascode gate with a level shift in the replica's own stack, and a
third fresh reviewer, given only the requirements, the plan and that change,
hunted failures of it in three passes with small ngspice runs (findings 17 to
22). The plan then took the bias through the mirror primitive, and one more
fresh reviewer, given the requirements, the plan and the design point, worked
cases through that change with ngspice runs on the kit's models, the stage
netlisted one kit device per finger (findings 24 to 28). Two more fresh
reviewers then took the schematic built on the library's cells and the plan
for the LNA layout. One read the schematic and its benches as a designer
would, with ngspice runs of the decks that signoff writes. The other worked
through the plan's section on the layout and its extraction, with the layout
build, the benches at changed coupling and kick transients on signoff's rc
netlist of M1 and M2 (findings 29 to 38). This table keeps every finding,
with the failing case, its severity, the fix taken and the test or run that
covers it. A finding whose part is not built yet names the row of
signoff/pending that holds it open.

The first review also checked and found sound the coil equivalent and the
L-section values, the tank Q and the 8 fF half-bandwidth, the gate resistance
formula, the noise figure definition with the source written noisy=0, the
sign of the isolation figure, the catch of an open cascode gate, the supply
current, the bias drift with an ideal reference current and the area. The
second review found sound the coil equivalent (2915 Ohm, 56.03 nH, 11.30 pF),
the tank's loss floor, the loaded Q of 39.75, the half-bandwidth of 2.51 MHz
and 284 fF, the 32.0 dB magnification, the 63 ns decay, the network table and
its crossover near 450 Ohm of amplifier noise resistance, the 9 fF coupling
budget, the cost of degeneration per ohm, the gate resistance of a 128-finger
device, the noise figure formula, the absence of negative input conductance
from 1 MHz to 20 GHz at four corners, the high-gain corner and the supply
current. It also noted that a coil connected to the gate at DC passes
gradient-switching pickup to the gate, which the blocking capacitor of
finding 14 removes.

2. Findings
===========

The findings of the first review (1 to 9), of the second look (10), of the
work since (11 and 23), of the second review (12 to 16), of the third
review (17 to 22), of the review of the mirror bias (24 to 28) and of the
review of the schematic and the layout plan (29 to 38) are listed below.
The figures of findings 17 to 22 are from the third reviewer's own runs,
whose devices were single instances of the whole width with diffusion areas,
RL one res_high_po of 5.73 um and M2 of 64 fingers. The figures of
findings 24 to 28 are from the fourth reviewer's runs of the earlier design
point (ratio 8, IREF into VCAS) with trial mirrors; the design point's own
figures with the mirrors built are in the hand analysis, section 6.4. The
figures of findings 29 to 38 are from the fifth and sixth reviewers' runs of
the schematic as it stood at that review and of signoff's rc netlist of M1
and M2.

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
     - test_poly_feed.py: a res_high_po line of 32 kit devices reads
       4.71 uS at IN, and one device 0.93 uS; on the tuned coil it adds
       0.014 to F - 1 against 0.003 for the off-chip resistor, which the
       plan now uses (second review). Noise bench at all eleven corners
       (lna:spec:nf); LVS of the LNA with only M1's gate on IN
       (unbuilt:lna_layout)
   * - 2
     - res_xhigh_po is noiseless and drift-free in ngspice
     - Its body is a voltage-dependent expression: 5 MOhm gave 1.9 nV/rtHz
       against 288 nV/rtHz, and 737 kOhm held within 0.01 % from -40 C to
       125 C
     - high
     - res_xhigh_po stays off every node where noise or drift matters; the
       LNA uses res_high_po
     - test_resistor_noise.py: res_high_po_1p41 at the load's geometry
       reads 100.00 % of 4kTR and res_xhigh_po_1p41 1.42 %, against 10 %
       (listed miss tests:test_resistor_noise_xhigh_po); make netlists stops
       on any res_xhigh_po in the LNA's netlists (test_schematic.py)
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
       M2 of the stage in ngspice at every corner
       (test_check_design_point_at_every_corner)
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
     - check_isolation.test: the outer ring deleted with the inner rings
       kept fails, the inner rings deleted with the outer kept passes, and
       a ring painted in a child cell or over a well does not count; the
       built structure (the input device in deep_nwell inside ptap_ring)
       passes, and fails with its guard ring deleted or cut on one side;
       the guard_ring_deleted fault (unbuilt:guard_ring_deleted)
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
   * - 12
     - The candidate runs out of drain headroom at 1.62 V
     - At ss, res high, 125 C the kit's res_high_po reads 595 Ohm for a
       500 Ohm load; M2 has Vds 0.227 V against Vdsat 0.299 V, isolation
       falls to 23.1 dB, the gain to 4.0 dB under typical and the input
       capacitance moves by 156 fF. The candidate was quoted from three
       corners with an ideal load
     - high
     - The design point is sized at that crossing first, with RL at its
       ss, res high, 125 C value in the drain-side line, and every candidate
       is quoted from all eleven corners with the kit's resistor and the
       4 fF coupling budget
     - Headroom and isolation of the design point at all eleven corners
       (test_design_budget, test_check_design_point_at_every_corner); the
       crossing run of test_stage_crossing_of_finding_12; isolation row over
       corners (lna:spec:isolation)
   * - 13
     - The fitted ring-down cannot see a slow tail
     - A fit between 10 % and 0.01 % of the peak ends about 600 ns after the
       burst; with a 7 us tail of 9e-5 of the peak it reports 1.4e-6 where
       the true ratio is 0.87
     - high
     - The envelope is read directly at 1 us and 2 us, valid only when the
       1 us reading stands 100 times above the floor of a run without the
       burst
     - Planted-tail cases of the kick reading (tests/cases/transient,
       test_planted_tail_reads_above_half, test_floor_within_100_times_gives_no_figure);
       the ringdown row at eleven corners, met on the schematic (0.409 at
       ss_hot) and open until the layout (lna:spec:ringdown)
   * - 14
     - A bypass capacitor in the coil's loop adds its series resistance to
       the source
     - With the bias fed through the coil, a 10 nF bypass of 50 to 100 mOhm
       and 0.7 nH sat in series with the 1.7 Ohm coil and gave 0.47 to
       0.59 dB at tt against 0.34 dB
     - medium
     - The coil's cold end is grounded; a blocking capacitor couples the
       tank to IN and an off-chip 1 MOhm resistor feeds the bias. Every
       off-chip capacitor carries 0.5 nH and an ESR of X/1000 or 50 mOhm
     - test_network.py: the bias through the coil gives 0.3036 dB alone
       against 0.1899 dB for the chosen feed (test_network_feed_choice), its
       loop term equals r/Rcoil (test_network_loop_resistance), and both
       agree with ngspice .noise within 0.05 dB
       (test_network_ngspice_coil_feed, test_network_ngspice_bench);
       test_bench_network.py holds the bench network subcircuit to the hand
       values
   * - 15
     - Halving M1 no longer fails a binding row
     - M1 of 64 fingers gave 45.2 dB and 0.68 dB at tt, 44.6 dB and 0.96 dB
       at ss 125 C, against rows of 18 dB and 1.5 dB
     - medium
     - The own model check (gain about 7 dB off the design point, F - 1
       doubled) is the catch, in two fault entries; the design is not
       weakened
     - The two input_fingers_halved entries (unbuilt:input_fingers_halved);
       the halved predictions in the design point file
       (test_design_halved_predictions)
   * - 16
     - A plain diode replica misses the bias current and its drift
     - A 16:1 diode replica with an ideal reference gave 1.35 mA where
       1.9 mA was meant and drifted by -15.5 % to +13.4 % over corners
     - medium
     - The replica holds its drain at M1's drain voltage
     - Predicted bias current and drift of the design point
       (test_design_budget[bias_drift]); bias drift goal and mismatch row
       (lna:goals:bias_drift, lna:spec:bias_mismatch)
   * - 17
     - The cascode gate rises with IREF while the load's drop grows eight
       times as fast, so M2 is squeezed from both sides at ss_hot
     - At ss_hot isolation was 33.24 dB at the stated IREF, 31.68 dB at
       +5 %, 28.61 dB at +10 % and 21.05 dB at +20 %; M2's Vds - Vdsat fell
       from 0.151 V to 0.023 V at +10 %. The mismatch sample of the highest
       current read 31.92 dB with 0.094 V
     - high
     - The design point is sized so that each margin stays above 0.1 V with
       IREF off by 5 %, an assumed accuracy of the reference's source. At
       +10 % M2's margin still falls to 0.040 V (isolation 31.0 dB)
     - test_design_budget[margin2_iref], test_stage_iref_tolerance_at_crossing
       (5 % high and low pass); test_stage_iref_ten_percent_high_at_crossing
       misses and stays listed (tests:test_stage_iref_ten_percent_high_at_crossing)
   * - 18
     - The IREF pin sits at VCAS and leaves the reference's source little
       compliance
     - VDD - VCAS was 0.317 V at ss_cold and 0.365 V at ss_hot. A simple
       pfet mirror as a stand-in source moved the bias current by 2.6 % to
       5 % between 1.62 V and 1.98 V at ss_cold
     - medium
     - The IREF pin's voltage (VCAS, 1.00 V to 1.19 V over the corners) is
       stated with the design point; the benches keep the ideal IREF of the
       specification
     - Superseded by findings 24 and 25: IREF now enters an nfet mirror,
       whose pin keeps 0.88 V of room at ss_cold; the op bench drives it from
       a compliance-limited stand-in on the schematic (signoff/lna.toml)
   * - 19
     - The predicted drift of the bias current depends on the device form
     - The reviewer's form gave 1.8907 mA (sf_hot) to 1.9306 mA (fs_cold),
       -0.5 % to +1.6 %, against the design point's -0.1 % to +0.6 % with one
       kit device a finger. The kit's corner shift of Vth scales with device
       width, so 16 and 128 fingers do not track exactly
     - low
     - The design point quotes its own form, the form of the rf_nfet
       netlist; the extracted netlist decides
     - Bias drift goal and mismatch row (lna:goals:bias_drift,
       lna:spec:bias_mismatch)
   * - 20
     - The change text's claims of headroom and X were loose
     - With 64 fingers M1's margin was 0.148 V at ff_hot; with 96 fingers M2's
       was 0.146 V at ss_hot and X ran from 0.278 V to 0.377 V
     - low
     - The design point quotes its own margins at every corner, and the
       generator sizes them
     - test_design_budget[margin1], test_design_budget[margin2]
   * - 21
     - Six MIM units on VCAS leave 166 Ohm at 200 MHz and cost isolation
     - Against an ideal AC ground on VCAS, isolation was 0.45 dB to 0.68 dB
       lower
     - low
     - Twelve units on VCAS and on VBIAS each (83 Ohm)
     - Isolation of the comparison with ngspice at every corner
       (test_check_design_point_at_every_corner)
   * - 22
     - Mismatch takes M1 over the 2 mA budget line
     - The largest of 40 samples was 2.043 mA at ss_cold and 2.045 mA at
       ff_cold
     - low
     - None: the budget holds the stated current; sigma/mean was 0.031 to
       0.035 against the 0.05 of the row, from whole-width devices (finding 26
       found 0.046 to 0.050 one kit device per finger)
     - Mismatch row (lna:spec:bias_mismatch)
   * - 23
     - Series sources at the gate cost more than R/Rp, and M1's drain noise
       returns through Cgd1
     - A resistance between the tank and the gate costs
       (Rg/Rp)(1 + (omega C_in Rp)^2) in F - 1 (2.8 times Rg/Rp at 364 fF),
       because the gate capacitance is part of the tank. M1's drain noise
       moves X, Cgd1 carries it into the 2.7 kOhm input node and M1
       amplifies it again, which raised the channel term by 10 % to 12 % for
       128 fingers of M1 and by 25 % for 192, with 64 of M2. At ss_hot the
       series sources came to 0.052 for 128 and 64 fingers against the 0.05
       budget
     - medium
     - The hand model solves the stage's three nodes with the kit's
       admittances. M1 has 112 fingers and M2 192, which brings the series
       sources to 0.049 at ss_hot
     - Each noise term against ngspice within 30 % at every corner
       (test_check_design_point_at_every_corner);
       test_design_budget[gate_series]
   * - 24
     - An nfet mirror cannot feed the replica stack
     - The stack runs from VCAS down to VSS, so its current must be pushed
       into VCAS. With a 1:1 nfet_01v8 mirror at tt, M1 carried 0.7 nA and
       VCAS sat at 0 V. The library had only an nfet form of the mirror
     - high
     - IREF is sourced into the nfet mirror's input, and a pfet_01v8 form of
       the mirror primitive (n-well, n-tap ring on VDDB) pushes the current
       into VCAS at 1:32 (hand analysis, section 6.1)
     - The pfet mirror's three sizes and the design point's two mirror cells
       in the primitives' sign-off (drc, lvs, pex); the ngspice comparison at
       every corner with both mirrors in the stage
       (test_check_design_point_at_every_corner); the idd row of the op bench
       on the schematic at every corner (signoff/lna.toml)
   * - 25
     - A pfet mirror input leaves the IREF pin no compliance at ss_cold
     - pfet_01v8 reads an absolute Vth of 1.11 V to 1.15 V at ss_cold, so
       0.4 V of compliance under 1.62 V leaves under 0.1 V of gate drive.
       With trial pfet inputs at 1:8 the pin sat at -0.11 V to +0.11 V, and
       M1 fell to 1.72 mA to 1.77 mA
     - high
     - The mirror's input is the nfet form (units of 8 um by 8 um at the
       design point); the pfet form only turns the current. The generator's
       closing check holds the pin's room to VDDB at 0.4 V or more at every
       corner, and with IREF 5 % high
     - test_design_budget[iref_room_v], test_design_budget[iref_room_v_iref],
       the iref_room_v case of test_design_budgets_at_least,
       test_design_tolerance_room_just_past; the goal iref_room_v of the op
       bench on the schematic at every corner (signoff/lna.toml, 0.879 V at
       ss_cold)
   * - 26
     - The mismatch row has no room left
     - With the design point's own netlist, one kit device per finger and an
       ideal IREF, sigma/mean of M1's current was 0.046 at tt (120 samples)
       and 0.050 at ss_cold (40 samples) against 0.05. The project's earlier
       0.031 to 0.035 (finding 22) came from single whole-width devices. A
       1:8 pfet mirror added 0.9 % to 2.2 % on its own
     - high
     - The replica ratio and mirrors of large units are sized for
       sigma/mean of at most 0.035. A ratio of 4 (M1r of 28 fingers) read
       0.038 at the cold corners, so the design point takes 2 (M1r of 56
       fingers) and its bias current misses the 0.5 mA budget
       (tests:test_design_budget[bias_current_ma]). The generator runs its
       own Monte Carlo in the form that signoff simulates (120 samples at
       tt, 40 at every other corner, fixed seed) and gives each part's share
     - test_design_budget[bias_sigma], test_design_mismatch_row_just_past,
       test_design_mismatch_samples_regenerate; the bias_mismatch row at 40
       samples, met on the schematic (0.0279 at tt) and open until the
       layout (lna:spec:bias_mismatch)
   * - 27
     - An ideal IREF makes start-up unphysical
     - With a pfet input at ss_cold, the first point of the supply ramp had
       VDDB at 0 V while the ideal source held the pin at -1.21 V and drew
       29.7 uA from the unpowered rail
     - medium
     - The op and start-up benches drive IREF from a stand-in fed from the
       supply as it ramps, whose current falls to zero within about 0.1 V of
       its rail. The generator's own runs keep an ideal IREF, which the
       nfet input's room of 0.4 V or more leaves in its linear range
     - The stand-in in the op and start-up benches on the schematic
       (signoff/lna.toml; settle_us 668 us to 718 us over the corners); the
       start-up bench on the extracted netlist (unbuilt:lna_extracted)
   * - 28
     - The design point leaves out the mirror's current error, and idd_ma
       counts IREF twice with a pfet input
     - The trial mirrors ran M1 1 % to 4 % low at tt and 9 % low at ss_cold
       (1.726 mA), with drift from -6.1 % to +2.1 % against tt; a 1:1 mirror
       doubles the bias branch to 0.475 mA
     - low
     - The hand bias takes the replica current from an ngspice run of both
       mirrors at each corner's VCAS, so the mirror error is in every
       predicted figure. The supply current counts IREF once, and the bias
       current (all but M1) is held to the 0.5 mA budget
     - test_design_budget[bias_current_ma], test_design_budget[bias_drift];
       the bias current and the IREF pin's room of the ngspice comparison at
       every corner (test_check_design_point_at_every_corner)
   * - 29
     - The schematic's passives are not the cells that the primitives draw
     - The schematic wrote RL and R_shift as the generic res_high_po, while
       Magic extracts res_poly as res_high_po_1p41 with two dummies, and
       netgen found the netlists unequal on RL alone. Each decoupling node
       held 12 bare MIM units, which mim_array cannot draw, and the
       signed-off load cell was 6.36 um long against the design point's
       6.46 um
     - high
     - The schematic instantiates the cells that the primitives draw at the
       design point's sizes, through symbols whose netlists are the cells'
       own subcircuits, and each of those cells is signed off as a primitive
       before the LNA uses it (plan, section 7.2)
     - The LNA's cells signed off as primitives, the schematic that
       instantiates them, and LVS of the LNA's layout against it in
       signoff's run of signoff/lna.toml
   * - 30
     - An open cascode gate escapes the gain row on the project's own
       extraction, and signoff's rc netlist is too slow for CI
     - signoff refuses an extracted netlist given to it that does not match
       the schematic, so the faulted copy's gain row ends in an error, not a
       failure. On signoff's rc netlist of M1 and M2 alone (13,782
       resistors, half of them in the body rings) a 2.2 us kick transient
       took 451 s, against 36 s on the schematic and 110 s without the ring
       resistors. Eleven corners with their floor runs come to about 83
       minutes on 2 cores
     - high
     - The first layout issue signs off on capacitance extraction. Resistance
       follows through the project's reduced extraction, which leaves the tap
       rings out and is compared once at tt with signoff's full rc netlist.
       cascode_gate_open has an LVS entry and a gain entry, the latter on the
       project's own extraction of the faulted copy, and every layout fault's
       build redoes the extraction (plan, sections 7.2 and 10)
     - The cascode_gate_open entries: lvs, and the gain of the project's
       extracted check on its own extraction of the faulted copy. The
       comparison of the reduced and full rc netlists and CI's time with
       them come with the resistance extraction, not built yet
       (unbuilt:lna_extracted)
   * - 31
     - The bench's 4 fF between IN and OUT is either lost to the model check
       or counted twice once the layout exists
     - With no coupling capacitor the ac bench read 49.15 dB of isolation at
       tt against a prediction of 36.04 dB. With the 4 fF kept and the
       layout's own coupling added, isolation at ss_hot read 34.39, 31.74,
       29.71 and 28.06 dB for 4, 6, 8 and 10 fF in all, so a layout that met
       a 4 fF budget of its own would fail the row
     - high
     - The benches keep 4 fF as the package and board path between the
       pins. The layout's own coupling between IN and OUT is held to 2 fF or
       less by a check of the project, which folds the pieces of each net of
       an rc netlist (NET__*) into their net, and the model check adds the
       coupling that it reads to the prediction (plan, sections 4 and 7.2)
     - analysis/coupling.py (make coupling, in CI) reads 0 fF between IN
       and OUT of the extracted layout; its tests include an rc-form case
       and two met1 wires against the hand estimate. The benches keep 4 fF,
       and the extracted model check re-solves the hand model with the
       layout's wiring, the coupling among it
   * - 32
     - The isolation check cannot see a guard ring that ptap_ring draws in a
       child cell
     - The check reads the guard ring from the top cell's own paint, and
       ptap_ring puts its ring in a wrapper cell. A probe top cell holding a
       ptap_ring child reported no guard ring on a clean layout
     - medium
     - The top cell lna is the ptap_ring wrapper around a core cell that
       holds every other cell and the wiring, and the guard_ring_deleted
       patch makes the bare core the top cell (plan, section 7.2)
     - The isolation check passes on the built LNA
       (isolation_built_lna), and the guard_ring_deleted entry fails it
   * - 33
     - The decoupling cannot be drawn by mim_array and takes the LNA past its
       area row
     - mim_array drew only square arrays of 2, 4 or 8 units a side inside
       4n + 4 full-size dummies. Three 2 x 2 arrays of 20 um units on each
       node took 44,890 um2, and 52,970 um2 with the other cells before
       wiring, against 50,000 um2. The hand model held VCAS at an ideal AC
       ground and read isolation 0.6 dB to 0.8 dB high and gain 0.07 dB to
       0.09 dB high at six corners
     - medium
     - A decoupling form of mim_array with one top-plate net, one
       bottom-plate net, any number of rows and columns and no dummy units.
       The VCAS capacitance is chosen by a study of isolation and gain
       against it, and the design point models the decoupling's impedance
       (plan, sections 7.1 and 7.2)
     - The decoupling form of mim_array (mim_decap) and its three sizes in
       the primitives' sign-off; the decoupling study (hand analysis,
       section 6.5); the model check's isolation bar of 0.1 dB
       (test_check_every_bar_of_the_plan) and
       test_chosen_size_against_the_hand_model, which holds the ac bench's
       isolation and gain to the design point within 0.1 dB at all eleven
       corners
   * - 34
     - rf_nfet's met2 buses exceed the kit's current density and run M1 low
       against its replica
     - Fed from one end, M1's 0.6 um source bus carries 1.9 mA, 3.2 mA/um
       against 2.8 mA/um for met2 at 90 C, and drops 9.5 mV at its far end.
       At a gm/I of 14.1 per volt M1 then runs about 6.6 % low against its
       replica, whose bus drops 1.6 mV, past the model check's 5 % bar. Only
       an extraction with resistance shows it
     - medium
     - The buses are widened or tapped along their length by via rows, the
       replica's buses carry M1's current per finger, and the project's
       current-density check covers every rail, strap and bus against the
       kit's limits derated to 125 C (plan, sections 4 and 7.2)
     - The current-density check of the cells and of the LNA core's
       wiring; the op bench on the rc-extracted netlist comes with the
       resistance extraction, not built yet (unbuilt:lna_extracted)
   * - 35
     - M1's current depends on there being no DC current into IN
     - M1 runs at 49 mV of overdrive behind the 1 MOhm feed. At ss_hot, 1 nA
       drawn out of IN moved the bias current by -1.1 %, 10 nA out by
       -10.6 % and 10 nA in by +11.3 % (isolation 32.12 dB). A pad's ESD
       leakage at 125 C can reach nanoamperes
     - medium
     - The block holds no ESD device. The datasheet gives the sensitivity in
       %/nA, and the crossing runs include +-5 nA at 125 C, with any missed
       row listed (plan, section 4)
     - The leakage case of the crossing runs, not built yet
       (unbuilt:crossing_runs)
   * - 36
     - The schematic cannot be read as a circuit
     - The schematic held 91 symbols and 66 labels without a wire, placed on
       a grid in netlist order, with one M1 finger in the row of ports
     - medium
     - The schematic is drawn as a circuit with wires: the RL, M2 and M1
       column, the bias beside it, the decoupling, and a note that names the
       critical nets (IN, X, OUT, VCAS, VBIAS) with their budgets (plan,
       section 7.2)
     - The schematic drawn as a circuit (test_schematic_drawn_with_wires),
       with its picture in the hand analysis, section 6.1
       (test_picture_of_the_lna)
   * - 37
     - The hand analysis still describes the earlier bias
     - Its tables and prose gave a replica ratio of 4, R_shift 1.41 um wide,
       nfet mirror units 4 um wide, a pfet mirror length of 4 um and a
       replica current of 0.475 mA, where the design point has 2, 5.73 um by
       4.44 um, 8 um by 8 um, 2 um and 0.95 mA
     - low
     - The tables of the hand analysis that give parts, sizes and bias
       currents are generated from the design point, and the prose near them
       gives no number that the design point contradicts (hand analysis,
       sections 4.5, 6.1 and 7)
     - test_tables_committed_match_design_point holds every table generated
       from the design point alone to a fresh generation from the committed
       file; test_tables_changed_design_point changes one number (the
       replica ratio among them) and its table must differ
   * - 38
     - The project's own goals and two pending rows read figures that vanish
       with the layout
     - The own goals of the LNA's sign-off read the schematic's rows
       (spec.ROW.schematic), which no longer exist once a layout is set. The
       two pending rows of the locked goals blame the tool for what is its
       documented naming of the schematic's rows
     - low
     - The own goals are rewritten to the extracted rows when the layout
       lands, and the two pending rows go (plan, section 7.2)
     - The goals of the LNA's sign-off read the extracted rows, and the two
       pending rows went with the layout
   * - 39
     - The 100 kOhm source leaves isolation out of reach
     - Fresh reviewer: best 21.17 dB in 48 resistive-load cases; chokes reaching 30 dB cost 1.69 dB NF or more
     - high
     - 10 MOhm feed; M1 halved to 56 fingers for noise
     - lna:spec:isolation in signoff/pending
