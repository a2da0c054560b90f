# ==============================================================================
# note.py : noise factor of the common-source LNA, after the note
# ==============================================================================
# Equation numbers are those of the technical note Common-Source LNA: Noise.
# Admittances are parallel-equivalent source admittances at the gate.

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .constants import EPSILON_0


@dataclass(frozen=True)
class Device:
    gm: float          # S
    gdo: float         # S, drain conductance at zero Vds
    cgs: float         # F
    rg: float = 0.0    # Ohm, gate resistance
    rs: float = 0.0    # Ohm, source resistance

    @property
    def alpha(self):
        return self.gm / self.gdo


@dataclass(frozen=True)
class Noise:
    gamma: float
    delta: float
    c: float           # |c|; the correlation is c = j|c|


def gate_conductance(device, omega):
    return (omega * device.cgs) ** 2 / (5 * device.gdo)


# ------------------------------------------------------------------------------
# Eq. (1), (33), (34)
# ------------------------------------------------------------------------------

def eq1(device, source, omega, noise):
    gs, bs = source.real, source.imag
    wc = omega * device.cgs
    gg = gate_conductance(device, omega)
    a, gm = device.alpha, device.gm
    return (1
            + a * noise.delta * wc ** 2 / (5 * gm * gs)
            + noise.gamma / (a * gm * gs) * ((gg + gs) ** 2 + (wc + bs) ** 2)
            + 2 * noise.c * math.sqrt(noise.delta * noise.gamma / 5)
            * wc / (gm * gs) * (wc + bs))


def g_opt(device, omega, noise):
    wc = omega * device.cgs
    return math.sqrt(device.alpha ** 2 * noise.delta * (1 - noise.c ** 2)
                     * wc ** 2 / (5 * noise.gamma))


def b_opt(device, omega, noise):
    wc = omega * device.cgs
    return -wc * (1 + device.alpha * noise.c * math.sqrt(noise.delta / (5 * noise.gamma)))


def optimum(device, omega, noise):
    return complex(g_opt(device, omega, noise), b_opt(device, omega, noise))


# ------------------------------------------------------------------------------
# Eq. (5): output noise terms over the source term, Eq. (6) to Eq. (32)
# ------------------------------------------------------------------------------
# The note prints Eq. (16) to Eq. (19) with a minus sign before Z_src. KCL on
# Fig. 3 gives a plus sign (Z_src in series with Rg and Z_in2), which the
# nodal solution below confirms, so printed=False takes the plus sign.

def eq5_terms(device, source, omega, noise, printed=True):
    rg, rs, gm = device.rg, device.rs, device.gm
    gg = gate_conductance(device, omega)
    ysrc = complex(source)
    zsrc = 1 / ysrc

    gm_d = gm / (1 + gm * rs)                                    # (7)
    yin1 = gg + 1j * omega * device.cgs                          # (9)
    zin1 = 1 / yin1
    zin2 = rs + zin1 * (1 + gm * rs)                             # (8)
    yin2 = 1 / zin2
    ysrc2 = 1 / (rg + zsrc)                                      # (12)

    k = 1.0                                                      # 4kT drops out
    i_d = k * noise.gamma * device.gdo                           # (6)
    i_dg = k * noise.delta * gg                                  # (15)
    terms = {}
    terms["drain"] = i_d
    terms["induced_gate"] = gm_d ** 2 * i_dg / abs(ysrc2 + yin2) ** 2       # (14)
    if rg > 0:
        sign = -1 if printed else 1
        gate = yin2 + (1 / rg) * (1 + sign * yin2 / ysrc)
        terms["gate_resistance"] = gm_d ** 2 * k / rg / abs(gate) ** 2       # (19)
    else:
        terms["gate_resistance"] = 0.0
    if rs > 0:
        zin = rg + zin2                                          # (23)
        terms["source_resistance"] = (gm ** 2 * rs ** 2 * k / rs
                                      / abs((zsrc + zin) / zin1) ** 2)       # (24)
    else:
        terms["source_resistance"] = 0.0
    cross = gm_d * 1j * noise.c * math.sqrt(i_dg * i_d) / (ysrc2 + yin2)   # (28)
    terms["correlation"] = 2 * cross.real                                  # (28) + (30)

    sden = yin2 + ysrc * (1 + yin2 * rg)                         # (31)
    source_term = gm_d ** 2 * k * ysrc.real / abs(sden) ** 2     # (32)
    return {name: value / source_term for name, value in terms.items()}


def eq5(device, source, omega, noise, printed=True):
    return 1 + sum(eq5_terms(device, source, omega, noise, printed).values())


# ------------------------------------------------------------------------------
# Second calculation: nodal solution of Fig. 3
# ------------------------------------------------------------------------------
# Nodes are the outer gate, the inner gate and the inner source; a zero Rg or
# Rs joins two of them. The drain is an AC short, and the output is the drain
# current. Induced gate noise flows from the inner source to the inner gate,
# correlated with the channel noise by j|c|.

def nodal(device, source, omega, noise):
    outer = 0
    gate = 1 if device.rg > 0 else outer
    src = gate + 1 if device.rs > 0 else -1
    size = 1 + (device.rg > 0) + (device.rs > 0)
    matrix = np.zeros((size, size), complex)

    def stamp(a, b, y):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i >= 0 and j >= 0:
                matrix[i, j] += sign * y

    gm = device.gm
    yin1 = gate_conductance(device, omega) + 1j * omega * device.cgs
    stamp(outer, -1, complex(source))
    if device.rg > 0:
        stamp(outer, gate, 1 / device.rg)
    stamp(gate, src, yin1)
    if device.rs > 0:
        stamp(src, -1, 1 / device.rs)
        # channel current gm (v_gate - v_src) enters the source node
        matrix[src, gate] -= gm
        matrix[src, src] += gm
    inverse = np.linalg.inv(matrix)

    def output(injection, direct=0.0):
        vector = np.zeros(size, complex)
        for node, current in injection:
            if node >= 0:
                vector[node] += current
        v = inverse @ vector
        v_gate = v[gate]
        v_src = v[src] if src >= 0 else 0.0
        return gm * (v_gate - v_src) + direct

    h_source = output([(outer, 1)])
    h_drain = output([(src, 1)], 1.0)
    h_induced = output([(gate, 1), (src, -1)])
    p_drain = noise.gamma * device.gdo
    p_induced = noise.delta * gate_conductance(device, omega)
    total = abs(h_drain) ** 2 * p_drain + abs(h_induced) ** 2 * p_induced
    total += 2 * (h_induced * np.conj(h_drain) * 1j * noise.c
                  * math.sqrt(p_drain * p_induced)).real
    if device.rg > 0:
        total += abs(output([(outer, -1), (gate, 1)])) ** 2 / device.rg
    if device.rs > 0:
        total += abs(output([(src, 1)])) ** 2 / device.rs
    return 1 + total / (abs(h_source) ** 2 * complex(source).real)


# ------------------------------------------------------------------------------
# Device of the note
# ------------------------------------------------------------------------------
# Square law with velocity saturation, rho = V_on/(E_sat L):
# g_do = k W V_on, g_m = alpha g_do with alpha = (1 + rho/2)/(1 + rho)^2,
# C_gs = c_w W, R_g = rg_w/W (fixed finger width), R_s = rs_w/W.

EPSILON_OX = 3.9 * EPSILON_0


@dataclass(frozen=True)
class Law:
    k: float           # A/V^2 per m of width
    esat_l: float      # V
    cgs_w: float       # F/m
    rg_w: float        # Ohm m
    rs_w: float        # Ohm m

    def device(self, width, v_on):
        rho = v_on / self.esat_l
        alpha = (1 + rho / 2) / (1 + rho) ** 2
        gdo = self.k * width * v_on
        return Device(gm=alpha * gdo, gdo=gdo, cgs=self.cgs_w * width,
                      rg=self.rg_w / width, rs=self.rs_w / width)


def assumed_law(assumed):
    cox = EPSILON_OX / assumed["t_ox"]
    length = assumed["length"]
    mobility = assumed["mobility"]
    return Law(k=mobility * cox / length,
               esat_l=2 * assumed["v_sat"] / mobility * length,
               cgs_w=2 / 3 * cox * length,
               rg_w=assumed["r_sheet"] * assumed["finger"] ** 2 / (3 * length),
               rs_w=assumed["r_source"])


def noise_of(note):
    return Noise(gamma=note["gamma"], delta=note["delta"], c=note["c"])


def db(factor):
    return 10 * math.log10(factor)


def factor(nf_db):
    return 10 ** (nf_db / 10)


def source_of(r_parallel, l_parallel, omega):
    return complex(1 / r_parallel, -1 / (omega * l_parallel))


def implied_law(note, assumed, omega):
    """The device that the note's own figures call for at its W_eff and V_on.

    alpha and C_gs follow from R_opt and L_opt by Eq. (33) and Eq. (34), g_m
    from the noise figure of Eq. (1) at that source, and E_sat L from alpha.
    Rg and Rs keep the ratio of the assumed geometry and are scaled until
    Eq. (5) as printed gives the note's figure."""
    noise = noise_of(note)
    width, v_on = note["w_eff"], note["v_on"]
    gain_g = noise.c * math.sqrt(noise.delta / (5 * noise.gamma))
    gain_o = math.sqrt(noise.delta * (1 - noise.c ** 2) / (5 * noise.gamma))
    g, b = 1 / note["r_opt"], 1 / (omega * note["l_opt"])
    alpha_wc = g / gain_o
    wc = b - gain_g * alpha_wc
    alpha = alpha_wc / wc
    if not 0 < alpha <= 1:
        raise ValueError(f"note: R_opt and L_opt give alpha = {alpha:.3f}")
    cgs = wc / omega
    source = complex(g, -b)

    def eq1_at(gm):
        return eq1(Device(gm=gm, gdo=gm / alpha, cgs=cgs), source, omega, noise)

    target = factor(note["nf_eq1"])
    gm = brentq(lambda x: eq1_at(x) - target, 1e-4, 1e3, xtol=1e-12, rtol=1e-12)
    rho = brentq(lambda r: (1 + r / 2) / (1 + r) ** 2 - alpha, 0, 1e3, xtol=1e-14)
    base = assumed_law(assumed)

    def eq5_at(scale):
        law = Law(k=gm / alpha / (width * v_on), esat_l=v_on / rho, cgs_w=cgs / width,
                  rg_w=base.rg_w * scale, rs_w=base.rs_w * scale)
        return eq5(law.device(width, v_on), source, omega, noise), law

    target = factor(note["nf_eq5"])
    scale = brentq(lambda s: eq5_at(s)[0] - target, 0, 1e3, xtol=1e-12, rtol=1e-12)
    return eq5_at(scale)[1]


def best_width(law, v_on, source, omega, noise, low=50e-6, high=5e-3):
    """Width of the least Eq. (5) noise factor, and that factor."""
    result = minimize_scalar(
        lambda w: eq5(law.device(w, v_on), source, omega, noise),
        bounds=(low, high), method="bounded", options={"xatol": 1e-9})
    if not result.success:
        raise ValueError(f"note: no optimum width at V_on = {v_on} V")
    return result.x, result.fun
