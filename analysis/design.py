# ==============================================================================
# design.py : sizes the stage and writes the design point
# ==============================================================================
# The load and the level shift are sized first at the sizing corner, then
# over every corner, so that the least Vds - Vdsat of M1 and of M2 is the
# stated margin, or more where IREF off by its stated tolerance needs it.

from dataclasses import replace
from pathlib import Path

import numpy as np

from . import corners as corner_set
from . import design_point as dp
from . import mismatch
from . import network as net
from . import spice
from . import stage as stg

GRID = 0.005                   # um, the kit's manufacturing grid


class DesignError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Gate resistance from the rf_nfet procedure
# ------------------------------------------------------------------------------

def gate_resistance(fets):
    """rg_ohm of each Fet, as atilay::rf_nfet writes it in the cell's report."""
    try:
        return [dp.rf_nfet(fet).rg for fet in fets]
    except dp.DesignPointError as error:
        raise DesignError(f"design: {error}") from None


# ------------------------------------------------------------------------------
# Resistor segments
# ------------------------------------------------------------------------------

def segment_law(kit_root, corner, w, folder):
    """Resistance of one res_high_po segment of width w is a + b l; a and b at
    the corner, from two lengths."""
    lines = [f"res_high_po segments of {w} um", corner_set.header(kit_root, corner)]
    for name, length in (("a", 5.0), ("b", 10.0)):
        lines.append(f"X{name} {name} 0 0 {stg.RESISTOR} w={w:.6g} l={length:.6g}")
        lines.append(f"I{name} 0 {name} dc 100u")
    lines += [".control", "op", 'echo "r_a = $&v(a)"', 'echo "r_b = $&v(b)"', ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(folder))
    r5, r10 = spice.value(log, "r_a") / 100e-6, spice.value(log, "r_b") / 100e-6
    slope = (r10 - r5) / 5.0
    return r5 - 5.0 * slope, slope


def length_for(law, value, count=1, parallel=1):
    """Segment length that gives value from 'count' segments in series and
    'parallel' strings."""
    a, b = law
    each = value * parallel / count
    length = snap((each - a) / b)
    if length < 0.5:
        raise DesignError(f"design: {value:.1f} Ohm needs a segment of {length} um")
    return length


# ------------------------------------------------------------------------------
# Evaluation over corners
# ------------------------------------------------------------------------------

def _evaluate(job):
    inputs, corner, design, folder, rg, wiring = job
    parts = net.Parts(inputs)
    bias = stg.bias(inputs["kit_root"], corner, design, folder, inputs["source"]["frequency"])
    return stg.Model(design, bias, parts, rg, wiring=dict(wiring or {})).solve()


def evaluate(inputs, corners, design, folder, rg, wiring=None):
    """Hand models of a design at each corner, with the inputs passed to
    every worker; wiring adds capacitors of a layout between the model's
    nodes (stage.Model)."""
    jobs = [(inputs, c, design, Path(folder) / c.name, rg, wiring) for c in corners]
    models = spice.each(_evaluate, jobs)
    return {m.bias.corner.name: m for m in models}


def least(models, key):
    """(corner, value) of the least figure; ties go to the first corner."""
    if not models:
        raise DesignError("design: no corners to pick from")
    name = min(models, key=lambda n: models[n].figures[key])
    return name, models[name].figures[key]


def greatest(models, key):
    if not models:
        raise DesignError("design: no corners to pick from")
    name = max(models, key=lambda n: models[n].figures[key])
    return name, models[name].figures[key]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def initial(inputs, kit_root, tt, folder):
    d = inputs["design"]
    parts = net.Parts(inputs)
    rl_law = segment_law(kit_root, tt, d["rl_w"], Path(folder) / "law_rl")
    shift_law = segment_law(kit_root, tt, d["shift_w"], Path(folder) / "law_shift")
    design = dp.Design(
        m1=dp.Fet(d["m1_w"], d["m1_l"], int(d["m1_fingers"]), d["m1_bus"]),
        m2=dp.Fet(d["m2_w"], d["m2_l"], int(d["m2_fingers"]), d["m2_bus"]),
        ratio=int(d["ratio"]), current=d["current"],
        mirror_n=dp.Mirror("n", d["mirror_n_w"], d["mirror_n_l"], int(d["mirror_n_ratio"]),
                           int(d["mirror_n_units"]), d["mirror_n_bus"]),
        mirror_p=dp.Mirror("p", d["mirror_p_w"], d["mirror_p_l"], int(d["mirror_p_ratio"]),
                           int(d["mirror_p_units"]), d["mirror_p_bus"]),
        rl=dp.Resistor(d["rl_w"], length_for(rl_law, d["rl_start"], 1, int(d["rl_parallel"])),
                        1, int(d["rl_parallel"]), d["rl_bus"]),
        shift=dp.Resistor(d["shift_w"], length_for(shift_law, d["shift_start"]), 1, 1),
        decouple_vcas=dp.Decap(d["mim_w"], d["mim_l"], int(d["vcas_rows"]), int(d["vcas_cols"])),
        decouple_vbias=dp.Decap(d["mim_w"], d["mim_l"], int(d["vbias_rows"]),
                                int(d["vbias_cols"])),
        c_tune=dp.bench_network(parts, cin=parts.stated["c_amp"]).shunt[0].value,
        c_block=parts.stated["c_block"], c_coupling=d["c_coupling"], c_load=d["c_load"])
    return design.check(), rl_law, shift_law


def targets(design, model, margin, tolerance):
    """Least M1 and M2 margins that a corner must show at the stated IREF so
    that each stays 0.1 V above Vdsat with IREF off by the tolerance. X moves
    with the replica current times R_shift, OUT with the ratio times the
    replica current times RL."""
    replica = design.replica
    f = model.figures
    one = max(margin, 0.1 + f["r_shift"] * replica * tolerance)
    two = max(margin, 0.1 + (design.ratio * f["r_rl"] + f["r_shift"]) * replica * tolerance)
    return one, two


def resize(design, models, margin, tolerance, rl_law, shift_law, tt_r):
    """New load and level shift from one evaluation. X moves with the replica
    current times the shift's change at each corner, M2's margin with X and
    the load."""
    current = design.current
    r_shift_tt, r_rl_tt = tt_r["r_shift"], tt_r["r_rl"]
    # level shift: the least M1 margin comes to its target
    steps = []
    for name, m in models.items():
        k = m.figures["r_shift"] / r_shift_tt
        one, _ = targets(design, m, margin, tolerance)
        steps.append((one - m.figures["margin1"]) / (m.bias.replica * k))
    d_shift = max(steps)
    # load: the least M2 margin, after X has moved, comes to its target
    loads = []
    for name, m in models.items():
        k_shift = m.figures["r_shift"] / r_shift_tt
        k_rl = m.figures["r_rl"] / r_rl_tt
        _, two = targets(design, m, margin, tolerance)
        after = m.figures["margin2"] - m.bias.replica * k_shift * d_shift
        loads.append((after - two) / (current * k_rl))
    d_rl = min(loads)
    shift = replace(design.shift, l=length_for(shift_law, r_shift_tt + d_shift))
    rl = replace(design.rl, l=length_for(rl_law, r_rl_tt + d_rl, 1, design.rl.parallel))
    return replace(design, shift=shift, rl=rl)


def size(inputs, corners, folder, progress):
    kit_root = inputs["kit_root"]
    d = inputs["design"]
    tt = corner_set.by_name(corners, "tt")
    first = corner_set.by_name(corners, d["sizing_corner"])
    design, rl_law, shift_law = initial(inputs, kit_root, tt, folder)
    rg = gate_resistance([design.m1])[0]
    margin = d["margin"]
    passes = []
    for step in range(int(d["passes"])):
        chosen = [first] if step == 0 else corners
        if tt not in chosen:
            chosen = [tt] + chosen
        progress(f"design: sizing pass {step + 1} of {int(d['passes'])}, {len(chosen)} corners")
        models = evaluate(inputs, chosen, design, Path(folder) / f"pass{step}", rg)
        tt_r = models["tt"].bias.r
        judged = {n: m for n, m in models.items() if n != "tt" or step > 0}
        passes.append({
            "corners": sorted(judged),
            "rl_ohm": tt_r["r_rl"], "shift_ohm": tt_r["r_shift"],
            "least_margin1": least(judged, "margin1"),
            "least_margin2": least(judged, "margin2")})
        design = resize(design, judged, margin, d["iref_tolerance"], rl_law, shift_law, tt_r)

    # tuning from the typical input capacitance
    progress(f"design: tuning at tt's input capacitance, {len(corners)} corners")
    models = evaluate(inputs, corners, design, Path(folder) / "final", rg)
    parts = net.Parts(inputs)
    cin = models["tt"].figures["cin_ff"] * 1e-15
    c_tune = dp.bench_network(parts, cin=cin).shunt[0].value
    design = replace(design, c_tune=c_tune).check()
    models = evaluate(inputs, corners, design, Path(folder) / "final", rg)
    halved = design.halved().check()
    progress(f"design: halved input device, {len(corners)} corners")
    rg_halved = gate_resistance([halved.m1])[0]
    halved_models = evaluate(inputs, corners, halved, Path(folder) / "halved", rg_halved)
    return design, rg, models, halved, rg_halved, halved_models, passes


# ------------------------------------------------------------------------------
# Noise, current and headroom budgets
# ------------------------------------------------------------------------------

BUDGETS = [
    # name, figure, bound, kind
    ("bias_feed", "F - 1 of the bias resistor and the blocking capacitor", 0.005, "max"),
    ("loop_series", "series resistance in the coil's loop (Ohm)", 0.0, "max"),
    ("gate_series", "F - 1 of the series sources at the gate (M1 channel, Rg, Rdeg)", 0.05, "max"),
    ("flicker", "F - 1 of M1's flicker noise", 0.02, "max"),
    ("load_cascode", "F - 1 of the load and the cascode", 0.005, "max"),
    ("induced_gate", "F - 1 of induced gate noise and correlation (hand only)", 0.01, "max"),
    ("nf_db", "noise figure (dB), hand terms included", 0.6, "max"),
    ("m1_current_ma", "M1 current (mA)", 2.0, "max"),
    ("bias_current_ma", "bias current, IREF counted once (mA)", 0.5, "max"),
    ("iref_room_v", "room between the IREF pin and VDDB (V)", 0.4, "min"),
    ("margin_bias", "least Vds - Vdsat of the replica and mirror devices (V)", 0.1, "min"),
    ("drain_line", "drain-side line minus its limit (V)", 0.0, "max"),
    ("margin1", "Vds - Vdsat of M1 (V)", 0.1, "min"),
    ("margin2", "Vds - Vdsat of M2 (V)", 0.1, "min"),
    ("gate_low", "cascode gate over the gate-side lower line (V)", 0.0, "min"),
    ("gate_high", "gate-side upper line over the cascode gate (V)", 0.0, "min"),
    ("reverse_path", "reverse path through the cascode", 0.01, "max"),
    ("isolation_db", "isolation with the coupling budget (dB)", 30.0, "min"),
]


def budget_values(model):
    f, t, h = model.figures, model.terms, model.hand_only
    vdd = model.bias.corner.vdd
    return {
        "bias_feed": t["R_bias"] + t["C_block"],
        "loop_series": 0.0,
        "gate_series": t["M1_channel"] + h["Rg"],
        "flicker": t["M1_flicker"],
        "load_cascode": t["RL"] + t["M2_channel"] + t["M2_flicker"],
        "induced_gate": h["induced_gate"] + h["correlation"],
        "nf_db": f["nf_all_db"],
        "m1_current_ma": f["current_ma"],
        "bias_current_ma": f["bias_ma"],
        "iref_room_v": f["iref_room_v"],
        "margin_bias": f["margin_bias"],
        "drain_line": f["drain_line"] - (vdd - 0.12),
        "margin1": f["margin1"],
        "margin2": f["margin2"],
        "gate_low": f["vcas"] - f["gate_low"],
        "gate_high": (vdd - 0.1) - f["vcas"],
        "reverse_path": f["reverse_path"],
        "isolation_db": f["isolation_db"],
    }


def spread(models, key, reference="tt"):
    """Greatest departure of a figure from its value at the reference corner,
    above and below: (corner, departure) each."""
    if reference not in models:
        raise DesignError(f"design: no {reference} corner")
    base = models[reference].figures[key]
    up = greatest(models, key)
    down = least(models, key)
    return {"above": (up[0], up[1] - base), "below": (down[0], base - down[1])}


SIGMA_BOUND = 0.035            # sigma/mean of M1's current, the plan's budget row


def mismatch_row(mc):
    """The greatest sigma/mean of M1's current over the corners against its
    budget; ties go to the first corner."""
    if not mc:
        raise DesignError("design: no Monte Carlo corners")
    corner = max(mc, key=lambda n: mc[n]["full"]["sigma_mean"])
    worst = mc[corner]["full"]["sigma_mean"]
    return {"budget": "bias_sigma", "about": "sigma/mean of M1's current under mismatch, one "
            "kit device per finger", "bound": SIGMA_BOUND, "kind": "max", "worst": worst,
            "corner": corner, "closes": worst <= SIGMA_BOUND}


def closing(models):
    """Each budget at its worst corner, and whether it closes."""
    rows = []
    values = {name: budget_values(m) for name, m in models.items()}
    for key, text, bound, kind in BUDGETS:
        picks = {name: v[key] for name, v in values.items()}
        pick = max if kind == "max" else min
        corner = pick(picks, key=lambda n: picks[n])
        worst = picks[corner]
        closes = worst <= bound if kind == "max" else worst >= bound
        rows.append({"budget": key, "about": text, "bound": bound, "kind": kind,
                     "worst": worst, "corner": corner, "closes": closes})
    base = models["tt"].figures["current_ma"] if "tt" in models else None
    for budget, key, about, bound, scale in (
            ("cin_movement", "cin_ff", "input capacitance movement from tt (fF)", 28.0, 1.0),
            ("gain_spread", "gain_db", "gain spread from tt (dB)", 3.0, 1.0),
            ("bias_drift", "current_ma", "bias current drift from tt, mirrors in place", 0.15,
             base)):
        both = spread(models, key)
        side = "above" if both["above"][1] >= both["below"][1] else "below"
        corner, moved = both[side][0], both[side][1] / scale
        rows.append({"budget": budget, "about": about, "bound": bound, "kind": "max",
                     "worst": moved, "corner": corner, "closes": moved <= bound})
    return rows


# ------------------------------------------------------------------------------
# Design point file
# ------------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, dict):
        return {k: _plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, str)) or value is None:
        return value
    return float(f"{float(value):.7g}")


def predictions(models):
    return {name: {"figures": m.figures, "terms": m.terms, "hand_only": m.hand_only,
                   "budgets": budget_values(m)}
            for name, m in models.items()}


TOLERANCE_FIGURES = ("current_ma", "margin1", "margin2", "margin_bias", "iref_room_v",
                     "isolation_db", "gain_db", "nf_all_db")
TOLERANCE_ROWS = (("margin1", "Vds - Vdsat of M1 (V)", 0.1),
                  ("margin2", "Vds - Vdsat of M2 (V)", 0.1),
                  ("margin_bias", "least Vds - Vdsat of the bias devices (V)", 0.1),
                  ("iref_room_v", "room between the IREF pin and VDDB (V)", 0.4))


def tolerance_rows(shifted):
    """Margins and the IREF pin's room with IREF off by the stated tolerance,
    each at its worst corner."""
    rows = []
    for key, about, bound in TOLERANCE_ROWS:
        picks = [(label, name, m.figures[key]) for label, models in shifted.items()
                 for name, m in models.items()]
        label, corner, worst = min(picks, key=lambda p: p[2])
        rows.append({"budget": f"{key}_iref", "about": f"{about} with IREF {label}",
                     "bound": bound, "kind": "min", "worst": worst,
                     "corner": corner, "closes": worst >= bound})
    return rows


def point(inputs, corners, folder, progress=lambda text: None, mc=None):
    """The design point's data. mc, where given, stands for the Monte Carlo
    runs (a committed file's mismatch table); otherwise they run here."""
    design, rg, models, halved, rg_halved, halved_models, passes = size(inputs, corners, folder,
                                                                         progress)
    if mc is None:
        counts = mismatch.counts(inputs, corners)
        progress(f"design: Monte Carlo, {sum(counts.values())} samples over "
                 f"{len(corners)} corners")
        mc = mismatch.run(inputs, corners, design, models, Path(folder) / "mismatch")
    tolerance = inputs["design"]["iref_tolerance"]
    shifted = {}
    for label, factor in ((f"+{100 * tolerance:g} %", 1 + tolerance),
                          (f"-{100 * tolerance:g} %", 1 - tolerance)):
        variant = replace(design, current=design.current * factor)
        progress(f"design: IREF {label}, {len(corners)} corners")
        shifted[label] = evaluate(inputs, corners, variant,
                                  Path(folder) / f"iref{factor:g}", rg)
    data = {
        "generator": "python -m analysis design (analysis/design.py)",
        "kit": inputs["kit"],
        "corners": [c.name for c in corners],
        "design": design.to_dict(),
        "iref": design.iref,
        "replica": design.replica,
        "rg_m1_ohm": rg,
        "rdeg_ohm": 0.0,
        "sizing": passes,
        "predictions": predictions(models),
        "closing": closing(models) + [mismatch_row(mc)] + tolerance_rows(shifted),
        "mismatch": mc,
        "iref_tolerance": {label: {name: {k: m.figures[k] for k in TOLERANCE_FIGURES}
                                   for name, m in ms.items()}
                           for label, ms in shifted.items()},
        "halved": {"design": halved.to_dict(), "rg_m1_ohm": rg_halved,
                   "predictions": predictions(halved_models)},
    }
    return _plain(data)
