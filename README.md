# atilay

## 1. Design

atilay is a Magic Tcl library of layout primitives for the SKY130 1.8 V
devices, and the 200 MHz low-noise amplifier of an on-coil receiver for a
4.7 T MRI scanner that is built from them. Each primitive is a Tcl procedure
that draws one Magic cell from named parameters on the kit's layers, labels
its ports on metal, and writes the SPICE subcircuit of what it drew. No kit
cell or kit generator is used. The library loads in Magic as
`package require atilay` with `layout/` on the `auto_path`.

The primitives drawn so far are the RF transistor of the amplifier's input
and cascode devices, the p-tap guard ring and the n-well ring around it, the
deep n-well pocket that isolates it from the substrate, the nfet current
and pfet current mirrors of the bias, the res_high_po resistor of the load, a
common-centroid differential pair, a MIM capacitor array with binary
groups and a MIM decoupling array. A Tcl script checks that the input device sits in its pocket inside
the guard ring. The amplifier follows (section 6): its schematic on the
library's cells, and its layout from the same cells, judged on the
layout's capacitance extraction (section 6.5), where every row but
isolation is met. The hand
analysis, which chose the input network and sized the amplifier, is the Python package
`analysis/`. Its design point, `analysis/design_point.json`, holds the sizes
that the schematic and the layout take, with the figures that the hand
model predicts for them at every corner (doc/hand_analysis.rst).

## 2. Set-up

Two commands build and check everything on a fresh machine with the tools of
section 3:

| Command | Result |
|---|---|
| `make` | builds every layout and netlist from source, writes the hand analysis figures, then runs `signoff run` on each configuration |
| `make test` | builds the layouts and runs the Tcl and Python tests |

Both first run `make setup`, which checks the tools that come with the
machine, installs the Debian packages of section 3 where they are missing,
and puts the packages of `requirements.txt` into `build/venv`. On this
machine with two cores, `make test` took 834 s and `make` (the analysis,
both sign-off runs on the layout's extraction, the coupling and the
extracted model check) 1839 s in a clean-clone CI run of 2697 s in all
(commit f970c44, `taskset -c 0,1 bash .ci/run` with an empty HOME, while
other runs held the machine's other cores). That run failed only on three
fault entries whose command read an extraction that the clean copy had not
made, which the next commit mends. Before the layout, the run took 1919 s
(commit 98463fe). The start-up and kick benches were to keep CI within 30
minutes, and that target is missed; CI's limit is 60 minutes. `signoff/pending` holds no row for it, because its locked
list admits only rows of sign-off checks and of own test cases, and the
time is printed by `.ci/run` itself. The other targets are listed below.

| Target | Result |
|---|---|
| `make layout` | `build/mag`, `build/gds`, `build/netlist` (subcircuits) and `build/report` (computed figures), the LNA among them (section 6.5) |
| `make cells` | the same without the set-up, for the layout faults' builds |
| `make own-extract` | the project's own flat extraction of the LNA, `build/extracted/lna_own.spice`, after `make layout` |
| `make coupling` | the capacitance between IN and OUT of signoff's extraction of the LNA against 2 fF (section 6.5), after `make layout`; `make` and CI run it |
| `make netlists` | the netlists of the LNA schematic and its testbenches in `build/xschem` (section 6.1), after `make layout` |
| `make schematic` | the committed schematic, symbols and testbenches in `xschem/`, from the design point |
| `make analysis` | the hand analysis figures in `build/analysis/report.txt`, the device data of the CI cut in `build/analysis/device_data.csv`, and the design point against ngspice at every corner in `build/analysis/model_check.txt` |
| `make design-point` | the committed design point `analysis/design_point.json` and bench network `benches/bench_network.sp`, with the Monte Carlo of the bias (520 samples); about 45 minutes on 2 cores |
| `make device-data` | the full device sweep in `build/device_data` |
| `make figures` | the committed plots in `doc/figures`, tables in `doc/tables` and the picture of the LNA schematic, `doc/figures/lna_schematic.svg` (xschem in batch mode) |
| `make decoupling` | the study of isolation and gain against the VCAS decoupling and of VBIAS's impedance, `doc/tables/decoupling_study.rst` (section 6.1); about 1 minute on 2 cores |
| `make characterise` | the start-up and kick benches in their full form at every corner, with the kick at two more burst levels and with the first blocking capacitor, in `build/characterise/transient.txt` (section 6.3) |
| `make extracted-check` | the model check of section 6.4 on the benches with the capacitance-extracted LNA in place of the schematic's, at every corner, in `build/bench_check/extracted`, after `make layout netlists`; 132 s on 2 cores; `make` and CI run it |
| `make current-density` | the DC current density of the LNA's cells against the kit's limits at 125 C, in `build/current_density/report.txt` (section 4.13), after `make layout`; `make` and CI run it |
| `make pending` | the open items |
| `make clean` | removes `build/` |

Every target that reads the kit first checks that `$PDK_ROOT` holds sky130A
and stops with a message naming `PDK_ROOT` if it does not. An error in the
layout build script stops `make layout` with its cause printed last.
CI runs neither `make design-point`, `make device-data`, `make figures`,
`make decoupling` nor `make characterise`.
`make test` holds the committed design point to a fresh run of its
generator, and the committed bench network to its generated form. The
generator's Monte Carlo (about 40 minutes) takes the committed table in that
run, and a second test reruns its first three samples at ss_cold from the
seed and compares them. Every
other target and every test writes under `build/` only.

The analysis targets call one entry point, `python -m analysis`, with a
subcommand for each step in pipeline order: `study`, `sweep`, `design`,
`check`, `tables` and `plots` (`python -m analysis --help` lists their
arguments). Each reads the stated inputs, `analysis/inputs.toml` unless
`--inputs` names another file, and the design point once, and checks both
before any simulation. An input error is one line that names the file and
the key, and exits with status 2. A model check that misses exits with
status 1, and a failed simulation with status 3. matplotlib keeps its cache
under `build/matplotlib`.

CI runs `.ci/run`, which runs `make test`, builds, runs `signoff run` on both
configurations, prints `signoff/pending` and fails when a run fails. It also
fails when anything was written outside `build/`. For that check, `make tree`
lists the files outside `build/` that git does not track or that differ from
the commit, and CI compares that list before and after its run. `signoff run`
compares `signoff/` with the locked specification only where the shared
folder of the project (`../shared`, holding `lock/`) sits beside the clone.
In a clone without it, as in CI, the lock check stands as not applicable.

## 3. Tools

The project needs the tools below. All of them come with the machine except
the Debian packages, which `make setup` installs where missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Magic 8.3 | drawing, and extraction inside `signoff` |
| Netgen | LVS inside `signoff` |
| ngspice 45 | benches and test decks |
| KLayout | the kit's DRC deck inside `signoff` |
| tclsh 8.6 with tcltest | the test runner (Debian package tcl) |
| Python 3.11 with venv | the hand analysis and its tests (Debian package python3-venv) |
| numpy, scipy, matplotlib, pytest | from PyPI into `build/venv`, at the versions of `requirements.txt` |
| git | the list of files written outside `build/` (`make tree`) |
| GNU make, rsync | entry points, and the copy of the locked specification |
| sky130A under `$PDK_ROOT` | layers, rules, models (default `/opt/pdk`) |

`signoff` judges what the project built. Its last line is the verdict, and
only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## 4. Primitives

### 4.1 rf_nfet

`atilay::rf_nfet` draws a multi-finger nfet_01v8 with vertical fingers on one
diffusion. The gate poly of every finger is contacted at both ends to a poly
strap, with stacked licon and mcon cuts to a met1 strap. The two straps are
joined by met1 bars at both sides, and the G label is on the left bar. Each
source and drain column is contacted up to met2; sources run to a met2 bus
below the device and drains to a bus above it, so the drain wiring crosses
the gate only where its columns pass the top strap. The cell carries its own
p-tap ring. Its parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `w` | 2.0 um | finger width, 0.42 to 100 um on the 0.005 um grid |
| `l` | 0.15 um | length, 0.15 to 100 um on the grid |
| `nf` | 16 | finger count, 1 to 256 |
| `strap` | 0.5 um | met1 gate strap and bar width, 0.26 to 3.0 um |
| `bus` | 0.6 um | met2 source and drain bus width, 0.26 to 20 um |
| `ring` | 0.3 um | clearance of the own p-tap ring, 0.27 to 20 um |
| `name` | from the size | for example `rf_nfet_w2p00_l0p15_nf16`; section 4.11 |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| D | met2 | drain bus |
| G | met1 | gate bar, joined to both gate straps |
| S | met2 | source bus |
| B | met1 | own p-tap ring |

A parameter out of range stops the procedure with an error that names it,
before anything is drawn. So does a size whose fingers lie past the
latch-up reach of the own ring (section 4.11): with many fingers, the
default strap, bus and ring allow w up to 26.43 um.

The gate resistance is computed from the geometry and written to the netlist
header and `build/report/CELL.rpt`. Each finger is fed at both ends, so its
distributed poly counts R_sheet W / (12 L n). The end paths (poly end cap,
licon, li, mcon and the met1 strap, fed from the left bar) count half, the
two ends being in parallel. The sheet and contact values are those of the
kit's Magic extraction table (poly 48.2 Ohm/sq, licon 152 Ohm a cut, mcon
9.3 Ohm a cut, met1 0.125 Ohm/sq). The report also gives `rg_lumped_ohm`,
the same terms with R/4 for each finger, because Magic's extraction ties each
finger's gate to one node at its middle. Extracted simulations therefore read
the lumped value (section 5).

### 4.2 ptap_ring

`atilay::ptap_ring` places a child cell and draws a closed p-tap ring around
its bounding box at a given clearance: tap 0.41 um wide, contacted to li and
covered in met1. The child's ports are labelled again in the new cell, and
the ring is labelled with the net given (`B` by default). Its parameters are
`cell`, `clearance` (1.0 um, 0.27 to 100 um, and at least 0.28 um beside a
ring wider than 3 um, met1.3b), `width` (0.41 to 20 um), `net` and `name`
(the child's name with `_ptap`, and section 4.11). A ring wider than 5.41 um
carries rows of contacts across its width, at most 5 um apart.

### 4.3 nwell_ring

`atilay::nwell_ring` places a child cell and draws a closed n-well ring around
its bounding box. The ring carries an n-tap contacted to li and covered in
met1, as the p-tap ring is. The n-well encloses the tap by 0.18 um
(diff/tap.10) on both sides, so a tap of at least 0.48 um keeps the well at
its 0.84 um width (nwell.1). The child's ports are labelled again in the new
cell, and the ring is labelled on met1 with the net given. Nothing in the cell
joins the n-well to the child, so the net must not name a port of the child.
The clearance is taken from the child's bounding box to the inner edge of the
n-well, and its floor depends on what the child holds. The parameters are
listed below.

| Parameter | Default | Range |
|---|---|---|
| `cell` | none | a built cell with ports |
| `clearance` | 1.0 um | 0.34 um (diff/tap.9) to 100 um, at least 1.27 um for a child holding n-well (nwell.2a), 4.5 um for one holding deep n-well (nwell.7); the hole must be at least 1.27 um across (nwell.2a) |
| `width` | 0.48 um | n-tap width, 0.48 to 20 um; over 5.41 um it carries rows of contacts across it, at most 5 um apart |
| `net` | `NW` | n-well net, not a port of the child |
| `name` | `CELL_nw` | for example `rf_nfet_w2p00_l0p15_nf16_nw`; section 4.11 |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| the child's | as in the child | the child's ports, in its order |
| NW | met1 | n-tap ring |

### 4.4 deep_nwell

`atilay::deep_nwell` places a child cell inside a deep n-well pocket. A closed
p-tap ring, as in ptap_ring, is drawn around the child and labelled with the
body net. Where the child has a port of that name, the two are one net
through the pocket's p-well and the label is placed once, on the ring. The
deep n-well covers the child and that ring. A closed n-well ring lies over
the pocket's edge, at least 1.03 um inside it (nwell.6) and 0.4 um outside it
(nwell.5a), and carries an n-tap centred in it, contacted, covered in met1
and labelled with the n-well net. The pocket is then at least 3.68 um wide,
over the 3.0 um of dnwell.2. A child that holds deep n-well of its own is
refused. The parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `cell` | none | a built cell with ports |
| `clearance` | 1.0 um | child to the p-tap ring, 0.27 um (diff/tap.3) to 100 um |
| `gap` | 0.5 um | p-tap ring to the n-well, 0.13 um (diff/tap.11) to 100 um; clearance + 0.41 um + gap at least 1.27 um for a child holding n-well (nwell.2a) |
| `inside` | 1.03 um | n-well inside the pocket's edge, 1.03 um (nwell.6) to 100 um |
| `outside` | 0.4 um | n-well past the pocket's edge, 0.4 um (nwell.5a) to 100 um |
| `width` | 0.41 um | n-tap width, from 0.41 um to 100 um and to inside + outside less 0.36 um (diff/tap.10 on both sides); over 5.41 um it carries rows of contacts across it, at most 5 um apart |
| `net` | `NW` | n-well net, neither the body nor a port of the child |
| `body` | `B` | net of the p-tap ring and the pocket's p-well |
| `name` | `CELL_dnw` | for example `rf_nfet_w2p00_l0p15_nf16_dnw`; section 4.11 |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| the child's | as in the child | the child's ports, in its order, less the body |
| B | met1 | p-tap ring inside the pocket |
| NW | met1 | n-tap ring over the pocket's edge |

Magic's extraction leaves the well plane under the deep n-well out of the
substrate (the tech file's `substrate ... -dnwell,isosub`), so the pocket's
p-well becomes a node of its own. The p-taps of both rings, the child's own
and the pocket's, join it to B, and it is the body of every device in the
pocket. Netgen matches it as the port B. Magic extracts no junction of the
p-well, the n-well or the substrate, so NW is matched as a port that no
device touches. A guard ring outside the pocket taps the substrate, which is
another net (VSS in section 4.10). A guard ring drawn on B instead fails LVS,
with the pocket's p-well left as an unmatched net of the layout.

### 4.5 mirror

`atilay::mirror` draws an nfet_01v8 or a pfet_01v8 current mirror of unit
devices in one row on a shared diffusion. Each unit is two fingers around its own drain, so
neighbouring units share only their sources. The input units are spread
evenly and symmetrically among the output units (`BBABB` for 1:4 with one
input unit, `ABBA` for 1:1 with two), so that both devices share a centroid
wherever the counts allow it. Each end of the row carries dummy fingers whose
gates and diffusion are tied to the sources. The gates of the active fingers
are joined by a poly strap above the row, contacted up to a met1 strap that
the input drains reach directly, which makes the input diode-connected.
Sources run in met2 to a bus below the row, and output drains to a bus above
it. The nfet form carries its own p-tap ring. The pfet form stands in an
n-well with its own closed n-tap ring, which is its body, and the well
reaches 0.18 um past the p-diffusion and the tap (diff/tap.8). Its gate
contacts keep 0.235 um from the diffusion (licon.9 with psdm.5a). Its
parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `device` | n | n for nfet_01v8, p for pfet_01v8 |
| `w` | 2.0 um | finger width, as rf_nfet |
| `l` | 1.0 um | length, as rf_nfet |
| `ratio` | 4 | output units per input unit, 1 to 32 |
| `units` | 1 | input units, 1 to 8 |
| `dummies` | 1 | dummy fingers at each end, 1 to 4 |
| `strap`, `bus`, `ring` | 0.5, 0.6, 0.3 um | as rf_nfet |
| `name` | from the size | for example `mirror_n_w2p00_l1p00_r4`; section 4.11 |

The row may hold at most 256 fingers, and every finger must lie within the
latch-up reach of the own ring (LU.2 for the nfet form, LU.3 for the pfet
form, section 4.11). Where the source bus is wider than 3 um, the met2 of
neighbouring source columns, as at the dummies, is joined near the bus, so
that no notch stays under met2.3a. The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| IN | met1 | gate strap, joined to the input drains |
| OUT | met2 | output drain bus |
| S | met2 | source bus, also the dummies' gates and diffusion |
| B | met1 | own p-tap ring (nfet) or n-tap ring (pfet), the body |

The netlist holds one kit device per finger, so that a mismatch run draws
every finger apart, and the dummies as devices with every terminal on S.

Three sizes of 4/1 um units of each device are built and signed off in
`signoff/primitives.toml`, and with them the amplifier's two bias mirrors at
the sizes of `analysis/inputs.toml`: `mirror_n_w8p00_l8p00_r4` (IREF in, 1:4)
and `mirror_p_w24p00_l2p00_r32` (1:32 into the cascode gate node, section 6). The `mirror` bench takes 20 uA per input unit,
into an nfet mirror from a stand-in reference source on the supply and out
of a pfet mirror into a stand-in sink to ground. Each stand-in's current
falls to zero within 0.1 V of its rail. The bench holds each output at its
input's voltage. It
prints error_pct, the ratio error in percent as a positive number, for every
size, and ratio_large, the ratio of the 1:8 mirror. Their figures are listed
below, from the full run `signoff run signoff/primitives.toml` of section 5
on the extracted netlists. On the schematic netlists the ratio error is under
1e-10 %, so the figures below come from the extracted wiring.

| Cell | Units along the row | Area (um2) | error_pct, worst of 11 corners | Corner |
|---|---|---|---|---|
| mirror_n_w2p00_l1p00_r1 | BA | 60.06 | 0.059 | ff_cold |
| mirror_n_w2p00_l1p00_r4 | BBABB | 107.90 | 0.121 | ff_cold |
| mirror_n_w2p00_l1p00_r8 | BBBBABBBB | 171.70 | 0.009 | ff_cold |
| mirror_p_w2p00_l1p00_r1 | BA | 62.30 | 0.111 | ff_cold |
| mirror_p_w2p00_l1p00_r4 | BBABB | 111.38 | 0.200 | ff_cold |
| mirror_p_w2p00_l1p00_r8 | BBBBABBBB | 176.81 | 0.065 | ff_cold |

The ratio of the 1:8 mirror over 20 mismatch samples at tt reads a sigma over
mean of 0.0141 on the extracted netlist (the stretch row mirror_sigma). With
the stand-in's supply at 0.85 V at ss_cold, which leaves it no room, the
ratio error reads 37.8 % for the nfet mirrors and 99.99 % for the pfet ones
(`signoff sim signoff/primitives.toml mirror --corner ss_cold --samples 0
--at vdd=0.85`), so the bench sees an input that starves its stand-in.

### 4.6 res_poly

`atilay::res_poly` draws a res_high_po as a row of straight unit segments.
Each segment is an xhrpoly body of its own between two xpc heads 2.16 um
long, and each head is covered by li, a full array of mcon and met1. Met1
jumpers join the segments head to head in series, alternately at the top and
at the bottom, so that a string runs as a serpentine without bent poly. The
strings stand side by side in parallel. Every string enters at the bottom of
its first segment from a met1 bus below the row (R0). A string of an odd
segment count ends at the top, on a met1 bus above the row. A string of an
even count ends at the bottom, where its leads carry via1 up to a met2 band
(R1), and the R0 leads pass beneath that band. A dummy segment of the same
size closes each end of the row, with both heads tied to the ring. The cell
carries its own p-tap ring at 0.48 um from the resistor (poly.9), which is
also the body of every segment. Its parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `w` | 1.41 um | one of the kit widths 0.35, 0.69, 1.41, 2.85 and 5.73 um |
| `l` | 6.36 um | the kit model's l, drawn body + 0.16 um, 0.51 to 500 um on the 0.005 um grid |
| `segments` | 1 | segments in series in each string, 1 to 64 |
| `strings` | 1 | strings in parallel, 1 to 16 |
| `bus` | 2.0 um | height of the met1 buses and of the met2 band, 2.0 to 3.0 um (the wide-metal width) on the 0.005 um grid; another value is added to the name, as in `_bus3p00` |
| `name` | from the size | for example `res_poly_w1p41_l6p36_s1_p4` |

The kit's model starts at l = 0.50 um, but Magic's full rules hold the drawn
body to 0.35 um (P+ poly.1a), so l starts at 0.51 um. The ports are listed
below.

| Port | Layer | Description |
|---|---|---|
| R0 | met1 | bus below the row, joined to the first segment of every string |
| R1 | met1 or met2 | bus above the row (odd count) or band below the heads (even count), joined to the last segment of every string |
| B | met1 | own p-tap ring, the body of every segment and both ends of each dummy |

A parameter out of range stops the procedure with an error that names it,
before anything is drawn. The netlist holds one kit device per segment,
`XR<n> a b B sky130_fd_pr__res_high_po_1p41 l=...`, under the width-named
subcircuit that Magic extracts and with the model's l, and the two dummies
from B to B.

The value is computed at tt and 27 C and written to the netlist header and
`build/report/CELL.rpt` with its terms. Each segment counts the kit's head,
345.8312 Ohm um over weff + 0.1558 um, and its body, 325 Ohm/sq times
(l + 0.247 um) over weff, taken from the body's tnom of 30 C to 27 C with
tc1 = 5.14e-4/K and tc2 = 1.22e-6/K^2. Here weff is w - 0.001 um, less a
further 0.0672 (0.69 um - w) under 0.69 um. Each head adds its cuts as
Magic's extraction counts them. Magic reads every mcon over xpc as one
stacked contact and gives both of its steps, xpc to li and li to met1, the
mcon value of 9.3 Ohm a cut, so a head of N cuts adds 2 x 9.3 Ohm / N. The
xpc value of 152 Ohm a cut applies only to bare xpc, which carries almost
none of the current. A string adds its met1 jumpers from cut centre to cut
centre and its leads from the cut centres of its end heads to the buses, and
on a met2 band 4.5 Ohm per via1 cut. The sum of one string is divided by the
number of strings. Each bus then adds its own share, fed at its centre, with
every string drawing an equal current spread over its own width.

The mcon rows of every head start at the body edge. Where a strip of bare
xpc lies between the cuts and the body, Magic's extraction puts the device
terminal on the body edge and adds the li from there to the middle of the
head, 12.8 Ohm/sq over half the head at one end of a segment (9.8 Ohm on a
1.41 um segment), which no layer of the real head carries.

Five sizes are built and signed off in `signoff/primitives.toml`: a load of
the default length, a degeneration of about 20 Ohm, a serpentine of four
segments, and the LNA's load RL (with 3 um buses for its current, section
4.13) and level shift R_shift at the design point's sizes.
Their figures are listed below. The computed values are from `make layout`.
Area and the simulated values are from the full run
`signoff run signoff/primitives.toml` of section 5 (signoff 1.6c), whose
`res` bench holds each cell at vdd on its extracted netlist at tt. Its post
script `benches/res_error.tcl` prints error_pct, the absolute difference of
the simulated from the computed value in percent of the computed one, which
the locked row res_error holds to 2 %. The rows of RL and R_shift are from
`signoff sim signoff/primitives.toml res --corner tt`, the same bench, run
when the design point took M1 of 56 fingers.

| Cell | Segments | Area (um2) | Computed (Ohm) | Simulated (Ohm) | error_pct |
|---|---|---|---|---|---|
| res_poly_w1p41_l6p36_s1_p4 | 4 strings of 1, 1.41 um, l 6.36 um | 198.68 | 436.152 | 436.190 | 0.0088 |
| res_poly_w5p73_l0p51_s1_p5 | 5 strings of 1, 5.73 um, l 0.51 um | 475.89 | 20.567 | 20.548 | 0.0908 |
| res_poly_w1p41_l4p35_s4_p1 | 1 string of 4, 1.41 um, l 4.35 um | 177.16 | 5126.145 | 5126.184 | 0.0008 |
| res_poly_w1p41_l6p30_s1_p4_bus3p00 (RL) | 4 strings of 1, 1.41 um, l 6.30 um, 3 um buses | 221.75 | 432.689 | 432.709 | 0.0047 |
| res_poly_w5p73_l3p90_s1_p1 (R_shift) | 1 string of 1, 5.73 um, l 3.90 um | 281.87 | 294.139 | 294.154 | 0.0052 |

### 4.7 diff_pair

`atilay::diff_pair` draws a common-centroid nfet_01v8 differential pair.
Each of the two devices is made of unit devices of two fingers around their
own drain, as in the mirror, so neighbouring units share only the source.
Every row repeats ABBA (A for device 1, B for device 2), and the next row
swaps the two (BAAB), so both devices share one centroid along and across
the rows. Odd rows are drawn upside down, so that the rows face each other in
pairs across their gate buses. Each row carries dummy fingers at both ends,
with gates and diffusion on S.

The gates of each unit are joined by a poly strap above the diffusion and
contacted up to met1 stubs, which reach two met2 gate buses. The source and
drain columns go down in met1 to three met2 buses for S, D1 and D2. In a row
that starts with device 2 the buses of the two devices change places, so
both devices see the same wiring over the rows. Every bus ends on a met3
trunk. The trunks of device 1 (G1, D1) stand to the left and those of device
2 (D2, G2) in mirror image to the right, and the S trunk runs down the
middle. The cell turned by half a turn, with the devices exchanged, is the
same layout. It carries its own p-tap ring. Its parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `w` | 2.0 um | finger width, as rf_nfet |
| `l` | 0.5 um | length, as rf_nfet |
| `units` | 4 | units of each device, 1 to 64 |
| `rows` | 2 | rows, even, 2 to 16 |
| `dummies` | 1 | dummy fingers at each end of every row, 1 to 4 |
| `strap`, `ring` | 0.5, 0.3 um | as rf_nfet |
| `bus` | 0.6 um | 0.32 um, to hold a via1, to 20 um |
| `name` | from the size | for example `diff_pair_w2p00_l0p50_u8`, with `_r4` where rows is not 2; section 4.11 |

Buses over 3 um keep 0.28 um between their tracks (met2.3b), and trunks over
3 um keep 0.4 um from each other and from the S trunk (met3.3d). Every row
must lie within the latch-up reach of the own ring (section 4.11).

A size that cannot be common-centroid stops with an error that names units
and rows: rows must be even, units a multiple of rows, and the units of each
device in a row an even count. The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| D1, D2 | met3 | drains of device 1 and 2 |
| G1, G2 | met3 | gates of device 1 and 2 |
| S | met3 | common source, also the dummies' gates and diffusion |
| B | met1 | own p-tap ring |

The netlist holds one kit device per finger and the dummies as devices with
every terminal on S. Three sizes of 2/0.5 um fingers are built and signed off
in `signoff/primitives.toml`. The `pair` bench feeds each pair with 10 uA per
unit pair from an ideal tail source, holds both drains at vdd and gate 2 at
mid-supply, and sweeps gate 1 about gate 2 in 0.1 mV steps. The offset is the
gate difference at which both drain currents are equal. The bench prints it
as offset_mv for every size and as offset_large_mv for the largest. The
figures are listed below. Area and the sigma of the largest pair are from the
full run `signoff run signoff/primitives.toml` of section 5 (the stretch row
pair_offset, 20 mismatch samples at tt on the extracted netlists). The sigma
of the two smaller pairs is from `signoff sim` of the same bench at tt with
its 20 samples. Twenty samples leave each sigma with about 16 % of sampling
error.

| Cell | Rows | Area (um2) | Offset sigma (mV) |
|---|---|---|---|
| diff_pair_w2p00_l0p50_u4 | ABBA / BAAB | 200.13 | 2.21 |
| diff_pair_w2p00_l0p50_u8 | ABBAABBA / BAABBAAB | 293.61 | 1.28 |
| diff_pair_w2p00_l0p50_u16_r4 | four rows of 8, cross-coupled | 556.25 | 1.19 |

Without mismatch the extracted pairs read under 1e-7 mV of offset at tt, so
the wiring adds no systematic offset. The sigma of the largest pair, 1.19 mV
over 32 um2 of gate a device, corresponds to a threshold matching coefficient
of about 4.8 mV um.

### 4.8 mim_array

`atilay::mim_array` draws an n x n array of cap_mim_m3_1 units inside a ring
of dummy units of the same size and pitch, so every active unit sees the same
neighbourhood. Each unit is a capm rectangle on its own met3 bottom plate.
Its top plate is contacted to met4, and the met4 of all active units is
joined into TOP, the common node of a capacitor DAC. The bottom plates are
wired out in binary-weighted groups C0, C1, C2 and so on, of 1, 1, 2, 4 and
more units, which together fill the array. Units pair up through the centre
of the array. C0 and C1 take the pair nearest the centre, and every larger
group takes whole pairs, so its centroid is the centre of the array. Each
further pair, taken outwards, goes to the group that lags its share most, so
every group spreads over the radii. Met3 must stay 1.34 um from every capm
that it does not surround (capm.11), so the bottom plates are routed below
met3. Each plate reaches a via2 beside its capm, a met2 stub runs to a met1
track of its group under the row, and the tracks of each group join a met2
trunk at the left side. The dummies have both plates on DUM. The parameters
are listed below.

| Parameter | Default | Range |
|---|---|---|
| `n` | 2 | active units a side, 2, 4 or 8 |
| `w`, `l` | 4.0 um | capm size, 1.0 um (capm.1) to 30 um, the largest size of the kit's own generator |
| `name` | from the size | for example `mim_array_w4p00_l4p00_n4` |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plates of every active unit |
| C0 to Ck | met2 | bottom plates of each group, k = 2, 4 or 6 for n = 2, 4 or 8 |
| DUM | met4 | both plates of every dummy unit |

The procedure computes the unit capacitance at tt from the kit's
cap_mim_m3_1 subcircuit, C = camimc wc lc + 2 cpmimc (wc + lc) with
wc = w + m3_dw + tol_m3 and lc likewise. With camimc 2.00 fF/um2,
cpmimc 0.19 fF/um and m3_dw -0.025 um, a 4 um square unit is
2.00 x 3.975^2 + 0.19 x 4 x 3.975 = 34.622 fF. The value is written in the
netlist header and in build/report/CELL.rpt as unit_ff, with the group unit
counts (group_units) and the placement. The netlist holds one kit device per
unit, top plate first. Magic's extraction of these cells has no substrate
port. They are signed off with parasitics "c", because Magic's resistance
extraction fails on cells without MOS devices.

`benches/mim_unit.tcl` holds the reported unit to the extracted array at one
point. It reads the 2 x 2 array's netlist from `signoff extract`, simulates
it at tt with TOP driven and C0 metered, and fails when C0 lies more than
15 % from its reported value, or when the netlist is missing or garbled. Run
by `make test`, it reads 36.430 fF against 34.622 fF (5.2 %); the difference
is the extracted wiring (1.807 fF from C0 to TOP). On a hand-written netlist
of two bare units, the same measurement reads 34.622 fF, the hand value. The
sign-off command simulates on the kit's combined model set, which reads C0
of the same netlist as 36.25 fF in the `mimarray` bench below, so that model
set puts the bare unit at 34.445 fF, 0.5 % under the value of the ngspice
library that the procedure follows.

The `mimarray` bench holds TOP at mid-supply and drives it with 1 V at 1 MHz
while every group sits at ground through its own meter, so each meter reads
the capacitance from TOP to its group alone. Its post script
`benches/mim_ratio.tcl` divides each group by its unit count and prints
ratio_error_pct, the largest over the smallest value per unit less one, in
percent, for every size. The figures are listed below, from the full run of
section 5 on the extracted netlists. The worst corners are the four with the
kit's low capacitance, where the fixed wiring weighs most against the units.

| Cell | Area (um2) | C0 at tt (fF) | ratio_error_pct, worst of 11 corners | Groups of most and least per unit |
|---|---|---|---|---|
| mim_array_w4p00_l4p00_n2 | 505.87 | 36.25 | 0.336 at ff_cold | C0, C1 |
| mim_array_w4p00_l4p00_n4 | 1192.4 | 36.29 | 0.316 at ff_cold | C0, C3 |
| mim_array_w4p00_l4p00_n8 | 3344.8 | 36.67 | 1.516 at ff_cold | C0, C5 |

The ratio error of the 8 x 8 array comes from a fixed wiring capacitance
from TOP to every group. In the extraction, C0 carries 2.22 fF to TOP beside
its unit, C1 2.03 fF, and C5 and C6 1.75 fF a unit, so the small groups
carry most per unit. Each group has a met1 track under every row of the
array, which crosses the met4 of TOP in the gaps between units. This track
length is the same for every group and is the likely cause, but it has not
been tested by a layout with shorter tracks.

### 4.9 Isolation check

`layout/check_isolation.tcl` checks the isolation of the input device in a
saved layout. It reads the top cell's .mag file and the file of every child
from the same folder, places each shape through the transforms of its uses,
and runs in plain tclsh:

```
tclsh layout/check_isolation.tcl LAYOUT.mag DEVICE_CELL
```

A layout passes when every use of the device cell lies inside the deep
n-well, the pocket carries a closed n-well ring with the device in its hole,
and the top cell holds a guard ring. The guard ring is a closed loop of p-tap
(psubdiff and psubdiffcont) painted in the top cell itself, with the pocket
and its n-well ring in its hole. P-tap that touches dnwell or nwell does not
count, nor does p-tap in a child cell, so the device's own ring and the
pocket's inner ring never stand in for a deleted guard ring. Shapes that meet
only at a corner leave a ring open. The script prints one line for each
fault, then `isolation: PASS` or `isolation: FAIL`, and exits 0 only on a
pass. The faults are listed below.

| Fault | Condition |
|---|---|
| Device not used | no use of DEVICE_CELL under the top cell |
| Pocket short of the device | a gate, diffusion or diffusion contact shape of a use (nmos, ndiff, ndiffc, pmos, pdiff, pdiffc) is not wholly covered by dnwell |
| No closed n-well ring | the nwell shapes over the pocket do not close around the device |
| No guard ring | the top cell's p-tap off the wells does not close around the pocket and its n-well ring |
| Unreadable layout | a missing file, a line that cannot be parsed, a rect of no area, a tech other than sky130A, a magscale line other than 1 2 (a file without one, which Magic writes for a cell drawn on the 0.01 um grid alone, is read at twice its numbers), an array, a triangle, a use with a library path, or a cell used inside itself |

A p-type device whose own n-well overlaps the pocket reads as covered by the
n-well ring, so it fails. Besides the hand-written layouts of
`tests/cases/isolation`, `make test` runs the check on the built test
structure of section 4.10 (the input device in its pocket inside a ptap_ring on
VSS), which passes, and on copies of it with the guard ring deleted or its
right side cut, which fail.

### 4.10 Built cells

Three sizes of rf_nfet are built, each inside a ptap_ring at 1 um clearance,
inside an nwell_ring at 1 um clearance, and inside a deep_nwell pocket with
the default spacings. The isolation test structure places the input device's
pocket inside a ptap_ring on VSS. These ten cells, the eight mirrors of
section 4.5, the three resistors of section 4.6 and the three pairs of section
4.7 are signed off in `signoff/primitives.toml` with parasitics "rc", and the
three capacitor arrays of section 4.8 and the three decoupling arrays of
section 4.12 with parasitics "c". So are the sixteen
sizes of section 4.11, four long or many-fingered mirrors among them with
parasitics "c", and the LNA's cells at the design point's sizes (section
6.1): M1 in its pocket, M2, the replica pair, the pfet mirror, RL and
R_shift with parasitics "rc", and its two decoupling arrays with "c". The
LNA's nfet mirror is the nfet mirror of section 4.5 of the same size. The first device is the
amplifier's input device and the second its cascode. Their figures are listed
below. Area is from the full run `signoff run signoff/primitives.toml`;
rg by simulation and ft are from the full run's `rfnfet` bench at tt, on the
extracted ptap_ring cells, with each device held at 44 uA/um and
Vds = vdd/2; the computed values are from `make layout`. The rg and ft
columns belong to the device and are given once, on its ptap_ring cell.

| Cell | Fingers | Area (um2) | rg computed (Ohm) | rg lumped (Ohm) | rg simulated (Ohm) | ft (GHz) |
|---|---|---|---|---|---|---|
| rf_nfet_w2p00_l0p15_nf16_ptap | 16 x 2 um, L 0.15 um | 117.92 | 9.73 | 16.42 | 15.64 | 33.4 |
| rf_nfet_w2p00_l0p30_nf32_ptap | 32 x 2 um, L 0.30 um | 223.63 | 3.77 | 5.45 | 6.47 | 14.7 |
| rf_nfet_w2p00_l0p15_nf64_ptap | 64 x 2 um, L 0.15 um | 304.71 | 3.63 | 5.31 | 5.65 | 34.8 |
| rf_nfet_w2p00_l0p15_nf16_nw | 16 x 2 um, L 0.15 um | 131.76 | | | | |
| rf_nfet_w2p00_l0p30_nf32_nw | 32 x 2 um, L 0.30 um | 244.59 | | | | |
| rf_nfet_w2p00_l0p15_nf64_nw | 64 x 2 um, L 0.15 um | 331.14 | | | | |
| rf_nfet_w2p00_l0p15_nf16_dnw | 16 x 2 um, L 0.15 um | 210.66 | | | | |
| rf_nfet_w2p00_l0p30_nf32_dnw | 32 x 2 um, L 0.30 um | 358.53 | | | | |
| rf_nfet_w2p00_l0p15_nf64_dnw | 64 x 2 um, L 0.15 um | 471.96 | | | | |
| rf_nfet_w2p00_l0p15_nf16_dnw_ptap | 16 x 2 um, L 0.15 um | 310.04 | | | | |

### 4.11 Parameter checks, limits and cell names

Every number is read in decimal: digits with an optional point and sign.
Tcl alone would also read 0x10, 2e0, NaN and Inf, and its `expr` reads 010
as octal; each of these stops the procedure with an error that names the
parameter, and a count with leading zeros is read in decimal (010 is 10).
Every check runs before any cell is made.

Latch-up. Magic's rules grow each tap contact by 0.84 um seventeen times and
by 0.635 um once, 14.915 um in all, and flag n-diffusion outside that reach of
a p-tap contact (LU.2) and p-diffusion outside that of an n-tap contact
(LU.3). rf_nfet, mirror and diff_pair compute, before drawing, how far the
farthest point of their diffusion lies from the contacts of their own ring,
and refuse a size past 14.915 um with an error that names every parameter
that sets the distance. For the default rf_nfet the distance is w / 2 plus
the strap's offset of 0.18 um, strap, bus and ring, plus 0.12 um from the
ring's inner edge to its contacts: 2.70 um, and a test holds the computed
distance to that figure.

Wide metal. Metal wider than 3 um needs 0.28 um from met1 and met2 (met1.3b,
met2.3b) and 0.4 um on met3 (met3.3d). The gate strap is kept to 3 um, which
no gate needs more of; buses and tap rings may be wider, and the procedures
keep the wide spacings where they are (sections 4.2, 4.5 and 4.7). A tap ring
wider than 5.41 um carries rows of contacts across its width, at most 5 um
apart, so that the n-well round an n-tap ring holds contacts throughout
(nwell.4).

Grid. Every coordinate stays on the 0.005 um grid for every accepted value:
the parts that are centred on a size of an odd number of grid steps (the
rf_nfet gate label, the dummy gate contacts, the pair's source straps and S
trunk, and the mcon rows that the met1 columns follow) are snapped.

Names. A size in a name has two decimals where they give it exactly and
three otherwise (l 0.23 gives `l0p23`, l 0.235 gives `l0p235`). Every
parameter away from its default that the name does not already hold is
appended with its key: strap, bus, ring and dummies in the transistor cells
(`rf_nfet_w2p00_l0p15_nf16_bus0p605`), the spacings and widths in the wrappers
(`rf_nfet_w2p00_l0p15_nf16_ptap_clearance0p28_width3p50`).

A random draw of sizes that the procedures accepted (seed 41224, two
parameter sets a primitive, skewed toward the ends of each range) found eight
that failed DRC and four values that stopped drawing off the grid.
`tests/tcl/draws.test` holds each; the sizes that are drawn now are built by
`layout/build.tcl` and signed off in `signoff/primitives.toml` for drc, lvs
and pex, with sizes at the mended limits. The outcome of each is listed
below.

| Draw | Before | Now |
|---|---|---|
| rf_nfet w 56.56 l 0.235 nf 116 strap 18.42 bus 0.34 ring 0.285 | DRC: wide met1 spacing, LU.2 | refused by strap; with strap 3.0, refused by LU.2 (32.2 um) |
| mirror n w 88.87 l 0.21 ratio 24 dummies 4 strap 16.555 bus 0.29 ring 0.275 | DRC: wide met1 spacing, m1.5 | refused by strap; with strap 3.0 drawn and signed off |
| mirror n w 83.16 l 0.18 ratio 26 units 2 dummies 4 strap 8.82 bus 3.115 ring 0.315 | DRC: wide met1 and met2 spacing, LU.2 | refused by strap; w 10 with strap 3.0 drawn and signed off |
| mirror p w 0.595 l 0.68 ratio 25 dummies 4 strap 0.265 bus 3.815 ring 18.08 | LU.3 | refused by LU.3 (22.8 um); with ring 1.0 drawn and signed off |
| mirror p w 0.545 l 55.28 units 7 strap 14.39 bus 19.665 ring 15.47 | LU.3 | refused by strap; with the default strap, bus and ring drawn and signed off |
| diff_pair w 6.39 l 74.17 dummies 4 strap 0.305 bus 7.62 ring 13.285 | DRC: wide met2 and met3 spacing, LU.2 | refused by LU.2 (43.7 um) |
| nwell_ring clearance 0.59 width 0.485 round the first rf_nfet | DRC through its child | refused through its child |
| deep_nwell clearance 0.29 gap 61.385 inside 82.095 outside 90.54 width 66.11 | nwell.4: one row of contacts on a 66 um n-tap | drawn with rows across the tap, signed off |
| rf_nfet w 0.535, w 2.005 | stopped off the grid | drawn, signed off |
| mirror l 0.205, l 55.275 | stopped off the grid | drawn, signed off |
| diff_pair l 1.005, w 6.385, bus 0.605 | stopped off the grid | drawn, signed off |
| diff_pair bus 7.615 | stopped off the grid | refused by LU.2 (20.4 um) |
| rf_nfet nf 0x10 | read as 16 | refused by name |
| rf_nfet w NaN | a Tcl error without the parameter | refused by name |
| rf_nfet l 0.235 and l 0.23 | one name for both | two names |
| deep_nwell width over 100 um | refused, the range not given here | the range is given (section 4.4) |

The kit's nfet_01v8 and pfet_01v8 models hold bins from 20 um to 100 um of
length for every width range at each process corner, and a pfet of
0.545/55.28 um simulates at tt, ss, ff, sf and fs in ngspice, so the lengths
stay limited at 100 um. The long pfet mirror above is signed off for drc,
lvs and pex; no bench simulates it.

### 4.12 mim_decap

`atilay::mim_decap` draws a decoupling capacitor of rows x cols equal
cap_mim_m3_1 units between two nets. It has no dummy units and no groups,
because matching does not matter in decoupling and dummies would cost area.
Every unit sits on one met3 plate, which is BOT. The capms are therefore
placed at their own spacing of 0.84 um (capm.2a), and the met3 between them
is part of the plate that surrounds them (capm.3, capm.11). Each capm is
contacted to met4 over its whole area, 0.08 um inside its edge, and one met4
plate over the array is TOP. The met3 plate reaches 1 um below the array and
the met4 plate 1 um above it, and each port is labelled on its strip. The
parameters are listed below.

| Parameter | Default | Range |
|---|---|---|
| `rows`, `cols` | 1 | units up and across, 1 to 16 |
| `w`, `l` | 20.0 um | capm size, 1.0 um (capm.1) to 30 um, as for mim_array |
| `name` | from the size | for example `mim_decap_w20p00_l20p00_r3_c4` |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plates of every unit, strip along the top edge |
| BOT | met3 | bottom plate of every unit, strip along the bottom edge |

The netlist holds one kit device per unit, top plate first, and Magic's
extraction gives the ports in the same order. The report gives rows, cols,
w_um, l_um, units, unit_ff (computed as for mim_array), c_pf (every unit at
tt) and area_um2 (the bounding box). The bottom plate shields the top plate
from the substrate. In the extraction of the 1 x 2 array, BOT has 15.9 fF to
the substrate and TOP 4.7 fF, so BOT is the side to tie to ground. The built
sizes are listed below, with the areas of the sign-off run and the
capacitance of the report.

| Cell | Use | Area (um2) | c_pf at tt |
|---|---|---|---|
| mim_decap_w20p00_l20p00_r3_c4 | LNA cascode gate | 5295.9 | 9.7582 |
| mim_decap_w20p00_l20p00_r1_c2 | LNA VBIAS | 916.15 | 1.6264 |
| mim_decap_w10p00_l10p00_r2_c2 | small decoupling | 488.29 | 0.8263 |

`make test` simulates the netlist of the 3 x 4 array at tt and reads
9.7582 pF, equal to the kit's terms by hand. The extracted array reads
10.19 pF (4.5 % over), because the met4 plate over the met3 between units
and the fringe of both plates add to the units.

### 4.13 Current density

Every rail, strap and bus of a cell must carry its DC current within the
kit's limits at 125 C, the hottest corner of `signoff/lna.limits.toml`. The
kit gives the limits in its tech LEF
(`libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `DCCURRENTDENSITY
AVERAGE`) at Tj = 90 C, per um of width for a metal and per cut for a contact
or via. They are carried to 125 C at equal lifetime by Black's equation,
MTTF proportional to J^-n exp(Ea/kT), with n = 2 and Ea = 0.9 eV as stated in
`analysis/inputs.toml`:

    J(125 C) = J(90 C) exp(Ea/(n k) (1/398.15 K - 1/363.15 K)) = 0.2825 J(90 C)

The limits that follow are listed below. li1 and licon have no figure in the
LEF, so rows on them are counted and reported as not judged.

| Layer | Kit at 90 C | At 125 C | Unit |
|---|---|---|---|
| met1, met2 | 2.8 | 0.7910 | mA/um |
| met3, met4 | 6.8 | 1.9210 | mA/um |
| met5 | 10.17 | 2.8730 | mA/um |
| mcon | 0.36 | 0.1017 | mA per cut |
| via (via1) | 0.29 | 0.0819 | mA per cut |
| via2, via3 | 0.48 | 0.1356 | mA per cut |
| via4 | 2.49 | 0.7034 | mA per cut |

Cell rows. rf_nfet, mirror and res_poly write the conductors of each port
that carries DC current into their report, one row each, with the layer named
as in the LEF:

    conductor_NAME = LAYER WIDTH_UM PORT SHARE
    cuts_NAME = LAYER COUNT PORT SHARE

The share is the largest fraction of the port's current that the conductor
carries at any point, as a reduced fraction. Every bus and the mirror's gate
strap are taken as fed from one end, so their share is 1. A source or drain
column carries the fingers on either side of it. The via1 count of a column
is what Magic's GDS output places in its via1 paint, and the Tcl tests hold
each count to that output. The rows of each primitive are given below.

| Primitive | Port | Conductors | Share |
|---|---|---|---|
| rf_nfet | D, S | met2 bus (bus) | 1 |
| rf_nfet | D, S | met2 column (0.26 um), its via1, mcon and licon | 2/nf, or 1/nf where the port has only end columns |
| mirror | IN | met1 gate strap (strap) | 1 |
| mirror | IN | met1 input column (0.26 um), its mcon and licon | 1/units |
| mirror | OUT | met2 bus (bus) | 1 |
| mirror | OUT | met2 column (0.26 um), its via1, mcon and licon | 1/(ratio units) |
| mirror | S | met2 bus (bus) | 1 |
| mirror | S | met2 column (0.26 um), its via1, mcon and licon | 1/((1 + ratio) units) |
| res_poly | R0, R1 | met1 bus, or the met2 band of an even count (2 um) | 1 |
| res_poly | R0, R1 | met1 lead (w), mcon of one head, via1 of an R1 lead under the band | 1/strings |
| res_poly | R0 | met1 jumper of a serpentine (2.19 um) | 1/strings |

The check. `python -m analysis.current_density CURRENTS REPORTS OUT` reads
CURRENTS, one line `cell port current_ma` for each port, with the largest DC
current of that port over the corners (`#` starts a comment). For each cell
it reads `REPORTS/cell.rpt`, and for each row it computes the current (port
current times share), the density, the limit and their ratio. OUT holds the
limits, every row, the worst conductor of each cell and the verdict, which
is also printed. `--lef` names another tech LEF. `make current-density` runs
it on `build/report` after `make layout`, with `CURRENTS` set on the command
line (default `build/current_density/currents.txt`). The exit status is
listed below. On status 2, OUT holds the cause in place of the table.

| Status | Meaning |
|---|---|
| 0 | every ratio is 1 or less |
| 1 | a ratio is over 1 |
| 2 | a listed cell has no report, a listed port has no rows, a reported port has no current, a row or a line of CURRENTS is garbled, a layer has no kit figure (li1 and licon aside), or the LEF or the inputs cannot be read |

The LNA's cells. `make current-density` writes CURRENTS from the design
point (`python -m analysis.cell_currents`): each port's largest DC current
over the eleven corners, M1's 1.901 mA (ff_cold) for M1, M2 and RL, the
replica's 0.945 mA for M1r, M2r, R_shift and the pfet mirror's output, and
the mirrors' own input and source currents. The worst conductor of each cell
is listed below, from `make current-density` on the built cells; every cell
passes.

| Cell | Currents (mA) | Worst conductor | Ratio |
|---|---|---|---|
| rf_nfet_w2p00_l0p15_nf56_bus3p00 (M1) | D, S 1.901 | drain bus | 0.801 |
| rf_nfet_w2p00_l0p30_nf192_bus3p00 (M2) | D, S 1.901 | drain bus | 0.801 |
| rf_nfet_w2p00_l0p15_nf28_bus1p50 (M1r) | D, S 0.945 | drain bus | 0.796 |
| rf_nfet_w2p00_l0p30_nf96_bus1p50 (M2r) | D, S 0.945 | drain bus | 0.796 |
| mirror_n_w8p00_l8p00_r4 | IN 0.0074, OUT 0.030, S 0.037 | source bus | 0.078 |
| mirror_p_w24p00_l2p00_r32_bus1p50 | IN 0.030, OUT 0.945, S 0.975 | source bus | 0.821 |
| res_poly_w1p41_l6p30_s1_p4_bus3p00 (RL) | R0, R1 1.901 | R0 bus | 0.801 |
| res_poly_w5p73_l3p90_s1_p1 (R_shift) | R0, R1 0.945 | R0 bus | 0.597 |
| lna_core (the LNA's wiring, section 6.5) | VDDA 1.901, VSS 2.883, VDDB 0.975 | VDDB via3 array | 0.599 |

The buses set every figure: each is taken as fed from one end, so the whole
port current crosses its width. Every column, lead, head and cut stays
lower. rf_nfet's default bus of 0.6 um would carry M1's current at four
times the limit, so M1 and M2 take 3 um and the replica, at half the
current, 1.5 um. res_poly's buses were 2 um in every size and carried RL's
current at 1.2 times the limit, so res_poly takes a `bus` parameter
(section 4.6) and RL a bus of 3 um. The pfet mirror takes a bus of 1.5 um
for its source. M1's pocket cell holds the same rf_nfet, so its rows are the
rf_nfet's.

## 5. Sign-off status

The verdicts of the last full run are below (`.ci/run`, section 2).

| Configuration | Verdict |
|---|---|
| signoff/primitives.toml | SIGNOFF PASS: drc, lvs and pex pass for the fifty-three cells, the LNA's among them, the rows mirror_error and res_error are met at every corner that they name, and the stretch rows are measured (mirror_sigma 0.0141, pair_offset 1.19 mV, cap_ratio 1.516 % at worst) |
| signoff/lna.toml | SIGNOFF OPEN: drc, lvs and pex pass for the layout, and every row but isolation is met on its capacitance extraction at all eleven corners with the specification's 100 kOhm source (section 6.5). Isolation reads 16.39 dB at ff_hot against 30 dB and stands open in `signoff/pending` (`lna:spec:isolation`): it is out of reach with this structure (hand analysis, section 9). The goals are met, the start-up row is recorded, and the six fault entries pass; the rows on the resistance extraction stay open (`unbuilt:lna_extracted`) |

Open items, each own test case that misses, and their reasons are in
`signoff/pending`. Ten own cases miss at present. The extracted input device
reads 15.6 Ohm of gate resistance against the 9.73 Ohm of the finger line,
because of the lumped extraction of section 4.1. The first plan's 100 kOhm
input network costs 4.0 dB on its own with parts of stated Q. That case is
kept as the record of why the network was chosen again (section 6). One
point of the reference note's Table II (500 nH, 250 mV) is reproduced 23 % to
25 % under the note's figure, against a 20 % bar, in two cases
(`doc/hand_analysis.rst`, section 2.3). With IREF 10 % above its value, twice
the tolerance that the design point is sized for, M2 keeps only 0.045 V over
Vdsat at ss, res high, 125 C and 1.62 V (`doc/design_review.rst`, finding
17). The kit's res_xhigh_po_1p41 at the load's geometry gives 1.45 % of
4kTR in ngspice against the 10 % bar, because its body is a voltage-dependent
expression that ngspice treats as noiseless (finding 2). The res_high_po of
the load gives 100.00 %. Since the design point carries the drain and source
diffusion that rf_nfet draws and models VCAS's admittance, the noise of the
load and the cascode reads F - 1 of 0.0054 at ff_hot against its budget of
0.005 (`doc/hand_analysis.rst`,
section 7.4). M1 has 56 fingers for the specification's 100 kOhm source, so
on the tuned coil the series sources at the gate read 0.0567 against 0.05
and M1's flicker noise 0.0211 against 0.02 (the same section). The bias current reads 0.98 mA against the plan's 0.5 mA,
because the replica ratio of 4 that fits 0.5 mA leaves sigma/mean of M1's
current at 0.038 against its 0.035 budget (section 6 and
`doc/hand_analysis.rst`, section 6.4).

## 6. Low-noise amplifier

The amplifier's schematic (section 6.1) and layout (section 6.5) are drawn. Its specification, corners and rows are in
`signoff/lna.limits.toml`, its design review in `doc/design_review.rst`, and
its hand analysis (the note's noise factor, the coil, the input network, the
device data, the stage model and the design point) in `doc/hand_analysis.rst`.

The design point (`analysis/design_point.json`) is a common-source cascode of
nfet_01v8: M1 of 56 fingers of 2 um at 0.15 um, M2 of 192 fingers of 2 um at
0.3 um, a res_high_po load of 432 Ohm at tt, no degeneration and 1.9 mA with
ideal mirrors. M1's finger count is set by the specification's 100 kOhm
source (`doc/hand_analysis.rst`, section 9.1). IREF of 7.42 uA is sourced into an nfet mirror (1:4, drawn by
`atilay::mirror`), whose output pulls on a pfet mirror (1:32) that pushes
0.95 mA into the cascode gate node. From there the current flows through a
res_high_po level shift and a replica of M1 and M2 scaled down by 2, which
sets the cascode gate and the gate bias and holds the replica's drain at M1's
drain voltage. The ratio of 2 is set by the mismatch budget
(`doc/hand_analysis.rst`, section 6.4). The hand model predicts the figures
below over the eleven corners on the tuned coil (`make design-point`); every one is held to
ngspice within its bar at every corner (`make test`,
test_check_design_point_at_every_corner).

| Figure | Predicted | Worst corner |
|---|---|---|
| Noise figure, every term | 0.32 dB to 0.58 dB | 0.58 dB at ss_hot |
| Gain from EMF to OUT | 48.2 dB to 51.3 dB (49.9 dB at tt) | spread 1.7 dB at ff_hot |
| Isolation with 4 fF from OUT to IN, VCAS decoupled by 9.76 pF | 35.5 dB to 36.2 dB | 35.5 dB at ss_hot |
| M1 current, mirrors in place | 1.835 mA to 1.901 mA | drift 2.5 % at ss_cold |
| sigma/mean of M1's current, mismatch, one kit device per finger | 0.0259 to 0.0349 (120 samples at tt, 40 elsewhere) | 0.0349 at ff_cold, budget 0.035 |
| Room between the IREF pin and VDDB | 0.88 V to 1.28 V | 0.88 V at ss_cold, budget 0.4 V |
| Least Vds - Vdsat of any device | 0.148 V | M1r at ff_hot |
| Supply current, IREF counted once | 2.79 mA to 2.88 mA | bias current 0.98 mA at ff_cold against the plan's 0.5 mA (listed miss) |
| Input capacitance | moves 8 fF | ff_res_high |

The receive coil (1.7 Ohm in series with 56 nH, Q = 41.4 at 200 MHz) is
tuned to 200 MHz by an off-chip capacitor across it, so the amplifier sees
the coil's own parallel equivalent of 2.91 kOhm. This is the plan's input
network, for which the design point is sized. The coil's cold end is
grounded and its loop holds nothing but the coil and the tuning capacitor.
An off-chip 100 pF blocking capacitor couples the tuned node to IN, and an
off-chip 1 MOhm resistor feeds the gate bias from VBIAS to IN. The bench
network, `benches/bench_network.sp`, holds it with stated real parts. The
operating-point, start-up and kick benches include it, and so do the model
check's benches. The specification sets another source for the nf, gain and
isolation rows: the coil stepped up to a parallel-equivalent 100 kOhm, with
a 10 MOhm gate feed (section 6.2, and the hand analysis, section 9).
Each capacitor carries 0.5 nH in series and a series resistance of X/1000 at
200 MHz (Q = 1000) or 50 mOhm, whichever is larger, and the bias resistor is
noisy.

The tuning capacitor's loss sets the floor of the noise factor,
F - 1 = (Q_coil/Q_C)(T/290 K), where the capacitor's loss sits at the
circuit's temperature and the coil's noise is counted at 290 K. The noise
figures of the input network alone, with a noiseless amplifier, are listed
below. They are from `make test` (offchip.test). The tuned coil runs at 27 C
and the first plan's network at 290 K.

| Network | Source seen by the amplifier | Off-chip parts | Network noise figure (dB) | Formula (dB) | Deck |
|---|---|---|---|---|---|
| Coil tuned by a shunt capacitor (chosen) | 2.91 kOhm | capacitor Q 1000 | 0.1822 | 0.1822 | `tests/cases/tuned_coil.sp` |
| Coil tuned by a shunt capacitor | 2.91 kOhm | capacitor Q 500 | 0.3570 | 0.3570 | `tests/cases/tuned_coil.sp` |
| First plan: series capacitor, then shunt inductor | 100 kOhm | capacitor Q 1000, inductor Q 200 | 4.02 | 4.02 | `tests/cases/offchip_loss.sp` |

The tuned-coil cases must lie within 0.01 dB of the formula. The Q 500 case
doubles the loss term, so that a halved loss term, or a loss resistor held at
290 K in place of the circuit's temperature, fails at least one of the two. The
first plan's case fails the 1.5 dB row and stays listed in `signoff/pending`
as `tests:offchip_loss`.

The network study of `doc/hand_analysis.rst` (section 4) confirms the choice
with the amplifier's noise included. The tuned coil is the best network for
every amplifier noise resistance up to 454 Ohm, and the candidate has about
130 Ohm. With the 100 pF blocking capacitor, the 1 MOhm bias resistor and
404 fF at IN, the bench network adds 0.190 dB on its own. A bias fed through
the coil would add 0.304 dB, and an on-chip res_high_po bias line 0.236 dB.
The blocking capacitor was 47 pF until the kick bench (section 6.2) showed
a slow tail after the burst that failed the ringdown row at three corners.
The larger part leaves the noise figure as it was, because its series
resistance stays at the 50 mOhm floor (`doc/hand_analysis.rst`, section 4.6).

### 6.1 Schematic

The schematic `xschem/lna.sch`, its symbol `xschem/lna.sym` and the five
testbenches of section 6.2 are written from the design point by
`python -m analysis.schematic` (`make schematic`) and are not edited by
hand. The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| IN | input | gate of M1 |
| VBIAS | output | gate bias from the replica |
| OUT | output | drain of M2 and the load |
| IREF | input | reference current into the nfet mirror |
| VDDA | supply | load, M2 and M1 |
| VDDB | supply | pfet mirror and the reference |
| VSS | ground | sources, bodies and the nfet mirror |

The schematic places the library's cells at the design point's sizes, each
through a symbol of its own whose netlist is the cell's subcircuit, which
xschem reads from `build/netlist` when netlisting. LVS of the layout will
therefore compare like with like. The cells are listed below; each is built
by `layout/build.tcl` from `analysis/design_point.json` and signed off in
`signoff/primitives.toml`. Areas are the bounding boxes of the cells' GDS
from `make layout`, 15,151 um2 in all before wiring against the area row's
50,000 um2,
and the current density of each cell's worst conductor from
`make current-density` (section 4.13), with each port's largest current
over the corners from the design point.

| Instance | Part | Cell | Area (um2) | Worst conductor, ratio to its limit at 125 C |
|---|---|---|---|---|
| XM1 | M1 in its deep n-well pocket | rf_nfet_w2p00_l0p15_nf56_bus3p00_dnw | 591 | drain and source bus, 0.801 |
| XM2 | M2 | rf_nfet_w2p00_l0p30_nf192_bus3p00 | 1265 | drain and source bus, 0.801 |
| XMR1 | M1r | rf_nfet_w2p00_l0p15_nf28_bus1p50 | 123 | drain and source bus, 0.796 |
| XMR2 | M2r | rf_nfet_w2p00_l0p30_nf96_bus1p50 | 474 | drain and source bus, 0.796 |
| XRL | RL | res_poly_w1p41_l6p30_s1_p4_bus3p00 | 222 | R0 bus, 0.801 |
| XRS | R_shift | res_poly_w5p73_l3p90_s1_p1 | 282 | R0 bus, 0.597 |
| XMN | nfet mirror | mirror_n_w8p00_l8p00_r4 | 1239 | source bus, 0.078 |
| XMP | pfet mirror | mirror_p_w24p00_l2p00_r32_bus1p50 | 4743 | source bus, 0.821 |
| XCC | VCAS decoupling, 9.76 pF | mim_decap_w20p00_l20p00_r3_c4 | 5296 | no DC current |
| XCB | VBIAS decoupling, 1.63 pF | mim_decap_w20p00_l20p00_r1_c2 | 916 | no DC current |

The rf_nfet buses of M1 and M2 are 3 um wide and those of the replica
1.5 um, so that a replica finger's bus carries the same current per um as
M1's. M1's cell is the rf_nfet inside a deep n-well pocket, whose extra
ports are the pocket's well (NW, on VDDB) and the inner p-tap ring (B, on
VSS). The schematic is drawn as a circuit: the RL, M2 and M1 column with
wires, the replica column beside it, the decoupling and the mirrors, and a
note that names the critical nets (IN, X, OUT, VCAS, VBIAS) with their
budgets. `make figures` writes its picture, `doc/figures/lna_schematic.svg`.
The stage netlist of the hand model (`analysis/stage.py`) writes the same
sizes as kit devices. Every testbench sets `.option wnflag=1`.

`make netlists` netlists the schematic and the testbenches into `build/xschem`
with xschem in batch mode (`analysis/netlist.py`), on the kit's xschemrc with
a HOME of its own under `build/` and the project's symbols on
`XSCHEM_USER_LIBRARY_PATH`. A symbol that xschem cannot find, a subcircuit
that no file defines, a device with nf= in a deck without wnflag=1 and any
res_xhigh_po stop the target. `make test` netlists the schematic again and
holds it to the design point (test_schematic.py): each instance's cell name,
which carries its finger count, width, length, bus and unit count, its
nets, and each cell's subcircuit against the netlist that its procedure
writes, down to every finger's drain and source diffusion. One finger fewer,
a replica finger more, a resistor length or a decoupling unit count changed,
a wrong net or an extra instance each fail there.

### 6.2 Testbenches

Each testbench holds the LNA symbol, a source network, 250 fF from OUT to
ground, the 4 fF coupling budget from OUT to IN and `.option rshunt=1e12`.
Both supplies are at vdd, and ramp to it in the start-up bench.

The specification sets the source of the nf, gain and isolation rows: the
coil stepped up off-chip to a parallel-equivalent source of 100 kOhm whose
inductance resonates out the LNA input at 200 MHz. `tb_spec_ac` and
`tb_spec_noise`, which signoff runs for those rows, include
`benches/spec_source.sp`. There the EMF drives the coil, then a lossless
series capacitor of 1.649 pF, which with the coil presents 100.0 kOhm at
200 MHz, to node TAP, and a lossless shunt inductor from TAP to ground. At
each corner the bench first drives TAP with an AC current, reads the
susceptance there and sets the inductor to 1/(w B), so that it resonates
out what the LNA shows through its blocking capacitor (it prints lshunt).
With lossless step-up parts the source's noise is the coil's alone, so the
noise figure against Rcoil equals the noise figure against 100 kOhm at
290 K. The LNA's own off-chip parts keep their stated losses: the 100 pF
blocking capacitor from TAP to IN, and the gate feed from VBIAS to IN, a
noisy resistor (`r_feed` in `analysis/inputs.toml`).
`tests/python/test_spec_source.py` holds the source to hand values: 100 kOhm
in parallel with the feed at TAP, the tuned inductor within 1e-4 of the
hand value for two loads, under 1e-3 of the source's conductance left
untuned, and the network's own noise figure (the feed and the blocking
capacitor's ESR) within 0.003 dB.

The other benches include the tuned coil of section 6,
`benches/bench_network.sp`. `tb_ac` and `tb_noise` on it hold the design
point's model check (section 6.4); signoff does not run them. The benches
are listed below.

| Bench | IREF | Prints | Definition |
|---|---|---|---|
| `tb_op` | stand-in source from VDDB whose current falls to zero within 0.1 V of VDDB | idd_ma, ibias_ma, iref_room_v | current returned through VSS (on a 0 V source), which counts IREF once, current from VDDA, and VDDB less the IREF pin |
| `tb_spec_ac` | ideal | lshunt, gain_db, stage_re, isolation_db | the tuned inductor; 20 log10 of v(OUT) over the coil's EMF at 200 MHz; the real part of v(OUT) over v(IN) in the same run (hand analysis, section 9.2); 20 log10 of v(OUT) over v(IN) for an AC current into OUT with the EMF shorted |
| `tb_spec_noise` | ideal | lshunt, nf_db | the tuned inductor; 10 log10(1 + Sin/(4 k 290 K Rcoil)), with Sin the output noise over the gain from the EMF (ngspice's inoise_spectrum) |
| `tb_ac` | ideal | gain_db, isolation_db | as `tb_spec_ac`, on the tuned coil |
| `tb_noise` | ideal | nf_db | 10 log10(1 + Sout/(4 k 290 K Rcoil G^2)), with G from an AC run of the same deck, on the tuned coil |
| `tb_startup` | stand-in source from the ramping VDDB | settle_us | time from the start of the supply ramp (0 to vdd in 1 us) until the current from VDDA stays within 1 % of its value at the operating point (section 6.3) |
| `tb_kick` | ideal | ringdown | envelope of v(OUT) at 2 us after a 20 ns burst at the EMF over the envelope at 1 us, read against the floor of a run without the burst (section 6.3) |

In a sign-off run ngspice warns that the mirror subcircuits are defined
twice, because signoff adds the cell's netlist beside the deck's own copy.
Both come from the same file, and ngspice keeps the first.

On the tuned coil, `tb_ac` and `tb_noise` hold the hand model at every
corner in the model check (section 6.4). The rows' figures from signoff, on
the layout and on the schematic, are in section 6.5.

### 6.3 Start-up and kick

`tb_startup` first solves the operating point with both supplies held at
vdd, whose current from VDDA is the final value, then ramps both supplies
from 0 to vdd in 1 us and runs for 15 times R_b C_block (1.5 ms) with a
1 us step. IREF comes from the stand-in fed from the ramping VDDB.
`python -m analysis.transient startup`, the bench's post script in
`signoff/lna.toml`, reads the waveform that the deck writes into its run
folder and prints settle_us, the last time that the current lies more than
1 % from its final value, interpolated between samples. A run that ends more
than 0.1 % from the final value gives no figure.

The bias follows the supply ramp, and VBIAS is within 1 % of its final value
a few microseconds after it. IN then charges from VBIAS through R_b onto
C_block and M1's input capacitance, with tau = R_b (C_block + C_in) =
100.4 us at tt, and M1's current is within 1 % once IN lies within
0.01 I/gm of VBIAS. The hand figure is therefore
1 us + tau ln(VBIAS gm/(0.01 I)) = 705 us at tt, against 696 us on the
schematic (test_startup_against_gate_feed, 5 % bar). Over the corners
settle_us runs from 668 us (sf_hot) to 718 us (fs_cold).

`tb_kick` drives the EMF with a 3 mV burst at 200 MHz for four periods
(20 ns) from t = 0, which swings OUT by 0.35 V at its peak, and IREF is
ideal. The deck writes v(OUT) less its operating point, runs again with the
burst at zero (alterparam and reset) and writes the same for the floor.
`python -m analysis.transient kick` reads both files. The envelope at a time
is the largest excursion over one RF period centred on it. The figure
ringdown is the envelope at 2 us over the envelope at 1 us, and it is printed
only when the envelope at 1 us stands at least 100 times above the larger
of the two floors. Otherwise the script says why and exits 1, so that the row
fails. It also prints both envelopes, the floor, and the time constant of
the ring between 100 ns and 500 ns (decay_ns). The reading's cases are
synthetic waveforms in `tests/cases/transient`, written by the generator
beside them: the tank's decay alone reads 1e-7, a 7 us tail of 5e-5 or of
2e-4 of the peak reads 0.87, and a floor 99 times under the 1 us envelope
at either time gives no figure where 101 times gives one.

The step is a fiftieth of the RF period (100 ps), held by tmax, and the
tolerances are reltol 1e-6, abstol 1e-15 and vntol 1e-9. At ngspice's
default tolerances every Newton step leaves a little charge on IN, which
recovers through R_b with the gate feed's constant of 100 us and so reads
alike at 1 us and 2 us. In the loose form of `make characterise` (run as
`python -m analysis.characterise build/characterise_loose --form loose`) it
stood at 15.0 uV at OUT at 1 us at tt against 37 nV with the bench's
tolerances, and ringdown read 0.99 at tt and at ss_hot.

Even at tight tolerances a slow tail remains, and it is the circuit's own.
M1's gate capacitance is nonlinear, so the mean of IN moves off VBIAS while
the input tank rings, and R_b carries a small net charge. After the ring IN
sits off VBIAS by that charge over C_block and recovers with R_b C_block.
The charge grows with the square of the burst, and the tail at OUT falls with
the square of C_block. With the first design point's 47 pF the tail failed
the row at three corners, so the blocking capacitor is now 100 pF, the top of
the plan's range (`doc/hand_analysis.rst`, section 4.6). The figures of
`signoff run signoff/lna.toml` on the schematic of the library's cells are
listed below. The margin is the envelope at 1 us over the floor. On the
earlier schematic of bare kit devices, with twelve MIM units on VBIAS in
place of two, ringdown read 0.031 (ff_cold) to 0.409 (ss_hot), and 0.108 at
tt; the schematic of the cells reads lower at every corner but ff_cold.

| Corner | ringdown | Envelope at 1 us | Envelope at 2 us | Margin over the floor | decay_ns | settle_us |
|---|---|---|---|---|---|---|
| tt | 0.038 | 34.0 nV | 1.30 nV | 1587 | 60.3 | 696 |
| ss_hot | 0.352 | 33.7 nV | 11.89 nV | 3028 | 59.1 | 677 |
| ss_cold | 0.215 | 36.8 nV | 7.93 nV | 4476 | 59.2 | 716 |
| ff_cold | 0.039 | 39.1 nV | 1.52 nV | 1486 | 61.0 | 709 |
| ff_hot | 0.026 | 30.8 nV | 0.79 nV | 1160 | 61.1 | 671 |
| sf_hot | 0.071 | 31.8 nV | 2.24 nV | 634 | 60.4 | 668 |
| sf_cold | 0.048 | 39.0 nV | 1.89 nV | 950 | 60.3 | 706 |
| fs_hot | 0.075 | 28.8 nV | 2.16 nV | 1142 | 60.0 | 681 |
| fs_cold | 0.044 | 35.8 nV | 1.56 nV | 1072 | 60.0 | 718 |
| ss_res_low | 0.019 | 33.5 nV | 0.62 nV | 1162 | 61.1 | 698 |
| ff_res_high | 0.144 | 34.6 nV | 4.99 nV | 451 | 59.4 | 693 |

The ring's time constant is 2 Q/w0. Q is 39.8 for the coil and the tuning
capacitor alone (63.3 ns), and 37.8 with M1's input conductance of 19.0 uS
at tt in parallel (60.1 ns). The bench reads 60.3 ns at tt
(test_kick_decay_against_loaded_q holds it within 10 % of the first and 2 %
of the second).

The short form above is the one that signoff runs. `make characterise` runs
the full form, with the step halved to 50 ps and every tolerance ten times
tighter, at every corner, and writes `build/characterise/transient.txt`. On
the earlier schematic, at ss_hot the full form read ringdown 0.4085 against 0.4117 for the short form
of the same run, and at every corner it reads less than the short form, by
0.0032 at ss_hot and by 0.012 at most (ss_res_low, 0.047 against 0.035). The
residue of numerical charge in the short form therefore adds to the tail and
hides none of it. settle_us agrees within 0.2 us at every corner between the
1 us step and a 0.2 us step.

The times are listed below. The single runs were made on an otherwise idle
core; the full forms ran six at once on six cores.

| Run | Time |
|---|---|
| `signoff sim signoff/lna.toml kick --corner tt --schematic` (burst and floor runs) | 111 s |
| `signoff sim signoff/lna.toml startup --corner tt --schematic` | 8 s |
| kick, full form, one corner (`make characterise`) | 770 s to 1890 s |

The kick is the longest run of the LNA's sign-off. On signoff's rc netlist of
M1 and M2 alone a 2.2 us kick took 12.5 times as long as on the schematic,
and 3.1 times as long with the body-ring resistors left out (the design
review, fourth round, finding 30). Scaled from the 111 s above, that is
about 345 s a corner on the reduced rc extraction and 1390 s on the full one,
or 35 minutes and 2.3 hours for the eleven corners on two cores, before every
other bench. These are projections, not runs.

### 6.4 Model check

`python -m analysis.bench_check` runs the three netlisted testbenches at every
corner and compares them with the design point's predictions. It exits 1 on a
miss and 2 when a bench cannot run or prints a figure that cannot be read.
The tolerances are listed below.

| Figure | Bench figure | Tolerance |
|---|---|---|
| gain_db | gain_db | 1.5 dB |
| excess (F - 1) | from nf_db | 30 % |
| current_ma | ibias_ma | 5 % |
| isolation_db | isolation_db | 0.1 dB |

The worst corner of each figure is listed below, from
`python -m analysis.bench_check` on the netlists of `make netlists` (33 runs,
25 s on six workers).

| Figure | Worst corner | Bench | Predicted | Error over tolerance |
|---|---|---|---|---|
| gain_db | ss_hot | 49.569 dB | 49.573 dB | 0.003 |
| excess | ff_cold | 0.07556 | 0.07517 | 0.017 |
| current_ma | ss_cold | 1.8353 mA | 1.8354 mA | 0.001 |
| isolation_db | ss_hot | 35.534 dB | 35.532 dB | 0.026 |

The hand model holds VCAS's admittance from an AC run of the bias network
(`doc/hand_analysis.rst`, section 6.2), so the isolation agrees within
0.005 dB and the gain within 0.005 dB at every corner, and the isolation's
tolerance is 0.1 dB. While the model held VCAS at AC ground the isolation
read 0.60 dB to 0.82 dB under it, with a tolerance of 1.5 dB.

With `--extracted NETLIST`, the check writes copies of the three benches
into its folder in which the inline `lna` subcircuit is replaced by the
`lna` subcircuit of the extracted netlist, its ports put in the benches'
order by name, and runs on those. A port missing from either side, a
missing subcircuit or a line that it cannot read stops with status 2. The
hand model is then solved again at each checked corner with the layout's
wiring: every capacitor of the extracted subcircuit between its nodes IN,
X, OUT and VCAS, and from each of them to any other net, which counts as AC
ground. The coupling from IN to OUT is one of those capacitors. A netlist
that does not name the four nodes stops. The first line of the report
gives the wiring used. `make extracted-check` runs `signoff extract
signoff/lna.toml lna` and then the check at every corner (63 s for both
`make coupling extracted-check` on six cores, after `make layout
netlists`); CI runs it. On the layout of `make layout` the wiring holds
1207 fF on the four nodes and none from IN to OUT, and the figures are
listed below.

| Figure | Worst corner | Bench | Predicted | Error over tolerance |
|---|---|---|---|---|
| gain_db | ss_hot | 49.286 dB | 49.289 dB | 0.002 |
| excess | ff_cold | 0.07491 | 0.07440 | 0.023 |
| current_ma | ss_cold | 1.8353 mA | 1.8354 mA | 0.001 |
| isolation_db | ss_hot | 34.845 dB | 34.838 dB | 0.068 |

Held to the committed predictions alone, without the wiring, the isolation
at ss_hot reads 0.69 dB under them (34.845 dB against 35.532 dB). The
re-solved predictions add the layout's wiring between the model's nodes,
9 fF from IN to X and 41 fF from OUT to VCAS among it, most of them inside
the rf_nfet cells between their buses and gate straps.

The fault `input_fingers_halved` (`tests/faults/input_fingers_halved.patch`)
halves M1 in the schematic and the layout alike, so LVS still passes (run
on the patched copy with `signoff run signoff/lna.toml --only drc,lvs`). It
fails no binding row, so two fault entries of `signoff/lna.toml` run the
extracted check at tt on the project's own extraction of the patched
layout (section 6.5), one on the gain and one on F - 1. There the gain reads
44.01 dB against 49.74 dB (3.8 times the tolerance) and F - 1 0.167 against
0.098 (2.3 times).

The times of each bench at tt on one core are listed below, on the
schematic (`--schematic`, before the layout) and on the capacitance
extraction of the layout (`signoff sim signoff/lna.toml BENCH --corner tt`,
run while CI held two other cores).

| Bench | Schematic | Extracted layout |
|---|---|---|
| op, no mismatch (`--samples 0`) | 2.3 s | 5.5 s |
| ac (`--samples 0`) | 4.4 s | 7.1 s |
| noise (`--samples 0`) | 2.6 s | 6.0 s |
| op, 40 mismatch samples | 66 s | 72 s |
| startup | 8 s | 15 s |
| kick, burst and floor runs | 111 s | 147 s |

In the clean-clone CI run on two cores the lna sign-off took 716 s for the
spec rows, of which the kick bench at eleven corners is about 610 s, and
112 s for the two faults (the run of section 2). The rc-extracted netlist is not built yet.
Section 6.3 projects the kick bench alone on it at 35 minutes on two cores
with the reduced extraction that the plan names, which the layout issues
must measure and cut.

### 6.5 Layout

`layout/lna.tcl` draws the LNA from the signed-off cells of section 6.1.
`atilay::lna_parts` reads the cells' sizes from `analysis/design_point.json`,
and `layout/build.tcl` builds the cells and places them from that one list.
The core cell `lna_core` places the cells and draws only wires, vias, pins
and the names of its inner nets (x, vcas, xr, pm). The top cell `lna` is the
ptap_ring wrapper around the core on VSS, at 1 um, whose bottom side is tied
to the core's VSS rail by via stacks every 40 um, so that
`layout/check_isolation.tcl` finds the guard ring in the top cell's own
paint. The check passes on the built LNA in `make test`. The layout is
268.6 um by 143.5 um, 38,536 um2 (the area row of the run below). The
floorplan is listed below.

| Region | Contents |
|---|---|
| Top, left to right | IN on the left edge, M1 in its deep n-well pocket, M2 above it, RL turned by 180 degrees to its right, OUT on the right edge |
| Top edge | VDDA rail on met3 |
| Below the amplifier | replica row (M1r, M2r, R_shift), the pfet mirror, then the nfet mirror |
| Right of the bias | the VCAS decoupling, the VBIAS decoupling above it |
| Bottom edge | VSS rail on met3, joined to both decoupling plates |

The nets are wired as listed below. Stacked vias are painted after every
metal, because Magic replaces a contact that a later metal is painted over.

| Net | Wiring |
|---|---|
| IN | met3 from M1's left gate bar to the left edge, across the guard ring |
| X | one met3 sheet, 43.7 um wide, from M1's drain bus to M2's source bus, with via2 along both |
| OUT | met3 strip along M2's drain bus to RL's R1 and the right edge |
| VCAS | met3 from M2's right gate bar down the right of M2 to the pfet mirror's output, R_shift's R0 and M2r's left gate bar; met4 to the VCAS decoupling |
| VBIAS | met4 from the VBIAS decoupling to M2r's drain, R_shift's R1, M1r's right gate bar and the right edge |
| VSS | met3 column between M1r and M2r from M1's source bus and pocket body to the rail, with M1r's and the nfet mirror's sources; M1r is placed to end at least 3.9 um right of the pm riser, so that the column clears the VDDB sheet and the riser |
| VDDB | met3 over the pfet mirror's source and n-tap ring, met4 up the left side to the pocket's n-well ring, pin on the left edge |
| IREF, pm, xr | met3 from the nfet mirror's input strap to the left edge; met3 from its output to the pfet mirror's input strap; met2 between M1r and M2r |

Magic 8.3.629 writes the RPM implant of a res_poly cell only the first time
that cell's GDS is written in a session, and without RPM the resistors
extract as res_generic_po. The build writes every primitive first, so
`layout/lna_gds.tcl` writes `build/gds/lna.gds` from the saved layouts in a
session of its own.

The core writes the rows of its current paths into
`build/report/lna_core.rpt` for the current-density check of section 4.13,
which takes the core's currents from the design point (VDDA 1.901 mA, VSS
2.883 mA, VDDB 0.975 mA). Its cut counts are taken one short of what fits
along each side of an array, as Magic aligns the cuts to its grid: RL's R0
stack is counted 48 via1 cuts where the GDS holds 63. The worst row of the
core is the via3 array that carries VDDB to the left side, at 0.599 of its
limit, and the worst of the VSS path is the met3 column at 0.500.

`signoff/lna.toml` names `build/gds/lna.gds` with parasitics "c". In the run
`signoff run signoff/lna.toml` on six cores of this machine (5 min 44 s)
drc, lvs, pex, goals and faults passed, spec was open on the isolation row
alone, and the verdict was SIGNOFF OPEN. Each row's worst corner and figure
on the extracted layout are listed below beside the schematic's from
`signoff sim signoff/lna.toml BENCH --schematic` at all eleven corners.
nf, gain and isolation are read with the specification's source and the
10 MOhm feed (section 6.2), the other rows with the tuned coil.

| Row | Limit | Extracted layout | Corner | Schematic | Corner |
|---|---|---|---|---|---|
| nf | at most 1.5 dB | 0.597 dB (0.330 dB to 0.597 dB) | ss_hot | 0.467 dB | ss_hot |
| gain | at least 18 dB | 55.91 dB (55.91 dB to 59.06 dB) | ss_hot | 56.93 dB | ss_hot |
| idd | at most 5 mA | 2.884 mA | ff_cold | 2.884 mA | ff_cold |
| isolation | at least 30 dB | 16.39 dB (16.39 dB to 19.28 dB), unmet | ff_hot | 16.52 dB | ff_hot |
| bias_mismatch | at most 0.05 | 0.0269 (40 samples) | tt | 0.0309 | tt |
| ringdown | at most 0.5 | 0.119 | ff_cold | 0.077 | ss_hot |
| gain_spread_db (goal) | at most 3 dB | 2.01 dB | | 1.82 dB | |
| bias_drift (goal) | at most 0.15 | 0.025 | | | |
| iref_room_v (goal) | at least 0.4 V | 0.879 V | ss_cold | | |
| startup (stretch) | none | 680 us at tt (656 us to 701 us) | | | |
| area (stretch) | at most 50,000 um2 | 38,536 um2 | | | |

With M1 of 112 fingers, the design point sized for the tuned coil alone,
the same run read nf 1.781 dB at ss_hot with the 1 MOhm feed (four corners
over 1.5 dB) and 1.412 dB with 10 MOhm, and isolation 18.02 dB and
17.99 dB at ff_hot (the two commits before M1 took 56 fingers). The
isolation row reads the real part of the gain from IN to OUT, which a
resistive load at 1.62 V holds near 7 to 9 here (stage_re, -6.28 at ff_hot
to -8.94 at ss_cold); the hand analysis, section 9, gives the reason and the
attempts. Issue 36, which set this source, quoted 2.29 dB of noise figure at
ss_hot with the cells' R and C, M1 of 112 fingers and the 1 MOhm feed; that
run is not reproduced here, and the resistance extraction stays open
(`unbuilt:lna_extracted`).

The layout adds 23 fF from IN to VSS and 9 fF from IN to X, which the
specification's source tunes out at each corner; on the tuned coil it
detunes the tank that the committed tuning capacitor was set for. The
ringdown row, on the tuned coil, reads 0.119 at worst against 0.5. The
resistance of the wiring is not extracted yet (`unbuilt:lna_extracted`).

The coupling check, `python -m analysis.coupling NETLIST --cell lna`, sums
the capacitors between IN and OUT of an extracted netlist, folding the
pieces of a split net (IN__3) into their net, and holds the sum to 2 fF or
less. It exits 0 within the limit, 1 over it and 2 when it cannot run (a
missing or unreadable file, a capacitor or value it cannot read, a missing
cell or net). `make coupling` runs it on signoff's extraction, and CI runs
it. The LNA reads 0 fF: IN and OUT lie further apart than the 8 um over
which the kit's Magic rules couple wires. The check's hand case is two met1
wires of 100 um at 0.5 um, whose extraction reads 5.867 fF, equal to
44 aF x 100 um / (0.5 um + 0.25 um) from the kit's sidewall figures
(`tests/python/test_coupling.py`).

The layout faults are listed below, each a patch in `tests/faults/` and an
entry of `signoff/lna.toml` whose build runs `make cells` in the faulted
copy. The two entries of the halved input device are those of section 6.4.
`layout/extract_lna.tcl` (`make own-extract`) is the project's own flat
extraction of `build/gds/lna.gds`, with the inner nets named as the core
labels them, for the faults whose layout no longer matches the schematic.

| Fault | Patch | Caught by |
|---|---|---|
| metal1_spacing | a met1 tab in the core 0.1 um from M2's ring | drc |
| guard_ring_deleted | the bare core as the top cell | `layout/check_isolation.tcl`: no guard ring |
| cascode_gate_open | the met3 from M2's right gate bar to VCAS left out | lvs; and the gain of the extracted check at tt on the own extraction |
| input_fingers_halved | M1 of 28 fingers in the schematic and the layout | the extracted check at tt on the own extraction: gain and F - 1 |

The six entries passed in 98 s in the run above. signoff's spec check would
catch the open gate on its own gain row only by running the whole
specification on a clean and a faulted copy, so the entry reads the gain
with the project's check.

## 7. Tests

`make test` runs every `tests/tcl/*.test` file in a Magic of its own, and
beside them, on the second core, the Python tests of `tests/python` under
pytest in `build/venv`. The Tcl
tests cover each out-of-range parameter of every primitive, a garbled
parameter list, a missing or unbuilt child, the drawn ports and netlists, the
rings and the pocket against their spacings, Magic's full rules over each
primitive with its parameters at their limits, the gate resistance of the input
device against a calculation of its geometry, the reported gate resistance
against the extracted simulation within 25 %, each out-of-range parameter of
res_poly with its ports, netlist and value against a hand calculation, the
post script of the `res` bench on small cases, the noise figure of both
off-chip networks of section 6, and the list of files written outside
`build/` (`make tree`, on small repositories of its own). The isolation
check of section 4.9 is run on hand-written layouts that pass and that miss
one ring side, the guard ring, the inner rings or part of the pocket, place
the guard ring in a child cell or over another well, or are missing, garbled
or of another scale, on a pocket cell written without a magscale line at
the 0.01 um grid (which passes) and at the numbers of 1 2 (whose n-well
ring then leaves the guard ring's hole), on the built test structure whole
and with its guard ring cut, and on the built LNA, and its loop decision on
unequal shapes in both orders. `tests/python/test_lna_layout.py` holds the
built LNA to its plan: the core places each of the design point's cells once
under its part's name and paints only wiring, and the top cell holds the
core and the guard ring's paint alone; a foreign or renamed cell, a device
in the core, another top cell and a missing layout each fail.
The mirror's tests cover its unit order (counts, the middle place of one
input unit and a shared centroid for an even count), its netlist and its row
length against a calculation of its geometry. The pair's tests cover the
sizes that cannot be common-centroid, its row patterns, the centroids of both
devices from the pattern and from the drawn fingers, and the mirror image of
its trunks. The capacitor array's tests cover its group counts and
placement, the unit capacitance against the hand calculation of section 4.8,
the kit's terms against the kit's own files, and its netlist and report. The
post script of the `mimarray` bench is run on small cases, with the worst
pair of groups picked from unequal values in both orders, and on a missing,
garbled or short run log or report. The unit check of section 4.8 is run on
a hand-written netlist against the hand value, with reported values just
inside and just past 15 % on both sides, and on missing and garbled
netlists. The decoupling array's tests cover each of its parameters just
past and at its limits, garbled numbers and lists, its ports, netlist,
report and Magic's extraction, Magic's full rules at the smallest unit, and
its capacitance in ngspice against the kit's terms read from the kit's own
files. The Python tests
cover the formulas of the reference note at points of known value, the
reproduction of its figures, the reading of the stated inputs (a missing or
garbled file and the kit name nokit fail), the coil equivalent and every
compared network against ngspice, the bench network subcircuit against its
hand values, and each tolerance just past its edge on both sides. For the
sizing they cover the corners of the specification and their model headers,
the device probes against second simulations (gm against the slope of two
operating points, Cgg against a gate ramp, the drain noise against a loaded
drain), the device data of the CI cut, the stage's limits and netlist, its
load against the kit's resistor formula, the design point's budgets and its
regeneration by its generator, the halved input device, the comparison with
ngspice at every corner, the run at the crossing of ss, res high, 125 C
and 1.62 V, and the noise of the kit's res_high_po and res_xhigh_po against
4kTR within 10 %. Their ngspice runs use one thread and a folder of their own
under `build/test/python`. The build and the flow are tested too: the cells
that `layout/build.tcl` builds against the library of
`signoff/primitives.toml` and the cells that the benches name, a build script
with an error and a wrong `PDK_ROOT` against `make`, the committed bench
network against its generated form with a changed input in each place, the
frequency of the inputs reaching the stage model and its simulation, the
rf_nfet diffusion against Magic's extraction and a hand sum, and
`python -m analysis` on a missing or garbled design point, a missing
predicted figure and a missing input, each of which must fail with one line
before any simulation. The schematic's tests hold the committed `xschem/`
files to their generator and the netlisted schematic to the design point,
and fail on one finger fewer in M1 (`tests/cases/schematic`), a changed
diffusion, resistor, capacitor or mirror finger, and the halved design
point. They cover the netlist check on a res_xhigh_po, an nf= device with
and without wnflag, an undefined subcircuit, a missing, garbled or unclosed
netlist and a missing symbol, and each testbench's load, coupling, options,
stand-in reference and included bench network, the start-up bench's ramp
and span, and the kick bench's burst, step, tolerances and floor run. The
transient reading of section 6.3 is tested on the synthetic waveforms of
`tests/cases/transient`, which must equal their generator's output: the
tank's decay alone, the two planted tails, floors 99 times under the 1 us
envelope at either time and 101 times under it at both, an exponential
start-up, runs that end just inside and just outside 0.1 % of the final
current, a current that leaves the band once more, the largest excursion of
either sign in both orders, windows that the samples miss or cover thinly,
and missing, empty, garbled, short, non-finite and backward waveform files.
The start-up time and the ring's decay are held to their hand figures at tt,
and every form of `make characterise` is checked to edit the netlisted
benches as it must. The model check of section 6.4 is tested just inside
and just past each tolerance on both sides, on the worst corner picked from
unequal values in both orders, on missing, garbled and nan bench output, a
missing prediction, the kit name nokit, and on the three benches at tt. Its
extracted form is tested on a small divider bench with the extracted
subcircuit's ports in the bench's order and in another, which must give the
same output, and on an extracted netlist without a port, with a port more,
without the subcircuit, with it twice, left open or holding a line that is
not an element, each of which must fail. Its isolation with 2 fF more at tt
must fall, by 3.52 dB within 1 dB (the step of the coupling capacitor
alone), and match the schematic's ac bench with 6 fF within the tolerance;
the whole check runs on the extracted LNA at tt. The
fault patch is checked to halve M1. The current density check of
section 4.12 is tested just past and just inside the met2 and the via1
limit, on the worst conductor and the worst cell picked from unequal
values in both orders, on li1 and licon rows, which are not judged, and
on a missing report, port or current, garbled rows and lines, a layer
without a kit figure, a row of the wrong kind, and a missing, garbled or
edited tech LEF, each of which must fail. The derated met2 limit is held
to the hand figure of section 4.12, and the built rf_nfet's bus rows to
the bus it was drawn with. The Tcl tests hold the rows of a small
rf_nfet to its drawn buses and columns and to the cuts of Magic's GDS
output, and the rows of a mirror and of a serpentine res_poly to their
hand values. The runner prints one line for each test file as
it finishes, with its counts of passed, failed and listed tests, and the
details of an unlisted failure only. It keeps the whole transcript in
`build/test/results.txt`. A test that fails and is listed
in `signoff/pending` as `tests:NAME` is reported as a listed miss and does
not fail the run. A listed test that passes does, so that its row is removed.
