# ==============================================================================
# design_point.py : design data, its file and the bench network
# ==============================================================================

import functools
import json
import math
import subprocess
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import device as dev
from . import network as net

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "analysis" / "design_point.json"
BENCH_NETWORK = ROOT / "benches" / "bench_network.sp"


class DesignPointError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout figures of the RF transistor
# ------------------------------------------------------------------------------

RF_NFET_SCRIPT = """
lappend auto_path [lindex $argv 0]
package require atilay
lassign [lrange $argv 1 end] w l nf bus
set p [atilay::rf_nfet_params [list w $w l $l nf $nf bus $bus]]
puts "name = [dict get $p name]"
puts "rg_ohm = [dict get [atilay::rf_nfet_rg $p] total]"
foreach finger [atilay::rf_nfet_diffusion $p] {
    puts "diffusion = $finger"
}
"""


@dataclass(frozen=True)
class RfNfet:
    name: str                 # cell name
    rg: float                 # Ohm, contacts at both ends
    diffusion: tuple          # (ad, as, pd, ps) of each finger, um2 and um


def _procedure(name, script, arguments):
    """Standard output of a layout procedure run under tclsh; a missing
    tclsh, a time-out or an error of the procedure stops."""
    command = ["tclsh", "/dev/stdin", str(ROOT / "layout"), *arguments]
    try:
        result = subprocess.run(command, input=script, capture_output=True, text=True,
                                timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise DesignPointError(f"design point: tclsh could not run the {name} procedure: "
                               f"{error}") from None
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or ["(no message)"]
        raise DesignPointError(f"design point: the {name} procedure stopped: {lines[0]}")
    return result.stdout


@functools.lru_cache(maxsize=None)
def _rf_nfet(w, l, fingers, bus):
    output = _procedure("rf_nfet", RF_NFET_SCRIPT,
                        [f"{w:.3f}", f"{l:.3f}", str(fingers), f"{bus:.3f}"])
    names, rg, diffusion = [], [], []
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        try:
            if key == "name":
                names.append(value)
            elif key == "rg_ohm":
                rg.append(float(value))
            elif key == "diffusion":
                diffusion.append(tuple(float(v) for v in value.split()))
        except ValueError:
            raise DesignPointError(f"design point: the rf_nfet procedure printed {line!r}") from None
    if len(names) != 1 or len(rg) != 1 or len(diffusion) != fingers \
            or any(len(f) != 4 for f in diffusion):
        raise DesignPointError(f"design point: the rf_nfet procedure gave {len(names)} names, "
                               f"{len(rg)} gate resistances and {len(diffusion)} of {fingers} "
                               "fingers")
    return RfNfet(names[0], rg[0], tuple(diffusion))


def rf_nfet(fet):
    """Cell name, gate resistance and finger diffusion of a Fet drawn by
    atilay::rf_nfet."""
    return _rf_nfet(round(fet.w, 3), round(fet.l, 3), fet.fingers, round(fet.bus, 3))


# ------------------------------------------------------------------------------
# Netlist of the mirror primitive
# ------------------------------------------------------------------------------

MIRROR_SCRIPT = """
lappend auto_path [lindex $argv 0]
package require atilay
set p [atilay::mirror_params [lrange $argv 1 end]]
puts [atilay::mirror_netlist $p [atilay::mirror_geometry $p]]
"""


@functools.lru_cache(maxsize=None)
def _mirror_cell(device, w, l, ratio, units, bus):
    output = _procedure("mirror", MIRROR_SCRIPT,
                        ["device", device, "w", f"{w:.3f}", "l", f"{l:.3f}", "ratio", str(ratio),
                         "units", str(units), "bus", f"{bus:.3f}"])
    names = [line.split()[1] for line in output.splitlines()
             if line.startswith(".subckt ") and len(line.split()) == 6]
    if len(names) != 1 or ".ends" not in output:
        raise DesignPointError("design point: the mirror procedure wrote no subcircuit")
    return names[0], output


def mirror_cell(mirror):
    """Cell name and netlist (ports IN OUT S B) of a Mirror drawn by atilay::mirror."""
    return _mirror_cell(mirror.device, round(mirror.w, 3), round(mirror.l, 3), mirror.ratio,
                        mirror.units, round(mirror.bus, 3))


# ------------------------------------------------------------------------------
# Cells of the LNA
# ------------------------------------------------------------------------------

CELL_SCRIPT = """
lappend auto_path [lindex $argv 0]
package require atilay
set kind [lindex $argv 1]
set p [atilay::${kind}_params [lrange $argv 2 end]]
switch -- $kind {
    rf_nfet   {set text [atilay::rf_nfet_netlist $p [atilay::rf_nfet_rg $p]]}
    res_poly  {set text [atilay::res_poly_netlist $p [atilay::res_poly_geometry $p] \\
                             [atilay::res_poly_value $p]]}
    mim_decap {set text [atilay::mim_decap_netlist $p]}
}
puts "name = [dict get $p name]"
puts $text
"""


@functools.lru_cache(maxsize=None)
def _cell(kind, arguments):
    """Name and netlist of a cell as its procedure writes them."""
    output = _procedure(kind, CELL_SCRIPT, [kind, *arguments])
    first, _, text = output.partition("\n")
    key, _, name = first.partition(" = ")
    if key != "name" or not name or f".subckt {name} " not in text:
        raise DesignPointError(f"design point: the {kind} procedure wrote no subcircuit")
    return name, text


def fet_cell(fet):
    return _cell("rf_nfet", ("w", f"{fet.w:.3f}", "l", f"{fet.l:.3f}", "nf", str(fet.fingers),
                             "bus", f"{fet.bus:.3f}"))


def pocket_cell(fet):
    """The deep n-well pocket around an rf_nfet cell: ports D G S B NW, the
    body on the pocket's inner ring and the n-well ring on NW."""
    inner, text = fet_cell(fet)
    name = f"{inner}_dnw"
    return name, (f"{text}\n* {name} : {inner} in a deep n-well pocket, body B, n-well NW\n"
                  f".subckt {name} D G S B NW\nX1 D G S B {inner}\n.ends {name}\n")


def resistor_cell(r):
    return _cell("res_poly", ("w", f"{r.w:.3f}", "l", f"{r.l:.3f}", "segments", str(r.series),
                              "strings", str(r.parallel), "bus", f"{r.bus:.3f}"))


def decap_cell(decap):
    return _cell("mim_decap", ("w", f"{decap.w:.3f}", "l", f"{decap.l:.3f}",
                               "rows", str(decap.rows), "cols", str(decap.cols)))


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def replica_bus(bus, ratio):
    """A bus the ratio narrower, on the 0.005 um grid."""
    return round(bus / ratio / 0.005) * 0.005

@dataclass(frozen=True)
class Fet:
    w: float                  # um, finger width
    l: float                  # um
    fingers: int
    bus: float = 0.6          # um, met2 drain and source buses


@dataclass(frozen=True)
class Resistor:
    """Kit res_high_po segments, 'parallel' strings of 'series' segments."""
    w: float                  # um
    l: float                  # um
    series: int = 1
    parallel: int = 1
    bus: float = 2.0          # um, met1 end buses


@dataclass(frozen=True)
class Decap:
    """The decoupling form of mim_array: rows by cols units of w by l."""
    w: float                  # um
    l: float                  # um
    rows: int
    cols: int

    @property
    def count(self):
        return self.rows * self.cols


@dataclass(frozen=True)
class Mirror:
    """The mirror primitive: 'units' input units and ratio times as many
    output units, each of two fingers of w by l."""
    device: str               # n or p
    w: float                  # um
    l: float                  # um
    ratio: int
    units: int = 1
    bus: float = 0.6          # um


@dataclass(frozen=True)
class Design:
    m1: Fet
    m2: Fet
    ratio: int                # M1 fingers over replica fingers
    current: float            # A, M1 drain current with ideal mirrors, ratio times the replica's
    mirror_n: Mirror          # IREF into its input, its output into mirror_p's input
    mirror_p: Mirror          # its output into VCAS and the replica
    rl: Resistor
    shift: Resistor
    decouple_vcas: Decap      # VCAS to VSS
    decouple_vbias: Decap     # VBIAS to VSS
    c_tune: float             # F
    c_block: float            # F
    c_coupling: float         # F, layout budget from OUT to IN
    c_load: float             # F, bench load at OUT

    @property
    def replica(self):
        """Replica current with ideal mirrors."""
        return self.current / self.ratio

    @property
    def iref(self):
        """Current into the IREF pin."""
        return self.replica / (self.mirror_n.ratio * self.mirror_p.ratio)

    # The replica's buses are the ratio narrower, so that they carry M1's
    # and M2's current density.
    @property
    def m1r(self):
        return Fet(self.m1.w, self.m1.l, self.m1.fingers // self.ratio,
                   replica_bus(self.m1.bus, self.ratio))

    @property
    def m2r(self):
        return Fet(self.m2.w, self.m2.l, self.m2.fingers // self.ratio,
                   replica_bus(self.m2.bus, self.ratio))

    def check(self):
        for name in ("m1", "m2"):
            fet = getattr(self, name)
            if not isinstance(fet.fingers, int) or fet.fingers < self.ratio \
                    or fet.fingers % self.ratio:
                raise DesignPointError(f"design point: {name} fingers = {fet.fingers!r} is not a multiple "
                                 f"of the ratio {self.ratio}")
            try:
                dev.Request(name, fet.w, fet.l, fet.fingers, 1e-3).check()
            except dev.DeviceError as error:
                raise DesignPointError(f"design point: {error}") from None
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise DesignPointError(f"design point: ratio = {self.ratio!r} must be a count of 1 or more")
        for name, device in (("mirror_n", "n"), ("mirror_p", "p")):
            mirror = getattr(self, name)
            if mirror.device != device:
                raise DesignPointError(f"design point: {name} device = {mirror.device!r} is not "
                                       f"{device}")
            mirror_cell(mirror)
        for name in ("rl", "shift"):
            r = getattr(self, name)
            if not (r.w >= 0.35 and r.l >= 0.5 and r.series >= 1 and r.parallel >= 1):
                raise DesignPointError(f"design point: {name} = {r} lies outside w >= 0.35 um, l >= 0.5 um")
        for name in ("decouple_vcas", "decouple_vbias"):
            decap = getattr(self, name)
            if not (decap.w >= 2 and decap.l >= 2 and isinstance(decap.rows, int)
                    and isinstance(decap.cols, int) and decap.rows >= 1 and decap.cols >= 1):
                raise DesignPointError(f"design point: {name} = {decap} lies outside 2 um and "
                                       "1 unit")
        for name in ("current", "c_tune", "c_block", "c_load"):
            if not getattr(self, name) > 0:
                raise DesignPointError(f"design point: {name} = {getattr(self, name)!r} must be positive")
        if not self.c_coupling >= 0:
            raise DesignPointError(f"design point: c_coupling = {self.c_coupling!r} must not be negative")
        return self

    def halved(self):
        """M1 with half its fingers and the replica kept: half the current."""
        m1 = Fet(self.m1.w, self.m1.l, self.m1.fingers // 2, replica_bus(self.m1.bus, 2))
        return replace(self, m1=m1, ratio=self.ratio // 2, current=self.current / 2)

    def to_dict(self):
        return asdict(self)


def design_of(data):
    """A Design from the dict of design_point.json; a missing or garbled key stops."""
    try:
        parts = {}
        for key, kind in (("m1", Fet), ("m2", Fet), ("rl", Resistor), ("shift", Resistor),
                          ("decouple_vcas", Decap), ("decouple_vbias", Decap),
                          ("mirror_n", Mirror), ("mirror_p", Mirror)):
            parts[key] = kind(**data[key])
        for key in ("ratio",):
            parts[key] = data[key]
        for key in ("current", "c_tune", "c_block", "c_coupling", "c_load"):
            parts[key] = float(data[key])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignPointError(f"design point: design is garbled ({type(error).__name__}: {error})") from None
    return Design(**parts).check()


# ------------------------------------------------------------------------------
# Design point file
# ------------------------------------------------------------------------------

def load(path=COMMITTED):
    """Data, design and halved design of a design point file; a missing or
    garbled file stops."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DesignPointError(f"design point: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DesignPointError(f"design point: {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignPointError(f"design point: {path} holds no table")
    for key in ("design", "predictions", "closing", "halved", "corners", "mismatch"):
        if key not in data:
            raise DesignPointError(f"design point: {path} has no {key}")
    try:
        design = design_of(data["design"])
        halved = design_of(data["halved"]["design"])
    except (DesignPointError, KeyError, TypeError) as error:
        raise DesignPointError(f"design point: {path}: {error}") from None
    for name in data["corners"]:
        for table in (data["predictions"], data["halved"]["predictions"]):
            if name not in table or "figures" not in table[name]:
                raise DesignPointError(f"design point: {path} has no predictions at {name}")
    return data, design, halved


def write(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Bench network
# ------------------------------------------------------------------------------

def bench_network(parts, c_tune=None, c_block=None, cin=0.0, gin=0.0):
    """The network of every LNA bench: the coil tuned by a shunt capacitor,
    the blocking capacitor to IN and the bias resistor at IN. Without c_tune
    the shunt capacitor is solved to resonate IN with cin."""
    network = net.Network("bench network", parts, cin=cin, gin=gin)
    value = parts.stated["c_block"] if c_block is None else c_block
    network.block = parts.capacitor("C_block", value)
    network.at_in.append(parts.resistor("R_bias", parts.stated["r_bias"]))
    if c_tune is None:
        return net.tune(network, "shunt", lambda c: parts.capacitor("C_tune", c),
                        *net.capacitor_range(parts))
    network.shunt.append(parts.capacitor("C_tune", c_tune))
    return network


def _si(value):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"),
                          (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "Meg")):
        if abs(value) < scale * 1000 or prefix == "Meg":
            return f"{value / scale:.6g}{prefix}"


def bench_network_deck(parts, design):
    """benches/bench_network.sp, from the stated parts and the design point's
    tuning and blocking capacitors."""
    stated = parts.stated
    omega = parts.omega
    return "\n".join([
        "* " + "=" * 78,
        "* bench_network.sp : coil, tuning and gate feed of every LNA bench",
        "* " + "=" * 78,
        "* Generated by python -m analysis design from analysis/inputs.toml and the",
        "* design point; edit those, not this file.",
        "* The bench drives the coil's EMF at port emf against ground, which is the",
        "* coil's cold end. Rcoil is noisy=0, so a bench counts the source noise as",
        f"* 4 k 290 K Rcoil itself. Every capacitor has {stated['esl'] * 1e9:g} nH in series and an",
        f"* ESR of X/{stated['q_cap']:g} at {omega / (2 * math.pi) / 1e6:g} MHz or "
        f"{stated['esr_floor'] * 1e3:g} mOhm, whichever is larger.",
        "* The default ctune is the design point's tuning.",
        "",
        f".subckt bench_network emf in vbias ctune={_si(design.c_tune)} "
        f"cblock={_si(design.c_block)} rbias={_si(stated['r_bias'])}",
        f".param w0     = {omega:.17g}",
        f".param esl    = {_si(stated['esl'])}",
        f".param qcap   = {stated['q_cap']:g}",
        f".param esrmin = {stated['esr_floor']:g}",
        ".param rtune  = {max(1/(w0*ctune)/qcap, esrmin)}",
        ".param rblock = {max(1/(w0*cblock)/qcap, esrmin)}",
        "",
        "* coil",
        f"Rcoil  emf      coil     {parts.coil_r:g} noisy=0",
        f"Lcoil  coil     tank     {_si(parts.coil_l)}",
        "",
        "* tuning capacitor across the coil",
        "Rtune  tank     tune_x   {rtune}",
        "Ltune  tune_x   tune_y   {esl}",
        "Ctune  tune_y   0        {ctune}",
        "",
        "* blocking capacitor to IN",
        "Rblock tank     block_x  {rblock}",
        "Lblock block_x  block_y  {esl}",
        "Cblock block_y  in       {cblock}",
        "",
        "* gate bias from VBIAS, thin-film resistor",
        "Rbias  vbias    in       {rbias}",
        ".ends bench_network",
        ""])
