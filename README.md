# atilay

## 1. Design

atilay is a Magic Tcl library of layout primitives for the SKY130 1.8 V
devices, and the 200 MHz low-noise amplifier of an on-coil receiver for a
4.7 T MRI scanner that is built from them. Each primitive is a Tcl procedure
that draws one Magic cell from named parameters on the kit's layers, labels
its ports on metal, and writes the SPICE subcircuit of what it drew. No kit
cell or kit generator is used. The library loads in Magic as
`package require atilay` with `layout/` on the `auto_path`.

The first primitives are the RF transistor of the amplifier's input and
cascode devices and the p-tap guard ring around it. The amplifier, its bias
and the remaining primitives follow (section 6).

## 2. Set-up

Two commands build and check everything on a fresh machine with the tools of
section 3:

| Command | Result |
|---|---|
| `make` | builds every layout and netlist from source, then runs `signoff run` on each configuration |
| `make test` | builds the layouts and runs the Tcl tests |

Both first run `make setup`, which checks the tools that come with the
machine, installs the Debian packages of section 3 where they are missing,
and puts the packages of `requirements.txt` into `.venv`. `make layout`
builds alone, writing `build/mag`, `build/gds`, `build/netlist` (subcircuits)
and `build/report` (computed figures). `make pending` prints the open items.
CI runs `.ci/run`, which runs `make test`, builds, runs `signoff run` on both
configurations, prints `signoff/pending` and fails when a run fails.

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
| Python 3 with venv | packages of `requirements.txt`, none yet (Debian package python3-venv) |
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
| `strap` | 0.5 um | met1 gate strap and bar width, at least 0.26 um |
| `bus` | 0.6 um | met2 source and drain bus width, at least 0.26 um |
| `ring` | 0.3 um | clearance of the own p-tap ring, at least 0.27 um |
| `name` | from the size | for example `rf_nfet_w2p00_l0p15_nf16` |

The ports are listed below.

| Port | Layer | Description |
|---|---|---|
| D | met2 | drain bus |
| G | met1 | gate bar, joined to both gate straps |
| S | met2 | source bus |
| B | met1 | own p-tap ring |

A parameter out of range stops the procedure with an error that names it,
before anything is drawn.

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
`cell`, `clearance` (1.0 um, at least 0.27 um), `width` (0.41 um), `net` and
`name` (the child's name with `_ptap`).

### 4.3 Built cells

Three sizes of rf_nfet are built, each inside a ptap_ring at 1 um clearance,
and signed off in `signoff/primitives.toml` with parasitics "rc". The first is
the amplifier's input device and the second its cascode. Their figures are
listed below. Area is from `signoff run signoff/primitives.toml`; rg by
simulation and ft are from its `rfnfet` bench at tt, on the extracted cells,
with each device held at 44 uA/um and Vds = vdd/2; the computed values are
from `make layout`.

| Cell | Fingers | Area (um2) | rg computed (Ohm) | rg lumped (Ohm) | rg simulated (Ohm) | ft (GHz) |
|---|---|---|---|---|---|---|
| rf_nfet_w2p00_l0p15_nf16_ptap | 16 x 2 um, L 0.15 um | 117.92 | 9.73 | 16.42 | 15.64 | 33.4 |
| rf_nfet_w2p00_l0p30_nf32_ptap | 32 x 2 um, L 0.30 um | 223.63 | 3.77 | 5.45 | 6.47 | 14.7 |
| rf_nfet_w2p00_l0p15_nf64_ptap | 64 x 2 um, L 0.15 um | 304.71 | 3.63 | 5.31 | 5.65 | 34.8 |

## 5. Sign-off status

The verdicts of the last full run are below (`.ci/run`, section 2).

| Configuration | Verdict |
|---|---|
| signoff/primitives.toml | SIGNOFF OPEN: drc, lvs and pex pass for the three cells; the mirror and resistor rows wait for their primitives |
| signoff/lna.toml | SIGNOFF OPEN: the amplifier is declared with no layout or schematic, so every row runs and stands open |

Open items, each own test case that misses, and their reasons are in
`signoff/pending`. Two own cases miss at present. The extracted input device
reads 15.6 Ohm of gate resistance against the 9.73 Ohm of the finger line,
because of the lumped extraction of section 4.1. The off-chip input network
of the plan, with parts of realistic Q, costs 4.0 dB on its own (section 6).

## 6. Low-noise amplifier

The amplifier is not built yet. Its specification, corners and rows are in
`signoff/lna.limits.toml`, and its design review in `doc/design_review.rst`.

Every LNA bench gives the off-chip parts a stated loss: the shunt inductor a
Q of 200 and the series capacitor a Q of 1000, both at 200 MHz. With these
losses the 100 kOhm step-up of the plan gives 4.0 dB from the input network
alone (`tests/cases/offchip_loss.sp`), so the step-up impedance is chosen
again, with the losses included, before the amplifier is sized.

## 7. Tests

`make test` runs every `tests/tcl/*.test` file in a Magic of its own. The
tests cover each out-of-range parameter of both procedures, a garbled
parameter list, the drawn ports and netlists, the gate resistance of the input
device against a calculation of its geometry, the reported gate resistance
against the extracted simulation within 25 %, and the off-chip network's
noise figure. A test that fails and is listed in `signoff/pending` as
`tests:NAME` is reported as a listed miss and does not fail the run. A listed
test that passes does, so that its row is removed.
