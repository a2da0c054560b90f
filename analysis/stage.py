# ==============================================================================
# stage.py : the cascode stage, its bias and its hand model
# ==============================================================================
# M1 (gate IN, drain X) and the cascode M2 (gate VCAS, drain OUT) with the
# load RL from VDDA. IREF is sourced into the diode input of the nfet mirror,
# whose output pulls on the input of the pfet mirror (node PM); the pfet
# mirror's output pushes the replica current into VCAS, through the level
# shift R_shift to VBIAS, then through the replica cascode M2r and the
# replica M1r. VBIAS is M1r's gate and reaches IN through the off-chip bias
# resistor. M1r and M2r are M1 and M2 scaled down by the ratio at the same
# finger geometry, so M1r's drain sits at M1's drain voltage and M1 carries
# the ratio times the replica current.

import copy
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import constants
from . import corners as corner_set
from . import design_point as dp
from . import device as dev
from . import network as net
from . import note
from . import spice

RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class StageError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------------------

def fet_lines(name, fet, d, g, s, b):
    """One kit device a finger, with the diffusion that rf_nfet draws for it."""
    diffusion = dp.rf_nfet(fet).diffusion
    return [f"X{name}_{k} {d} {g} {s} {b} {dev.DEVICE} w={fet.w:.6g} l={fet.l:.6g}"
            f"{dev.diffusion_text(diffusion[k - 1])}"
            for k in range(1, fet.fingers + 1)]


def resistor_lines(name, r, a, b, body):
    lines = []
    for p in range(1, r.parallel + 1):
        node = a
        for s in range(1, r.series + 1):
            end = b if s == r.series else f"{name}_{p}_{s}"
            lines.append(f"X{name}_{p}_{s} {node} {end} {body} {RESISTOR} "
                         f"w={r.w:.6g} l={r.l:.6g}")
            node = end
    return lines


def mim_lines(name, decap, top, bottom):
    """One kit device a unit of a decoupling cell."""
    return [f"X{name}_{k} {top} {bottom} {CAPACITOR} w={decap.w:.6g} l={decap.l:.6g}"
            for k in range(1, decap.count + 1)]


def mirror_text(design):
    """Subcircuits of the two mirror cells, as the mirror primitive writes them."""
    return "".join(dp.mirror_cell(m)[1] for m in (design.mirror_n, design.mirror_p))


def subcircuit(design, mirrors=True):
    """The mirror cells and the stage as a subcircuit on the pins of the LNA.
    Without the mirrors, the stage alone as lna_replica, with VCAS as a pin
    in IREF's place and no VDDB."""
    m1r, m2r = design.m1r, design.m2r
    if mirrors:
        lines = [mirror_text(design), ".subckt lna_stage in out vbias iref vdda vddb vss"]
    else:
        lines = [".subckt lna_replica in out vbias vcas vdda vss"]
    lines += fet_lines("M1", design.m1, "x", "in", "vss", "vss")
    lines += fet_lines("M2", design.m2, "out", "vcas", "x", "vss")
    lines += resistor_lines("RL", design.rl, "vdda", "out", "vss")
    lines += resistor_lines("RS", design.shift, "vcas", "vbias", "vss")
    lines += fet_lines("MR2", m2r, "vbias", "vcas", "xr", "vss")
    lines += fet_lines("MR1", m1r, "xr", "vbias", "vss", "vss")
    if mirrors:
        lines.append(f"XMN iref pm vss vss {dp.mirror_cell(design.mirror_n)[0]}")
        lines.append(f"XMP pm vcas vddb vddb {dp.mirror_cell(design.mirror_p)[0]}")
    lines += mim_lines("CC", design.decouple_vcas, "vcas", "vss")
    lines += mim_lines("CB", design.decouple_vbias, "vbias", "vss")
    lines.append(f".ends {'lna_stage' if mirrors else 'lna_replica'}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Resistors at a corner
# ------------------------------------------------------------------------------

def resistors(kit_root, corner, design, folder, frequency):
    """Value of RL and R_shift at their bias currents, and RL's admittance at
    the frequency seen from OUT with VDDA grounded."""
    lines = [f"resistors at {corner.name}", corner_set.header(kit_root, corner)]
    for name, r, current in (("rl", design.rl, design.current),
                             ("shift", design.shift, design.replica)):
        lines += resistor_lines(name.upper(), r, f"{name}_a", f"{name}_b", "0")
        lines.append(f"V{name} {name}_a 0 0")
        lines.append(f"I{name} 0 {name}_b dc {current:.9g}")
    lines += ["Vac ac_b 0 dc 0 ac 1"]
    lines += resistor_lines("RA", design.rl, "0", "ac_b", "0")
    lines += [".control", "op",
              "let r_rl = v(rl_b)/i(vrl)", 'echo "r_rl = $&r_rl"',
              "let r_shift = v(shift_b)/i(vshift)", 'echo "r_shift = $&r_shift"',
              f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "let yr = -real(i(vac))", "let yi = -imag(i(vac))",
              'echo "y_rl_re = $&yr"', 'echo "y_rl_im = $&yi"',
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(folder))
    values = {name: spice.value(log, name) for name in ("r_rl", "r_shift", "y_rl_re", "y_rl_im")}
    for key, value in values.items():
        if not math.isfinite(value) or (key.startswith("r_") and value <= 0):
            raise StageError(f"stage: {key} reads {value} in {log}")
    return values


# ------------------------------------------------------------------------------
# Cascode gate at a corner
# ------------------------------------------------------------------------------

def vcas_admittance(kit_root, corner, design, folder, frequency):
    """Admittance from VCAS to AC ground of everything on it but M2: the pfet
    mirror's output, R_shift into the replica and VBIAS's decoupling, and
    VCAS's decoupling. M2's gate draws no DC current, so the bias network
    settles alone where it does in the stage."""
    lines = [f"cascode gate at {corner.name}", corner_set.header(kit_root, corner),
             mirror_text(design),
             f"Vdd vddb 0 {corner.vdd:g}",
             f"Iref vddb iref dc {design.iref:.9g}",
             f"XMN iref pm 0 0 {dp.mirror_cell(design.mirror_n)[0]}",
             f"XMP pm vcas vddb vddb {dp.mirror_cell(design.mirror_p)[0]}"]
    lines += resistor_lines("RS", design.shift, "vcas", "vbias", "0")
    lines += fet_lines("MR2", design.m2r, "vbias", "vcas", "xr", "0")
    lines += fet_lines("MR1", design.m1r, "xr", "vbias", "0", "0")
    lines += mim_lines("CC", design.decouple_vcas, "vcas", "0")
    lines += mim_lines("CB", design.decouple_vbias, "vbias", "0")
    lines += ["Iac 0 vcas dc 0 ac 1", ".option wnflag=1",
              ".control", f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "let y = 1 / v(vcas)", "let yr = real(y)", "let yi = imag(y)",
              'echo "y_vcas_re = $&yr"', 'echo "y_vcas_im = $&yi"',
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(folder))
    values = {name: spice.value(log, name) for name in ("y_vcas_re", "y_vcas_im")}
    for key, value in values.items():
        if not math.isfinite(value):
            raise StageError(f"stage: {key} reads {value} in {log}")
    return values


# ------------------------------------------------------------------------------
# The two mirrors at a corner
# ------------------------------------------------------------------------------

def mirror_fingers(text):
    """Instance names of the first input finger and the first output finger
    of a mirror subcircuit."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].startswith("XF") and words[2:4] == ["IN", "S"]:
            found.setdefault(words[1], words[0].lower())
    if set(found) != {"IN", "OUT"}:
        raise StageError("stage: a mirror netlist has no input or no output finger")
    return found["IN"], found["OUT"]


def mirrors(kit_root, corner, design, folder, vcas, iref=None):
    """The nfet and pfet mirrors at a corner with IREF into the nfet input and
    the pfet output held at VCAS: the replica current, the IREF pin's room to
    VDDB, the current drawn from the supply (IREF counted once) and the
    Vds - Vdsat of an input and an output finger of each mirror."""
    iref = design.iref if iref is None else iref
    lines = [f"mirrors at {corner.name}", corner_set.header(kit_root, corner),
             mirror_text(design),
             f"Vdd vddb 0 {corner.vdd:g}",
             f"Iref vddb iref dc {iref:.9g}",
             f"XMN iref pm 0 0 {dp.mirror_cell(design.mirror_n)[0]}",
             f"XMP pm vcas vddb vddb {dp.mirror_cell(design.mirror_p)[0]}",
             f"Vcas vcas 0 dc {vcas:.9g}",
             ".option reltol=1e-5",
             ".control", "op",
             "let replica = i(vcas)", 'echo "mirror_replica = $&replica"',
             "let supply = -i(vdd)", 'echo "mirror_supply = $&supply"',
             'echo "mirror_iref = $&v(iref)"', 'echo "mirror_pm = $&v(pm)"']
    for side, mirror, device in (("n", design.mirror_n, "nfet"), ("p", design.mirror_p, "pfet")):
        inside, outside = mirror_fingers(dp.mirror_cell(mirror)[1])
        for role, finger in (("in", inside), ("out", outside)):
            lines.append(f"let vdsat = abs(@m.xm{side}.{finger}.msky130_fd_pr__{device}_01v8"
                         "[vdsat])")
            lines.append(f'echo "mirror_vdsat_{side}{role} = $&vdsat"')
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(folder))
    v = {name: spice.value(log, f"mirror_{name}")
         for name in ("replica", "supply", "iref", "pm", "vdsat_nin", "vdsat_nout",
                      "vdsat_pin", "vdsat_pout")}
    for key, value in v.items():
        if not math.isfinite(value):
            raise StageError(f"stage: mirror_{key} reads {value} in {log}")
    if not v["replica"] > 0:
        raise StageError(f"stage: the pfet mirror gives {v['replica']:.4g} A at {corner.name} "
                         f"({log})")
    vdd = corner.vdd
    return {
        "replica": v["replica"],
        "supply": v["supply"],
        "iref_pin": v["iref"],
        "pm": v["pm"],
        "room": vdd - v["iref"],
        "margin_nin": v["iref"] - v["vdsat_nin"],
        "margin_nout": v["pm"] - v["vdsat_nout"],
        "margin_pin": vdd - v["pm"] - v["vdsat_pin"],
        "margin_pout": vdd - vcas - v["vdsat_pout"],
    }


# ------------------------------------------------------------------------------
# Bias by hand
# ------------------------------------------------------------------------------

@dataclass
class Bias:
    corner: object
    vbias: float
    vcas: float
    x: float
    xr: float
    out: float
    current: float            # A, M1
    replica: float            # A, into VCAS from the pfet mirror
    devices: dict             # m1, m2, m1r, m2r: device.Data
    mirror: dict              # mirrors()
    r: dict                   # resistors()
    frequency: float          # Hz, of r's admittance and the device data
    iterations: int


def probe_request(label, fet, current, vds=None, vsb=0.0):
    """A device probe of a Fet with the diffusion that rf_nfet draws."""
    return dev.Request(label, fet.w, fet.l, fet.fingers, current, vds=vds, vsb=vsb,
                       diffusion=dp.rf_nfet(fet).diffusion)


def bias(kit_root, corner, design, folder, frequency, tolerance=2e-4, limit=12):
    """Node voltages and device data at a corner. The replica carries the
    pfet mirror's output at VCAS; each step moves M1's current by gm1 times
    its gate error, takes the drain voltages from the cascodes' gate-source
    voltages and the replica current from the mirrors at the new VCAS."""
    folder = Path(folder)
    r = resistors(kit_root, corner, design, folder / "resistors", frequency)
    replica = design.replica
    current = design.current
    x = xr = 0.35
    vbias = 0.75
    for step in range(1, limit + 1):
        out = corner.vdd - current * r["r_rl"]
        requests = [
            probe_request("m1r", design.m1r, replica, vds=xr),
            probe_request("m2r", design.m2r, replica, vds=max(vbias - xr, 0.02), vsb=xr),
            probe_request("m1", design.m1, current, vds=x),
            probe_request("m2", design.m2, current, vds=max(out - x, 0.02), vsb=x)]
        for request in requests:
            if request.vds is not None and request.vds <= 0.02:
                raise StageError(f"stage: {request.label} has no drain headroom at "
                                 f"{corner.name} (vds {request.vds:.3f} V)")
        data = dev.probe(kit_root, corner, requests, folder / "probe", frequency)
        vbias_new = data["m1r"]["vgs"]
        vcas = vbias_new + replica * r["r_shift"]
        xr_new = vcas - data["m2r"]["vgs"]
        x_new = vcas - data["m2"]["vgs"]
        current_new = current + data["m1"]["gm"] * (vbias_new - data["m1"]["vgs"])
        mirror = mirrors(kit_root, corner, design, folder / "mirrors", vcas)
        moved = max(abs(x_new - x), abs(xr_new - xr), abs(vbias_new - vbias),
                    abs(current_new - current) / data["m1"]["gm"],
                    abs(mirror["replica"] / replica - 1))
        x, xr, vbias, current = x_new, xr_new, vbias_new, current_new
        replica = mirror["replica"]
        if moved < tolerance:
            break
    else:
        raise StageError(f"stage: bias did not settle in {limit} steps at {corner.name}")
    r.update(vcas_admittance(kit_root, corner, design, folder / "vcas", frequency))
    return Bias(corner, vbias, vcas, x, xr, out, current, replica, data, mirror, r, frequency,
                step)


# ------------------------------------------------------------------------------
# Hand model at a corner
# ------------------------------------------------------------------------------

def y_of(data, x, t, omega):
    """Small-signal admittance, current into terminal x per volt on t."""
    c = data[f"c{x}{t}"]
    c = c if x == t else -c
    return complex(data[f"re{x}{t}"], omega * c)


def bench_network(parts, design, y_in, temp):
    """The bench network at a corner: the design's tuning and blocking
    capacitors, the parts at the corner temperature."""
    parts = copy.copy(parts)
    parts.temp = temp
    return dp.bench_network(parts, c_tune=design.c_tune, c_block=design.c_block,
                            cin=y_in.imag / parts.omega, gin=y_in.real)


# nodes of the small-signal model, in the order of its matrices
NODES = ("IN", "x", "OUT", "vcas")


@dataclass
class Model:
    design: dp.Design
    bias: Bias
    parts: object
    rg: float                  # Ohm, from the rf_nfet procedure
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    hand_only: dict = field(default_factory=dict)
    # F, a layout's capacitors: (node, node) with nodes of NODES, "ground"
    # standing for every net at AC ground
    wiring: dict = field(default_factory=dict)

    @property
    def frequency(self):
        return self.parts.omega / (2 * math.pi)

    def matrices(self, omega):
        d = self.bias.devices
        m1, m2 = d["m1"], d["m2"]
        cc = self.design.c_coupling
        scale = omega / (2 * math.pi * self.bias.frequency)
        y_rl = complex(self.bias.r["y_rl_re"], self.bias.r["y_rl_im"] * scale)
        y_out = y_rl + 1j * omega * self.design.c_load
        # the bias network and the decoupling at VCAS, taken as capacitive
        # away from the design frequency
        y_gate = complex(self.bias.r["y_vcas_re"], self.bias.r["y_vcas_im"] * scale)
        # nodes IN, X, OUT and VCAS; every bulk at AC ground
        y = np.zeros((4, 4), complex)
        y[0, 0] = y_of(m1, "g", "g", omega) + 1j * omega * cc
        y[0, 1] = y_of(m1, "g", "d", omega)
        y[0, 2] = -1j * omega * cc
        y[1, 0] = y_of(m1, "d", "g", omega)
        y[1, 1] = y_of(m1, "d", "d", omega) + y_of(m2, "s", "s", omega)
        y[1, 2] = y_of(m2, "s", "d", omega)
        y[1, 3] = y_of(m2, "s", "g", omega)
        y[2, 0] = -1j * omega * cc
        y[2, 1] = y_of(m2, "d", "s", omega)
        y[2, 2] = y_of(m2, "d", "d", omega) + y_out + 1j * omega * cc
        y[2, 3] = y_of(m2, "d", "g", omega)
        y[3, 1] = y_of(m2, "g", "s", omega)
        y[3, 2] = y_of(m2, "g", "d", omega)
        y[3, 3] = y_of(m2, "g", "g", omega) + y_gate
        for (a, b), c in self.wiring.items():
            if a not in NODES or (b not in NODES and b != "ground") or a == b:
                raise StageError(f"stage: no capacitor of the wiring can join {a} and {b}")
            i = NODES.index(a)
            y[i, i] += 1j * omega * c
            if b != "ground":
                j = NODES.index(b)
                y[j, j] += 1j * omega * c
                y[i, j] -= 1j * omega * c
                y[j, i] -= 1j * omega * c
        return y

    def amplifier(self, omega):
        """Voltage gain IN to OUT, node X over IN, and the input admittance."""
        y = self.matrices(omega)
        inner = np.linalg.solve(y[1:, 1:], -y[1:, 0])
        y_in = y[0, 0] + y[0, 1:] @ inner
        return inner[1], inner[0], y_in

    def solve(self):
        d = self.bias.devices
        m1, m2 = d["m1"], d["m2"]
        temp = self.bias.corner.temp + constants.KELVIN
        omega = self.parts.omega
        if abs(self.frequency / self.bias.frequency - 1) > 1e-12:
            raise StageError(f"stage: the parts are at {self.frequency:g} Hz and the device "
                             f"data at {self.bias.frequency:g} Hz")
        a_out, a_x, y_in = self.amplifier(omega)
        network = bench_network(self.parts, self.design, y_in, temp)
        h = network.transfer()
        h_open = network.open_transfer()
        y_s = network.source_admittance()
        gain = h * a_out

        # noise: currents injected between nodes, read at OUT
        y = self.matrices(omega)
        y[0, 0] += y_s
        z = np.linalg.inv(y)
        coil = 4 * constants.BOLTZMANN * constants.T0 * self.parts.coil_r * abs(gain) ** 2

        def share(density, a, b=None):
            transfer = z[2, a] - (z[2, b] if b is not None else 0)
            return density * abs(transfer) ** 2 / coil

        r_rl = self.bias.r["r_rl"]
        terms = dict(network.terms())
        terms["M1_channel"] = share(m1["s_id"], 1)
        terms["M1_flicker"] = share(m1["s_flicker"], 1)
        terms["M2_channel"] = share(m2["s_id"], 2, 1)
        terms["M2_flicker"] = share(m2["s_flicker"], 2, 1)
        terms["RL"] = share(4 * constants.BOLTZMANN * temp / r_rl, 2)
        self.terms = terms

        # hand-only: gate resistance, induced gate noise and its correlation
        hand = {"Rg": temp / constants.T0 * self.rg / (self.parts.coil_r * abs(h_open) ** 2)}
        device = note.Device(gm=m1["gm"], gdo=m1["gdo"], cgs=m1["cgs"])
        noise = note.Noise(gamma=m1.gamma, delta=4 / 3, c=0.395)
        y_src = y_s + y_in - 1j * omega * m1["cgs"]
        source_share = network.noise_factor() * (y_src.real / y_s.real)
        eq5 = note.eq5_terms(device, y_src, omega, noise, printed=False)
        hand["induced_gate"] = eq5["induced_gate"] * source_share
        hand["correlation"] = eq5["correlation"] * source_share
        self.hand_only = hand

        # isolation: a current into OUT with the EMF shorted
        isolation = 20 * math.log10(abs(z[2, 2] / z[0, 2]))
        excess = sum(terms.values())
        cin = y_in.imag / omega
        vdsat1, vdsat2 = m1["vdsat"], m2["vdsat"]
        vgs2 = m2["vgs"]
        self.figures = {
            "gain_db": 20 * math.log10(abs(gain)),
            "gain_in_db": 20 * math.log10(abs(h)),
            "stage_gain_db": 20 * math.log10(abs(a_out)),
            "excess": excess,
            "nf_db": note.db(1 + excess),
            "nf_all_db": note.db(1 + excess + sum(hand.values())),
            "isolation_db": isolation,
            "cin_ff": cin * 1e15,
            "gin_us": y_in.real * 1e6,
            "gm1_ms": m1["gm"] * 1e3,
            "cgs1_ff": m1["cgs"] * 1e15,
            "cgd1_ff": m1["cgd"] * 1e15,
            "cgg1_ff": m1["cgg"] * 1e15,
            "gm2_ms": m2["gm"] * 1e3,
            "current_ma": self.bias.current * 1e3,
            "iref_ma": self.design.iref * 1e3,
            "replica_ma": self.bias.replica * 1e3,
            "mirror_error": self.bias.replica / self.design.replica - 1,
            "bias_ma": self.bias.mirror["supply"] * 1e3,
            "idd_ma": (self.bias.current + self.bias.mirror["supply"]) * 1e3,
            "iref_room_v": self.bias.mirror["room"],
            "iref_pin_v": self.bias.mirror["iref_pin"],
            "pm_v": self.bias.mirror["pm"],
            "vbias": self.bias.vbias,
            "vcas": self.bias.vcas,
            "x": self.bias.x,
            "xr": self.bias.xr,
            "out": self.bias.out,
            "r_rl": r_rl,
            "r_shift": self.bias.r["r_shift"],
            "margin1": self.bias.x - vdsat1,
            "margin2": self.bias.out - self.bias.x - vdsat2,
            "margin_m1r": self.bias.xr - d["m1r"]["vdsat"],
            "margin_m2r": self.bias.vbias - self.bias.xr - d["m2r"]["vdsat"],
            **{f"margin_m{k}": self.bias.mirror[f"margin_{k}"]
               for k in ("nin", "nout", "pin", "pout")},
            "vdsat1": vdsat1,
            "vdsat2": vdsat2,
            "vgs2": vgs2,
            # headroom lines of the drain and gate sides
            "drain_line": (vdsat1 + 0.1) + (vdsat2 + 0.1) + self.design.current * r_rl,
            "gate_low": vdsat1 + 0.1 + vgs2,
            "reverse_path": (m2["gds"] / (m2["gm"] + m2["gmb"]) * omega * m1["cgd"]
                             * abs(z[0, 0])),
            "r_node": abs(z[0, 0]),
            "overdrive1": m1.overdrive,
            "gamma_gm1": m1.gamma_gm,
            "flicker_share1": m1.flicker_share,
        }
        # least Vds - Vdsat of the bias devices (the replica and both
        # mirrors), and of every device
        self.figures["margin_bias"] = min(v for k, v in self.figures.items()
                                          if k.startswith("margin_m"))
        self.figures["margin_least"] = min(self.figures["margin_bias"],
                                           self.figures["margin1"], self.figures["margin2"])
        return self


def gain_at(model, frequency):
    """Gain from the EMF to OUT at another frequency, parts kept."""
    omega = 2 * math.pi * frequency
    temp = model.bias.corner.temp + constants.KELVIN
    a_out, _, y_in = model.amplifier(omega)
    network = bench_network(model.parts, model.design, y_in, temp).at(frequency)
    network.cin, network.gin = y_in.imag / omega, y_in.real
    return 20 * math.log10(abs(network.transfer() * a_out))
