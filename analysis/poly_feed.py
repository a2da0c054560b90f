# ==============================================================================
# poly_feed.py : on-chip res_high_po gate feed as a sectioned line
# ==============================================================================
# The kit's res_high_po puts its body capacitance at its two ends, so one
# device hides the line's distributed loss. The line is drawn here as kit
# devices in series, and its admittance at IN is read from ngspice at the
# frequency of the inputs, with the far end at AC ground (VBIAS).

import math
from pathlib import Path

from . import constants
from . import network as net
from . import spice


def library(inputs):
    path = Path(inputs["kit_root"]) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise spice.SpiceError(f"poly_feed: {inputs['kit']} has no {path.name}")
    return path


def _line(inputs, sections):
    feed = inputs["poly_feed"]
    count = int(sections)
    if count != sections or count < 1:
        raise ValueError(f"poly_feed: sections = {sections} is not a count of 1 or more")
    length = feed["resistance"] / feed["r_sheet"] * feed["width"] / count
    lines = []
    for index in range(count):
        a = "in" if index == 0 else f"s{index}"
        b = "vbias" if index == count - 1 else f"s{index + 1}"
        lines.append(f"X{index} {a} {b} 0 sky130_fd_pr__res_high_po "
                     f"w={feed['width']:.6g} l={length:.6g}")
    return lines


def admittance_deck(inputs, sections):
    frequency = inputs["source"]["frequency"]
    return "\n".join(
        ["poly feed: admittance of a sectioned res_high_po line",
         f".lib {library(inputs)} tt",
         f".temp {inputs['source']['temp']:.6g}",
         "Vin in 0 dc 1 ac 1",
         "Vbias vbias 0 0"]
        + _line(inputs, sections)
        + [".control",
           "op",
           "let r = -1/i(vin)",
           'echo "r_dc = $&r"',
           f"ac lin 1 {frequency:.12g} {frequency:.12g}",
           "let y = -i(vin)",
           "let g = real(y)",
           f"let c = imag(y)/(2*pi*{frequency:.12g})",
           'echo "g_in = $&g"',
           'echo "c_in = $&c"',
           ".endc",
           ".end", ""])


def admittance(inputs, sections, folder):
    """DC resistance and the admittance at IN."""
    log = spice.run(admittance_deck(inputs, sections), folder)
    omega = 2 * math.pi * inputs["source"]["frequency"]
    y = complex(spice.value(log, "g_in"), omega * spice.value(log, "c_in"))
    return spice.value(log, "r_dc"), y


def tuned_coil(parts, y_line, cin=0.0):
    """The tuned coil and blocking capacitor, with the line in place of the
    off-chip resistor: a conductance and a lossless capacitance at IN."""
    network = net.Network("tuned coil, blocking capacitor and on-chip poly line",
                          parts, cin=cin)
    network.block = parts.capacitor("C_block", parts.stated["c_block"])
    members = (parts.resistor("R_line", 1 / y_line.real),
               net.Part("C_line", "C", y_line.imag / parts.omega))
    network.at_in.append(net.Part("R_poly_line", "P", 0.0, members=members))
    lo, hi = net.capacitor_range(parts)
    return net.tune(network, "shunt", lambda c: parts.capacitor("C_tune", c), lo, hi)


def network_deck(inputs, network, sections):
    """The network with the kit's line in place; prints nf_db alone."""
    parts = network.parts
    frequency = inputs["source"]["frequency"]
    tune = network.shunt[0]
    block = network.block
    lines = [
        "poly feed: tuned coil with the sectioned res_high_po line",
        f".lib {library(inputs)} tt",
        f".temp {inputs['source']['temp']:.6g}",
        "Vemf emf 0 dc 0 ac 1",
        f"Rcoil emf c0 {parts.coil_r:.12g} noisy=0",
        f"Lcoil c0 t {parts.coil_l:.12g}",
        f"Rtune t tx {tune.esr:.12g}",
        f"Ltune tx ty {tune.esl:.12g}",
        f"Ctune ty 0 {tune.value:.12g}",
        f"Rblock t bx {block.esr:.12g}",
        f"Lblock bx by {block.esl:.12g}",
        f"Cblock by in {block.value:.12g}",
        "Vbias vbias 0 0"]
    if network.cin:
        lines.append(f"Camp in 0 {network.cin:.12g}")
    lines += _line(inputs, sections)
    lines += [
        ".control",
        f"noise v(in) Vemf lin 1 {frequency:.12g} {frequency:.12g} 1",
        f"let nf = 10*log10(1 + inoise_spectrum^2/(4*{constants.BOLTZMANN:.9g}*{constants.T0}*{parts.coil_r:.12g}))",
        'echo "nf_db = $&nf"',
        ".endc",
        ".end", ""]
    return "\n".join(lines)
