# ==============================================================================
# network.py : input networks with stated off-chip losses
# ==============================================================================
# Every part is a one-port at the circuit temperature whose thermal noise is
# 4 k T Re(Z). The coil's 1.7 Ohm is counted at 290 K, as the benches count
# it. The ladder is: coil and the parts in its loop (the branch) to node T,
# shunt parts at T, then an optional series part (the blocking capacitor) to
# IN with the parts at IN. The amplifier is a capacitance at IN with a noise
# voltage of 4 k 290 K Rn behind it.

import copy
import math
import re
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from .constants import BOLTZMANN, KELVIN, T0
from .note import db  # noqa: F401, re-exported for the study and the report



@dataclass(frozen=True)
class Part:
    name: str
    kind: str          # R, C or L
    value: float
    esr: float = 0.0
    esl: float = 0.0
    members: tuple = ()    # kind P: parts in parallel

    def impedance(self, omega):
        if self.kind == "P":
            return parallel(*(member.impedance(omega) for member in self.members))
        if self.kind == "R":
            return complex(self.value)
        if self.kind == "L":
            return complex(self.esr, omega * self.value)
        return complex(self.esr, omega * self.esl - 1 / (omega * self.value))


class Parts:
    """Stated off-chip parts at the frequency of the inputs."""

    def __init__(self, inputs):
        self.omega = 2 * math.pi * inputs["source"]["frequency"]
        self.temp = inputs["source"]["temp"] + KELVIN
        self.stated = inputs["parts"]
        self.coil_r = inputs["source"]["coil_r"]
        self.coil_l = inputs["source"]["coil_l"]

    def capacitor(self, name, value):
        esr = max(1 / (self.omega * value) / self.stated["q_cap"], self.stated["esr_floor"])
        return Part(name, "C", value, esr=esr, esl=self.stated["esl"])

    def inductor(self, name, value):
        return Part(name, "L", value, esr=self.omega * value / self.stated["q_ind"])

    def resistor(self, name, value):
        return Part(name, "R", value)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def coil_equivalent(r, l, omega):
    """Parallel resistance and inductance of a series R and L."""
    x = omega * l
    return (r * r + x * x) / r, (r * r + x * x) / (omega * x)


@dataclass
class Network:
    name: str
    parts: Parts
    loop: list = field(default_factory=list)        # in series with the coil
    shunt: list = field(default_factory=list)       # at node T
    block: Part = None                              # from T to IN
    at_in: list = field(default_factory=list)       # at IN
    cin: float = 0.0                                # amplifier input capacitance
    gin: float = 0.0                                # its input conductance, noiseless

    # impedances at the frequency of the inputs
    def _z(self, part):
        return part.impedance(self.parts.omega)

    def branch(self):
        return complex(self.parts.coil_r, self.parts.omega * self.parts.coil_l) + \
            sum(self._z(p) for p in self.loop)

    def rp(self):
        """Parallel resistance of the branch: the step-up that the network makes."""
        z = self.branch()
        return abs(z) ** 2 / z.real

    def _y_amp(self):
        return self.gin + 1j * self.parts.omega * self.cin

    def _y_t(self):
        return 1 / self.branch() + sum(1 / self._z(p) for p in self.shunt)

    def _y_in(self):
        return self._y_amp() + sum(1 / self._z(p) for p in self.at_in)

    def source_admittance(self):
        """Admittance that the network presents at IN, the amplifier left out."""
        y_parts = sum(1 / self._z(p) for p in self.at_in)
        if self.block is None:
            return self._y_t() + y_parts
        return 1 / (1 / self._y_t() + self._z(self.block)) + y_parts

    def admittance(self):
        return self.source_admittance() + self._y_amp()

    # transfers to v(IN): a current into T, a current into IN, a voltage in
    # series with the blocking part
    def _transfers(self):
        if self.block is None:
            h = 1 / (self._y_t() + self._y_in())
            return h, h, None
        z_b = self._z(self.block)
        z_in = 1 / self._y_in()
        z_t = 1 / self._y_t()
        h_t = 1 / (self._y_t() + 1 / (z_b + z_in)) * z_in / (z_b + z_in)
        h_in = 1 / (self._y_in() + 1 / (z_b + z_t))
        h_b = z_in / (z_t + z_b + z_in)
        return h_t, h_in, h_b

    def terms(self, rn=0.0):
        """Each part's share of F - 1, and the amplifier's, at the frequency."""
        h_t, h_in, h_b = self._transfers()
        z_br = self.branch()
        temp = self.parts.temp
        coil = abs(h_t / z_br) ** 2 * self.parts.coil_r * T0
        shares = {}
        for part in self.loop:
            shares[part.name] = abs(h_t / z_br) ** 2 * self._z(part).real * temp / coil
        for part in self.shunt:
            shares[part.name] = abs(h_t) ** 2 * (1 / self._z(part)).real * temp / coil
        if self.block is not None:
            shares[self.block.name] = abs(h_b) ** 2 * self._z(self.block).real * temp / coil
        for part in self.at_in:
            shares[part.name] = abs(h_in) ** 2 * (1 / self._z(part)).real * temp / coil
        if rn:
            shares["amplifier"] = rn * T0 / coil
        return shares

    def noise_factor(self, rn=0.0):
        return 1 + sum(self.terms(rn).values())

    def transfer(self):
        """v(IN) over the coil EMF, complex."""
        h_t = self._transfers()[0]
        return h_t / self.branch()

    def gain(self):
        return abs(self.transfer())

    def open_transfer(self):
        """v(IN) over the coil EMF with the amplifier taken away."""
        return replace(self, cin=0.0, gin=0.0).transfer()

    def at(self, frequency):
        """The same parts, their ESR kept, at another frequency."""
        parts = copy.copy(self.parts)
        parts.omega = 2 * math.pi * frequency
        return replace(self, parts=parts)


# ------------------------------------------------------------------------------
# Tuning and step-up
# ------------------------------------------------------------------------------

def _solve(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-22, rtol=1e-12, maxiter=200)
    except ValueError:
        raise ValueError(f"network: no {what} between {low:g} and {high:g}") from None


def tune(network, slot, make, low, high):
    """Set the part of the list 'slot' named by make() so that IN is resonant."""
    items = getattr(network, slot)
    index = len(items)
    items.append(None)

    def residue(value):
        items[index] = make(value)
        return network.admittance().imag

    value = _solve(residue, low, high, f"{slot} value that resonates IN")
    items[index] = make(value)
    return network


def capacitor_range(parts):
    # below the part's own resonance, with room for the ESL
    return 1e-16, 0.5 / (parts.omega ** 2 * parts.stated["esl"])


def tuned_coil(parts, cin=0.0, feed=None):
    """The coil tuned by a shunt capacitor; feed 'block' adds the blocking
    capacitor and the bias resistor, feed 'coil' the bias through the coil."""
    network = Network("tuned coil", parts, cin=cin)
    if feed == "block":
        network.name = "tuned coil, blocking capacitor and bias resistor"
        network.block = parts.capacitor("C_block", parts.stated["c_block"])
        network.at_in.append(parts.resistor("R_bias", parts.stated["r_bias"]))
    elif feed == "coil":
        network.name = "tuned coil, bias through the coil"
        # the bias resistor feeds the cold end, across the bypass capacitor
        members = (parts.capacitor("C_bypass", parts.stated["c_bypass"]),
                   parts.resistor("R_bias", parts.stated["r_bias"]))
        network.loop.append(Part("C_bypass", "P", 0.0, members=members))
    elif feed is not None:
        raise ValueError(f"network: unknown feed {feed!r}")
    return tune(network, "shunt", lambda c: parts.capacitor("C_tune", c),
                *capacitor_range(parts))


def _stepped(network, make, low, high, rp):
    network.loop.append(None)

    def residue(value):
        network.loop[-1] = make(value)
        return network.rp() - rp

    value = _solve(residue, low, high, f"series part for Rp = {rp:g} Ohm")
    network.loop[-1] = make(value)
    return network


def series_inductor(parts, rp, cin=0.0):
    """A series inductor of Q_L raises Rp, and a shunt capacitor tunes."""
    own = coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)[0]
    if rp < own:
        raise ValueError(f"network: a series inductor cannot give {rp:g} Ohm, under {own:.1f}")
    network = Network("series inductor, shunt capacitor", parts, cin=cin)
    _stepped(network, lambda l: parts.inductor("L_series", l), 0.0, 1e-5, rp)
    return tune(network, "shunt", lambda c: parts.capacitor("C_tune", c),
                *capacitor_range(parts))


def series_capacitor(parts, rp, cin=0.0):
    """Below the coil's own Rp a series capacitor lowers it, and a shunt
    capacitor tunes. Above it the series capacitor overturns the branch's
    reactance and a shunt inductor tunes (the first plan)."""
    own = coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)[0]
    omega = parts.omega
    # series capacitance at which the branch has no reactance
    zero = 1 / (omega ** 2 * (parts.coil_l + parts.stated["esl"]))
    network = Network("series capacitor", parts, cin=cin)
    make = lambda c: parts.capacitor("C_series", c)
    if rp < own:
        network.name = "series capacitor, shunt capacitor"
        _stepped(network, make, zero * (1 + 1e-9), 1e-6, rp)
        return tune(network, "shunt", lambda c: parts.capacitor("C_tune", c),
                    *capacitor_range(parts))
    network.name = "series capacitor, shunt inductor"
    _stepped(network, make, 1e-16, zero * (1 - 1e-9), rp)
    return tune(network, "shunt", lambda l: parts.inductor("L_shunt", l), 1e-10, 1e-3)


def best(results):
    """The entry of least noise factor among (label, factor) pairs."""
    if not results:
        raise ValueError("network: nothing to choose from")
    for label, value in results:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"network: {label} has no noise factor")
    return min(results, key=lambda item: item[1])


def step_up(parts, rp, cin=0.0):
    """Every network that presents Rp, tuned at IN."""
    own = coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)[0]
    if abs(rp - own) < 1e-6 * own:
        return [tuned_coil(parts, cin)]
    if rp < own:
        return [series_capacitor(parts, rp, cin)]
    return [series_inductor(parts, rp, cin), series_capacitor(parts, rp, cin)]


# ------------------------------------------------------------------------------
# SPICE deck of a network, for the cross-check with ngspice .noise
# ------------------------------------------------------------------------------

def _spice_part(part, a, b, lines):
    name = re.sub(r"[^A-Za-z0-9]", "", part.name)
    if part.kind == "P":
        for member in part.members:
            _spice_part(member, a, b, lines)
    elif part.kind == "R":
        lines.append(f"R{name} {a} {b} {part.value:.12g}")
    elif part.kind == "L":
        lines.append(f"L{name} {a} {name}_x {part.value:.12g}")
        lines.append(f"R{name}_esr {name}_x {b} {part.esr:.12g}")
    else:
        lines.append(f"R{name}_esr {a} {name}_x {part.esr:.12g}")
        lines.append(f"L{name}_esl {name}_x {name}_y {part.esl:.12g}")
        lines.append(f"C{name} {name}_y {b} {part.value:.12g}")


def netlist(network):
    """A deck that prints nf_db (network alone), gain and the IN impedance."""
    parts = network.parts
    frequency = parts.omega / (2 * math.pi)
    lines = [f"{network.name}: network alone, noiseless probe at IN",
             f".temp {parts.temp - KELVIN:.6g}",
             "Vemf emf 0 dc 0 ac 1",
             f"Rcoil emf c0 {parts.coil_r:.12g} noisy=0",
             f"Lcoil c0 n0 {parts.coil_l:.12g}"]
    node = "n0"
    for index, part in enumerate(network.loop):
        _spice_part(part, node, f"n{index + 1}", lines)
        node = f"n{index + 1}"
    lines.append(f"Vloop {node} t 0")
    for part in network.shunt:
        _spice_part(part, "t", "0", lines)
    if network.block is not None:
        _spice_part(network.block, "t", "in", lines)
    else:
        lines.append("Vgate t in 0")
    for part in network.at_in:
        _spice_part(part, "in", "0", lines)
    if network.cin:
        lines.append(f"Camp in 0 {network.cin:.12g}")
    lines += [
        ".control",
        f"noise v(in) Vemf lin 1 {frequency:.12g} {frequency:.12g} 1",
        f"let nf = 10*log10(1 + inoise_spectrum^2/(4*{BOLTZMANN:.9g}*{T0}*{parts.coil_r:.12g}))",
        'echo "nf_db = $&nf"',
        f"ac lin 1 {frequency:.12g} {frequency:.12g}",
        "let gain = mag(v(in))",
        'echo "gain = $&gain"',
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"
