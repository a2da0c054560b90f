# ==============================================================================
# device.py : nfet_01v8 small-signal and noise data from ngspice
# ==============================================================================
# A probe holds one kit finger at a bias and reads its operating point, its
# terminal admittances at the frequency and its own noise. The bias comes from
# a finder circuit (a diode, or a gate servo at a fixed Vds), whose node
# voltages E sources copy onto five probe copies: one for each driven terminal
# and one at Vds = 0 for g_do. Each finger of an rf_nfet netlist is its own
# kit device, so the extensive figures scale exactly with the finger count.

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import corners as corner_set
from .constants import BOLTZMANN, KELVIN
from . import spice

DEVICE = "sky130_fd_pr__nfet_01v8"
TERMINALS = ("g", "d", "s", "b")

# kit limits of nfet_01v8 that the probes accept
W_MIN, W_MAX = 0.42, 100.0
L_MIN, L_MAX = 0.15, 100.0


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Request:
    label: str
    w: float                  # um, finger width
    l: float                  # um
    fingers: int
    current: float            # A, whole device
    vds: float = None         # V; None for a diode (Vds = Vgs)
    vsb: float = 0.0          # V
    whole: bool = False       # every finger drawn; otherwise one, scaled
    diffusion: tuple = ()     # (ad, as, pd, ps) of each finger in um2 and um, or none

    def diffusion_of(self, k):
        """Diffusion of drawn finger k (from 1): its own where every finger is
        drawn, the mean of all where one stands for them."""
        if not self.diffusion:
            return None
        if self.whole:
            return self.diffusion[k - 1]
        return tuple(sum(f[i] for f in self.diffusion) / self.fingers for i in range(4))

    @property
    def drawn(self):
        return self.fingers if self.whole else 1

    @property
    def unit(self):
        """Current of the drawn device."""
        return self.current / self.fingers * self.drawn

    def check(self):
        if not self.label.isidentifier():
            raise DeviceError(f"device: label {self.label!r} is not a plain name")
        for key, low, high in (("w", W_MIN, W_MAX), ("l", L_MIN, L_MAX)):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or not low <= value <= high:
                raise DeviceError(f"device: {self.label} {key} = {value!r} um lies outside "
                                  f"{low} to {high} um")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise DeviceError(f"device: {self.label} fingers = {self.fingers!r} must be a "
                              "count of 1 or more")
        if not isinstance(self.current, (int, float)) or not self.current > 0:
            raise DeviceError(f"device: {self.label} current = {self.current!r} must be positive")
        if self.vds is not None and not 0 < self.vds <= 1.98:
            raise DeviceError(f"device: {self.label} vds = {self.vds!r} V lies outside 0 to 1.98 V")
        if not 0 <= self.vsb <= 1.98:
            raise DeviceError(f"device: {self.label} vsb = {self.vsb!r} V lies outside 0 to 1.98 V")
        if self.diffusion and (len(self.diffusion) != self.fingers or not all(
                len(f) == 4 and all(isinstance(v, (int, float)) and v > 0 for v in f)
                for f in self.diffusion)):
            raise DeviceError(f"device: {self.label} diffusion must give four positive values "
                              f"for each of its {self.fingers} fingers")


@dataclass
class Data:
    """Figures of a whole device; the unit of each key is in UNITS."""
    request: Request
    corner: str
    temp: float               # K
    values: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.values[key]

    # derived figures
    @property
    def alpha(self):
        return self["gm"] / self["gdo"]

    @property
    def gamma(self):
        """Channel noise over 4 k T g_do, the note's gamma."""
        return self["s_id"] / (4 * BOLTZMANN * self.temp * self["gdo"])

    @property
    def gamma_gm(self):
        """Channel noise over 4 k T g_m, the effective gamma."""
        return self["s_id"] / (4 * BOLTZMANN * self.temp * self["gm"])

    @property
    def flicker_share(self):
        return self["s_flicker"] / self["s_id"]

    @property
    def ft(self):
        return self["gm"] / (2 * math.pi * self["cgg"])

    @property
    def overdrive(self):
        return self["vgs"] - self["vth"]


UNITS = {"vgs": "V", "vds": "V", "vth": "V", "vdsat": "V", "id": "A", "gm": "S",
         "gds": "S", "gmb": "S", "gdo": "S", "s_id": "A2/Hz", "s_flicker": "A2/Hz",
         "s_total": "A2/Hz"}
INTENSIVE = ("vgs", "vds", "vth", "vdsat")
# read from the first drawn finger; the rest are terminal currents of all
PER_INSTANCE = ("gm", "gds", "gmb", "gdo", "s_id", "s_flicker", "s_total")
OP = {"gm": "gm", "gds": "gds", "gmb": "gmbs", "vth": "vth", "vdsat": "vdsat"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def diffusion_text(values):
    if values is None:
        return ""
    ad, as_, pd, ps = values
    return f" ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"


def _instance(name, d, g, s, b, request):
    return "\n".join(f"{name}{'' if k == 1 else f'_{k}'} {d} {g} {s} {b} {DEVICE} "
                     f"w={request.w:.6g} l={request.l:.6g}"
                     f"{diffusion_text(request.diffusion_of(k))}"
                     for k in range(1, request.drawn + 1))


def _copy(index, drive, request, drain_node, lines):
    """A probe copy with terminal 'drive' driven by 1 V AC; every terminal
    reaches its bias through a 0 V source that reads its current."""
    tag = f"{index}{drive}"
    bias = {"g": f"fg{index}", "d": drain_node, "s": f"fs{index}", "b": None}
    for terminal in TERMINALS:
        ac = " ac 1" if terminal == drive else ""
        node = f"{terminal}{tag}"
        if bias[terminal] is None:
            lines.append(f"V{terminal}{tag} {node} 0 dc 0{ac}")
        else:
            lines.append(f"E{terminal}{tag} e{terminal}{tag} 0 {bias[terminal]} 0 1")
            lines.append(f"V{terminal}{tag} {node} e{terminal}{tag} dc 0{ac}")
    lines.append(_instance(f"X{tag}", f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}", request))


def deck(kit_root, corner, requests, frequency):
    if not requests:
        raise DeviceError("device: no requests")
    labels = [r.label for r in requests]
    if len(set(labels)) != len(labels):
        raise DeviceError("device: a label is asked for twice")
    lines = [f"nfet_01v8 probes at {corner.name}", corner_set.header(kit_root, corner),
             ".model dclamp d is=1e-15 n=1",
             # the finder's node settles to reltol, and its current with gm/Id
             # times that; the default 1e-3 leaves errors of a percent
             ".option reltol=1e-4"]
    for index, request in enumerate(requests, 1):
        request.check()
        unit = request.unit
        lines.append(f"* {request.label}: finder")
        lines.append(f"Vfs{index} fs{index} 0 {request.vsb:.6g}")
        if request.vds is None:
            lines.append(f"Ifb{index} 0 fg{index} {unit:.9g}")
            lines.append(_instance(f"Xf{index}", f"fg{index}", f"fg{index}", f"fs{index}", "0",
                                   request))
            drain = f"fg{index}"
        else:
            # Node fn takes the target current in and gives the drain current
            # out, and the gate follows fn, so KCL sets the drain current
            # exactly, as in a diode, without the gate's own current.
            lines.append(f"Vfd{index} fd{index} fs{index} {request.vds:.6g}")
            lines.append(f"Vfm{index} fd{index} fm{index} 0")
            lines.append(_instance(f"Xf{index}", f"fm{index}", f"fg{index}", f"fs{index}", "0",
                                   request))
            lines.append(f"Ifb{index} 0 fn{index} {unit:.9g}")
            lines.append(f"Ffb{index} fn{index} 0 Vfm{index} 1")
            lines.append(f"Efg{index} fg{index} 0 fn{index} 0 1")
            # 1 GOhm to a gate voltage near the answer keeps fn defined where
            # the device is off; it adds well under 1 nA
            lines.append(f"Vfa{index} fa{index} fs{index} 0.75")
            lines.append(f"Rfa{index} fn{index} fa{index} 1e9")
            lines.append(f"Vfl{index} fl{index} fs{index} -0.2")
            lines.append(f"Dfl{index} fl{index} fn{index} dclamp")
            drain = f"fd{index}"
        # The clamp keeps Newton off a false root far above the supply.
        lines.append(f"Vfc{index} fc{index} fs{index} 1.5")
        clamped = "fg" if request.vds is None else "fn"
        lines.append(f"Dfc{index} {clamped}{index} fc{index} dclamp")
        lines.append(f".nodeset v({clamped}{index})={request.vsb + 0.8:.6g}")
        for drive in TERMINALS:
            _copy(index, drive, request, drain, lines)
        # g_do: drain held at the source
        lines.append(f"E0g{index} g0{index} 0 fg{index} 0 1")
        lines.append(f"E0s{index} s0{index} 0 fs{index} 0 1")
        lines.append(_instance(f"X0{index}", f"s0{index}", f"g0{index}", f"s0{index}", "0",
                               request))
        lines.append(f"Hn{index} n{index} 0 Vd{index}g 1")

    omega = 2 * math.pi * frequency
    lines += [".control", "op"]
    for index, request in enumerate(requests, 1):
        tag = f"probe_{request.label}"
        model = f"m.x{index}g.m{DEVICE}"
        lines.append(f"let vgs_{index} = v(fg{index}) - v(fs{index})")
        lines.append(f'echo "{tag}_vgs = $&vgs_{index}"')
        drain = "fg" if request.vds is None else "fd"
        lines.append(f"let vds_{index} = v({drain}{index}) - v(fs{index})")
        lines.append(f'echo "{tag}_vds = $&vds_{index}"')
        lines.append(f"let id_{index} = -i(Vd{index}g)")
        lines.append(f'echo "{tag}_id = $&id_{index}"')
        for name, key in OP.items():
            lines.append(f"let {name}_{index} = @{model}[{key}]")
            lines.append(f'echo "{tag}_{name} = $&{name}_{index}"')
        lines.append(f"let gdo_{index} = @m.x0{index}.m{DEVICE}[gds]")
        lines.append(f'echo "{tag}_gdo = $&gdo_{index}"')
    lines.append(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
    for index, request in enumerate(requests, 1):
        tag = f"probe_{request.label}"
        for drive in TERMINALS:
            for terminal in TERMINALS:
                # current into the terminal is minus the source's current
                name = f"y{terminal}{drive}_{index}"
                lines.append(f"let {name}r = -real(i(V{terminal}{index}{drive}))")
                lines.append(f"let {name}i = -imag(i(V{terminal}{index}{drive}))/{omega:.12g}")
                lines.append(f'echo "{tag}_re{terminal}{drive} = $&{name}r"')
                lines.append(f'echo "{tag}_c{terminal}{drive} = $&{name}i"')
    for index, request in enumerate(requests, 1):
        tag = f"probe_{request.label}"
        model = f"onoise.m.x{index}g.m{DEVICE}"
        lines.append(f"noise v(n{index}) Vg{index}g lin 1 {frequency:.9g} {frequency:.9g} 1")
        lines.append("setplot noise1")
        for name, vector in (("s_id", f"{model}.id"), ("s_flicker", f"{model}.1overf"),
                             ("s_total", model)):
            lines.append(f"let {name}_{index} = {vector}^2")
            lines.append(f'echo "{tag}_{name} = $&{name}_{index}"')
        # so that the next noise run is noise1 again
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(log, requests, corner):
    """Data of each request from the log; a missing or garbled figure stops."""
    results = {}
    for request in requests:
        tag = f"probe_{request.label}"
        raw = {}
        for name in ("vgs", "vds", "id", *OP, "gdo", "s_id", "s_flicker", "s_total"):
            raw[name] = spice.value(log, f"{tag}_{name}")
        for drive in TERMINALS:
            for terminal in TERMINALS:
                raw[f"re{terminal}{drive}"] = spice.value(log, f"{tag}_re{terminal}{drive}")
                raw[f"c{terminal}{drive}"] = spice.value(log, f"{tag}_c{terminal}{drive}")
        for key, value in raw.items():
            if not math.isfinite(value):
                raise DeviceError(f"device: {tag}_{key} reads {value} in {log}")
        unit = request.unit
        if not 0 < raw["vgs"] < 1.5:
            raise DeviceError(f"device: {request.label} found no bias (vgs {raw['vgs']:.4g} V "
                              f"in {log})")
        if abs(raw["id"] - unit) > 1e-3 * unit:
            raise DeviceError(f"device: {request.label} carries {raw['id']:.4g} A where "
                              f"{unit:.4g} A was asked for ({log})")
        values = {}
        for key, value in raw.items():
            if key in INTENSIVE:
                values[key] = value
            elif key in PER_INSTANCE:
                values[key] = value * request.fingers
            else:
                values[key] = value * request.fingers / request.drawn
        # capacitances with the usual signs: C_xy = -dQx/dVy off the diagonal
        for x in TERMINALS:
            for y in TERMINALS:
                if x != y:
                    values[f"c{x}{y}"] = -values[f"c{x}{y}"]
        results[request.label] = Data(request, corner.name, corner.temp + KELVIN, values)
    return results


def probe(kit_root, corner, requests, folder, frequency):
    log = spice.run(deck(kit_root, corner, requests, frequency), Path(folder))
    return read(log, requests, corner)


def scaled(data, fingers):
    """The same bias with another finger count."""
    factor = fingers / data.request.fingers
    values = {k: (v if k in INTENSIVE else v * factor) for k, v in data.values.items()}
    request = replace(data.request, fingers=fingers, current=data.request.current * factor)
    return Data(request, data.corner, data.temp, values)
