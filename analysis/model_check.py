# ==============================================================================
# model_check.py : the hand model's design point against ngspice
# ==============================================================================

import math
from pathlib import Path

from . import compare
from . import corners as corner_set
from . import design_point as dp
from . import device as dev
from . import spice
from . import stage as stg
from . import stage_sim


# figure: (kind, bar); relative bars are fractions, absolute ones in dB
TOLERANCES = {
    "gm1": ("relative", 0.15),
    "cgs1": ("relative", 0.15),
    "cgd1": ("relative", 0.15),
    "cin": ("relative", 0.15),
    "gain_db": ("absolute", 1.5),
    "excess": ("relative", 0.30),
    # the bias and the isolation, held to the design point so that a change shows
    "current": ("relative", 0.05),
    "bias_current": ("relative", 0.05),
    "iref_room": ("volts", 0.02),
    "margin1": ("volts", 0.02),
    "margin2": ("volts", 0.02),
    # the design point models VCAS's admittance, so isolation holds to 0.1 dB
    "isolation_db": ("absolute", 0.1),
}
TERMS = ("C_tune", "C_block", "R_bias", "M1_channel", "M1_flicker", "M2_channel",
         "M2_flicker", "RL")
for _term in TERMS:
    TOLERANCES[f"term_{_term}"] = ("relative", 0.30)
SIM_ONLY = ("R_shift", "replica", "mirrors", "other")
HAND_ONLY = ("Rg", "induced_gate", "correlation")
# predicted figures that the rows read
FIGURES = ("gm1_ms", "cgs1_ff", "cgd1_ff", "cin_ff", "gain_db", "excess", "current_ma",
           "bias_ma", "iref_room_v", "margin1", "margin2", "isolation_db")


class CheckError(Exception):
    pass


def row(figure, hand, sim):
    if figure not in TOLERANCES:
        raise CheckError(f"model_check: no tolerance for {figure}")
    kind, bar = TOLERANCES[figure]
    for value in (hand, sim):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CheckError(f"model_check: {figure} reads {value!r}")
    if kind == "relative":
        ok = compare.within(hand, sim, bar)
        deviation = compare.deviation(hand, sim)
    else:
        ok = compare.near(hand, sim, bar)
        deviation = hand - sim
    return {"figure": figure, "hand": hand, "sim": sim, "deviation": deviation,
            "kind": kind, "bar": bar, "ok": ok}


def rows_of(prediction, sim, device_sim):
    """Compared rows of one corner: prediction from the design point file,
    sim a stage_sim.Result, device_sim M1's device.Data at the simulated bias."""
    f = prediction["figures"]
    t = prediction["terms"]
    rows = [row("gm1", f["gm1_ms"] * 1e-3, sim.figures["gm_m1"]),
            row("cgs1", f["cgs1_ff"] * 1e-15, device_sim["cgs"]),
            row("cgd1", f["cgd1_ff"] * 1e-15, device_sim["cgd"]),
            row("cin", f["cin_ff"] * 1e-15, sim.figures["cin"]),
            row("gain_db", f["gain_db"], sim.figures["gain_db"]),
            row("excess", f["excess"], sim.figures["excess"]),
            row("current", f["current_ma"] * 1e-3, sim.figures["current"]),
            row("bias_current", f["bias_ma"] * 1e-3, sim.figures["bias_current"]),
            row("iref_room", f["iref_room_v"], sim.figures["iref_room"]),
            row("margin1", f["margin1"], sim.figures["margin1"]),
            row("margin2", f["margin2"], sim.figures["margin2"]),
            row("isolation_db", f["isolation_db"], sim.figures["isolation_db"])]
    for term in TERMS:
        if term not in t or term not in sim.terms:
            raise CheckError(f"model_check: term {term} is missing")
        rows.append(row(f"term_{term}", t[term], sim.terms[term]))
    return rows


def worst(by_corner):
    """For each figure, the corner whose deviation stands furthest from zero
    against its bar: {figure: (corner, row)}."""
    if not by_corner:
        raise CheckError("model_check: no corners")
    result = {}
    for corner, rows in by_corner.items():
        for r in rows:
            score = abs(r["deviation"]) / r["bar"]
            best = result.get(r["figure"])
            if best is None or score > abs(best[1]["deviation"]) / best[1]["bar"]:
                result[r["figure"]] = (corner, r)
    return result


def _run(job):
    inputs, corner, design, folder = job
    kit_root = inputs["kit_root"]
    sim = stage_sim.run(kit_root, corner, design, Path(folder) / "stage", inputs)
    request = stg.probe_request("m1", design.m1, sim.figures["current"], vds=sim.figures["x"])
    device_sim = dev.probe(kit_root, corner, [request], Path(folder) / "device",
                           inputs["source"]["frequency"])["m1"]
    return corner.name, sim, device_sim


def simulate(inputs, corners, design, folder):
    jobs = [(inputs, c, design, Path(folder) / c.name) for c in corners]
    results = spice.each(_run, jobs)
    return {name: (sim, device_sim) for name, sim, device_sim in results}


def require(data, path, corners):
    """Every predicted figure and term that the rows read, before any run."""
    for corner in corners:
        prediction = data["predictions"].get(corner.name)
        if not isinstance(prediction, dict):
            raise dp.DesignPointError(f"design point: {path} has no predictions.{corner.name}")
        for table, keys in (("figures", FIGURES), ("terms", TERMS)):
            values = prediction.get(table)
            if not isinstance(values, dict):
                raise dp.DesignPointError(f"design point: {path} has no "
                                          f"predictions.{corner.name}.{table}")
            for key in keys:
                value = values.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    what = "no" if key not in values else f"a garbled ({value!r})"
                    raise dp.DesignPointError(f"design point: {path} has {what} "
                                          f"predictions.{corner.name}.{table}.{key}")


def check(inputs, point_path, folder, names=None):
    data, design, _ = dp.load(point_path)
    corners = corner_set.load()
    if names:
        corners = [corner_set.by_name(corners, n) for n in names]
    require(data, point_path, corners)
    sims = simulate(inputs, corners, design, folder)
    by_corner = {name: rows_of(data["predictions"][name], sim, device_sim)
                 for name, (sim, device_sim) in sims.items()}
    return data, sims, by_corner


UNITS = {"relative": "%", "absolute": "dB", "volts": "V"}


def shown_of(r):
    """The deviation and the bar of a row as text."""
    if r["kind"] == "relative":
        return f"{100 * r['deviation']:+.1f} %", f"{100 * r['bar']:.0f} %"
    unit = UNITS[r["kind"]]
    return f"{r['deviation']:+.3f} {unit}", f"{r['bar']} {unit}"


def lines_of(data, sims, by_corner):
    out = []
    add = out.append
    add("# hand model (design point file) against ngspice, stage in the bench network")
    for name, rows in by_corner.items():
        sim = sims[name][0]
        add(f"# {name}")
        for r in rows:
            shown, bar = shown_of(r)
            add(f"{name}_{r['figure']} = {r['hand']:.5g}  ngspice {r['sim']:.5g}  "
                f"{shown}  (bar {bar}{'' if r['ok'] else ', MISSES'})")
        add(f"{name}_sim_only = " + "  ".join(f"{k} {sim.terms[k]:.5f}" for k in SIM_ONLY))
        hand = data["predictions"][name]["hand_only"]
        add(f"{name}_hand_only = " + "  ".join(f"{k} {hand[k]:.5f}" for k in HAND_ONLY))
        add(f"{name}_sim = nf {sim.figures['nf_db']:.4f} dB  gain {sim.figures['gain_db']:.3f} dB"
            f"  isolation {sim.figures['isolation_db']:.2f} dB  margin1 "
            f"{sim.figures['margin1']:.4f} V  margin2 {sim.figures['margin2']:.4f} V  "
            f"current {sim.figures['current'] * 1e3:.4f} mA")
    add("# worst entry of each figure over the corners")
    for figure, (corner, r) in worst(by_corner).items():
        add(f"worst_{figure} = {shown_of(r)[0]} at {corner}")
    misses = [f"{c}:{r['figure']}" for c, rows in by_corner.items() for r in rows if not r["ok"]]
    add(f"misses = {len(misses)}" + (f"  ({', '.join(misses)})" if misses else ""))
    return out, misses
