# ==============================================================================
# stage_sim.py : the stage in the bench network, simulated by ngspice
# ==============================================================================
# The same bench network as every LNA bench, the stage on the kit's devices
# with both bias mirrors, an ideal IREF sourced from VDDB into the IREF pin,
# the bench load and the layout coupling budget from OUT to the gate. A 0 V source between the network and the gate reads the input
# admittance.

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corner_set
from . import design_point as dp
from . import device as dev
from . import spice
from .constants import BOLTZMANN, T0
from . import stage as stg

MODEL = f"m{dev.DEVICE}"


class SimError(Exception):
    pass


def deck(kit_root, corner, design, frequency, sweep=()):
    lines = [f"lna stage in the bench network at {corner.name}",
             corner_set.header(kit_root, corner),
             f".include {dp.BENCH_NETWORK}",
             stg.subcircuit(design),
             f"Xnet emf in vbias bench_network ctune={design.c_tune:.9g} "
             f"cblock={design.c_block:.9g}",
             "Vsense in gate 0",
             "Xs gate out vbias iref vdda vddb 0 lna_stage",
             f"Vdd vdda 0 {corner.vdd:g}",
             f"Vddb vddb 0 {corner.vdd:g}",
             f"Iref vddb iref dc {design.iref:.9g}",
             f"Cload out 0 {design.c_load:.9g}",
             f"Ccouple out gate {design.c_coupling:.9g}",
             "Vemf emf 0 dc 0 ac 1",
             "Iinject 0 out dc 0 ac 0",
             ".option rshunt=1e12",
             ".control",
             "op",
             "let idd = -i(vdd)",
             "let id1 = idd",
             'echo "sim_current = $&id1"',
             "let vx = v(xs.x)",
             'echo "sim_x = $&vx"',
             'echo "sim_xr = $&v(xs.xr)"',
             'echo "sim_out = $&v(out)"',
             'echo "sim_vbias = $&v(vbias)"',
             'echo "sim_vcas = $&v(xs.vcas)"',
             f"let room = {corner.vdd:g} - v(iref)",
             'echo "sim_iref_room = $&room"',
             f"let ibias = -i(vddb) + {design.iref:.9g}",
             'echo "sim_bias_current = $&ibias"',
             'echo "sim_gate = $&v(gate)"']
    for name, fet, ref in (("m1", "xm1_1", design.m1), ("m2", "xm2_1", design.m2)):
        model = f"@m.xs.{fet}.{MODEL}"
        lines += [f"let {name}_vdsat = {model}[vdsat]",
                  f'echo "sim_vdsat_{name} = $&{name}_vdsat"',
                  f"let {name}_gm = {model}[gm]*{ref.fingers}",
                  f'echo "sim_gm_{name} = $&{name}_gm"',
                  f"let {name}_gmb = {model}[gmbs]*{ref.fingers}",
                  f'echo "sim_gmb_{name} = $&{name}_gmb"',
                  f"let {name}_gds = {model}[gds]*{ref.fingers}",
                  f'echo "sim_gds_{name} = $&{name}_gds"']
    lines += ["let margin1 = v(xs.x) - m1_vdsat",
              "let margin2 = v(out) - v(xs.x) - m2_vdsat",
              'echo "sim_margin1 = $&margin1"',
              'echo "sim_margin2 = $&margin2"',
              f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "let gain = mag(v(out))",
              "let gain_db = 20*log10(gain)",
              'echo "sim_gain_db = $&gain_db"',
              "let gain_in_db = 20*log10(mag(v(gate)))",
              'echo "sim_gain_in_db = $&gain_in_db"',
              "let yin = i(vsense)/v(gate)",
              f"let cin = imag(yin)/{2 * math.pi * frequency:.12g}",
              "let gin = real(yin)",
              'echo "sim_cin = $&cin"',
              'echo "sim_gin = $&gin"']
    for point in sweep:
        lines += [f"ac lin 1 {point:.9g} {point:.9g}",
                  "let sweep_db = 20*log10(mag(v(out)))",
                  f'echo "sim_sweep = {point:.9g} $&sweep_db"']
    lines += ["alter vemf ac = 0",
              "alter iinject ac = 1",
              f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "let isolation = 20*log10(mag(v(out))/mag(v(gate)))",
              'echo "sim_isolation_db = $&isolation"',
              "alter iinject ac = 0",
              "alter vemf ac = 1",
              f"noise v(out) vemf lin 1 {frequency:.9g} {frequency:.9g} 1",
              "setplot noise1",
              "let sout = onoise_spectrum^2",
              'echo "sim_sout = $&sout"',
              "print all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    corner: str
    figures: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)      # contributor group: V2/Hz at OUT
    terms: dict = field(default_factory=dict)      # the same over the coil's share
    sweep: list = field(default_factory=list)


# contributor groups of the kit's noise entries, by instance
FETS = {"xs.xm1": "M1", "xs.xm2": "M2", "xs.xmr1": "replica", "xs.xmr2": "replica"}
MIRROR_ENTRY = re.compile(r"^onoise\.m\.xs\.xm[np]\.x[fd]\d+\.msky130_fd_pr__[np]fet_01v8"
                          r"(?:\.(\w+))?$")
RESISTORS = {"xs.xrl": "RL", "xs.xrs": "R_shift", "xnet.rtune": "C_tune",
             "xnet.rblock": "C_block", "xnet.rbias": "R_bias"}
FET_ENTRY = re.compile(r"^onoise\.m\.(xs\.\w+?)_\d+\.m\w+(?:\.(\w+))?$")
RES_ENTRY = re.compile(r"^onoise_r\.(xnet\.r[a-z]+|xs\.x[a-z]+)(?:_\d+_\d+\.r[a-z]+)?"
                       r"(_thermal|_1overf)?$")
GROUPS = ("M1_channel", "M1_flicker", "M2_channel", "M2_flicker", "RL", "R_shift",
          "replica", "mirrors", "C_tune", "C_block", "R_bias", "other")


def group_of(name):
    """The contributor group of a noise entry, None for a total, or an error."""
    match = MIRROR_ENTRY.match(name)
    if match:
        return None if match.group(1) is None else "mirrors"
    match = FET_ENTRY.match(name)
    if match:
        owner, kind = FETS.get(match.group(1)), match.group(2)
        if owner is None:
            raise SimError(f"stage_sim: noise entry {name} belongs to no device of the stage")
        if kind is None:
            return None
        if owner == "replica":
            return "replica"
        if kind in ("id", "1overf"):
            return f"{owner}_{'channel' if kind == 'id' else 'flicker'}"
        return "other"
    match = RES_ENTRY.match(name)
    if match:
        owner = RESISTORS.get(match.group(1))
        if owner is None:
            raise SimError(f"stage_sim: noise entry {name} belongs to no resistor of the bench")
        return None if match.group(2) else owner
    raise SimError(f"stage_sim: noise entry {name} is not read")


def read(log, corner):
    result = Result(corner.name)
    for name in ("current", "x", "xr", "out", "vbias", "vcas", "gate", "iref_room",
                 "bias_current", "margin1", "margin2",
                 "vdsat_m1", "vdsat_m2", "gm_m1", "gmb_m1", "gds_m1", "gm_m2", "gmb_m2",
                 "gds_m2", "gain_db", "gain_in_db", "cin", "gin", "isolation_db", "sout"):
        result.figures[name] = spice.value(log, f"sim_{name}")
    text = Path(log).read_text()
    groups = dict.fromkeys(GROUPS, 0.0)
    total = None
    for line in text.splitlines():
        match = re.match(r"^(onoise\S*) = (\S+)$", line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "onoise_spectrum":
            total = value ** 2
            continue
        group = group_of(name)
        if group is not None:
            groups[group] += value ** 2
    if total is None:
        raise SimError(f"stage_sim: {log} has no noise spectrum")
    for group in ("M1_channel", "M1_flicker", "RL", "C_tune"):
        if groups[group] <= 0:
            raise SimError(f"stage_sim: {log} has no noise entries of {group}")
    if abs(sum(groups.values()) - total) > 1e-6 * total:
        raise SimError(f"stage_sim: noise entries of {log} sum to {sum(groups.values()):.6g}, "
                       f"the spectrum to {total:.6g}")
    result.noise = groups
    for line in text.splitlines():
        match = re.match(r"^sim_sweep = (\S+) (\S+)$", line.strip())
        if match:
            result.sweep.append((float(match.group(1)), float(match.group(2))))
    return result


def run(kit_root, corner, design, folder, inputs, sweep=()):
    """Figures and noise terms of one corner, at the frequency of the inputs;
    the coil's resistance is the one of the bench network, which the inputs
    hold."""
    coil_r = inputs["source"]["coil_r"]
    text = deck(kit_root, corner, design, inputs["source"]["frequency"], sweep)
    log = spice.run(text, Path(folder))
    result = read(log, corner)
    gain = 10 ** (result.figures["gain_db"] / 20)
    coil = 4 * BOLTZMANN * T0 * coil_r * gain ** 2
    result.figures["excess"] = result.figures["sout"] / coil
    result.figures["nf_db"] = 10 * math.log10(1 + result.figures["excess"])
    result.terms = {name: value / coil for name, value in result.noise.items()}
    return result
