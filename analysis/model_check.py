# ==============================================================================
# model_check.py : the hand model's design point against ngspice
# ==============================================================================
# python -m analysis.model_check POINT FOLDER runs the stage of the design
# point file in the bench network at every corner and holds each compared
# figure to its tolerance. It writes FOLDER/model_check.txt and exits 1 when
# a comparison misses.

import math
import sys
from pathlib import Path

from . import compare
from . import corners as corner_set
from . import design as dsg
from . import device as dev
from . import inputs as stated
from . import spice
from . import stage_sim


# figure: (kind, bar); relative bars are fractions, absolute ones in dB
TOLERANCES = {
    "gm1": ("relative", 0.15),
    "cgs1": ("relative", 0.15),
    "cgd1": ("relative", 0.15),
    "cin": ("relative", 0.15),
    "gain_db": ("absolute", 1.5),
    "excess": ("relative", 0.30),
    # not bars of the plan: the bias and isolation that the design point states
    "current": ("relative", 0.05),
    "margin1": ("volts", 0.02),
    "margin2": ("volts", 0.02),
    "isolation_db": ("absolute", 1.5),
}
TERMS = ("C_tune", "C_block", "R_bias", "M1_channel", "M1_flicker", "M2_channel",
         "M2_flicker", "RL")
for _term in TERMS:
    TOLERANCES[f"term_{_term}"] = ("relative", 0.30)
SIM_ONLY = ("R_shift", "replica", "other")
HAND_ONLY = ("Rg", "induced_gate", "correlation")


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
    kit_root, corner, design, folder = job
    sim = stage_sim.run(kit_root, corner, design, Path(folder) / "stage")
    request = dev.Request("m1", design.m1.w, design.m1.l, design.m1.fingers,
                          sim.figures["current"], vds=sim.figures["x"])
    device_sim = dev.probe(kit_root, corner, [request], Path(folder) / "device")["m1"]
    return corner.name, sim, device_sim


def simulate(kit_root, corners, design, folder):
    jobs = [(kit_root, c, design, Path(folder) / c.name) for c in corners]
    results = spice.each(_run, jobs)
    return {name: (sim, device_sim) for name, sim, device_sim in results}


def check(point_path, folder, names=None):
    data, design, _ = dsg.load(point_path)
    inputs = stated.load()
    corners = corner_set.load()
    if names:
        corners = [corner_set.by_name(corners, n) for n in names]
    missing = [c.name for c in corners if c.name not in data["predictions"]]
    if missing:
        raise CheckError(f"model_check: {point_path} has no predictions at {missing}")
    sims = simulate(inputs["kit_root"], corners, design, folder)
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


def main(argv):
    if len(argv) != 3:
        print("usage: python -m analysis.model_check POINT FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[2])
    data, sims, by_corner = check(argv[1], folder / "model_check")
    out, misses = lines_of(data, sims, by_corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_check.txt").write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
