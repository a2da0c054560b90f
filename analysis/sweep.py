# ==============================================================================
# sweep.py : nfet_01v8 device data over geometry, density and corner
# ==============================================================================
# CI runs the cut of the [sweep] table (ci_ keys); the full sweep runs every
# corner, width, length and density. One folder a run.

import csv
from pathlib import Path

from . import corners as corner_set
from . import device as dev
from . import spice

COLUMNS = ["corner", "w_um", "l_um", "fingers", "density_ua_um", "vgs", "vth", "overdrive",
           "vdsat", "gm_over_id", "gm_us_um", "gds_us_um", "gmb_us_um", "cgg_ff_um",
           "cgs_ff_um", "cgd_ff_um", "cgb_ff_um", "ft_ghz", "alpha", "gamma", "gamma_gm",
           "flicker_share"]


def tag(value):
    return f"{value:g}".replace(".", "p")


def requests(widths, lengths, densities, vds, fingers=1, whole=False):
    out = []
    for w in widths:
        for l in lengths:
            for j in densities:
                label = f"w{tag(w)}_l{tag(l)}_j{tag(j)}_n{fingers}"
                out.append(dev.Request(label, w, l, fingers, j * 1e-6 * w * fingers,
                                       vds=vds, whole=whole))
    return out


def row(corner, data):
    r = data.request
    width = r.w * r.fingers
    per_um = lambda key, scale: data[key] / width * scale
    return {"corner": corner, "w_um": r.w, "l_um": r.l, "fingers": r.fingers,
            "density_ua_um": r.current / width * 1e6, "vgs": data["vgs"], "vth": data["vth"],
            "overdrive": data.overdrive, "vdsat": data["vdsat"],
            "gm_over_id": data["gm"] / data["id"], "gm_us_um": per_um("gm", 1e6),
            "gds_us_um": per_um("gds", 1e6), "gmb_us_um": per_um("gmb", 1e6),
            "cgg_ff_um": per_um("cgg", 1e15), "cgs_ff_um": per_um("cgs", 1e15),
            "cgd_ff_um": per_um("cgd", 1e15), "cgb_ff_um": per_um("cgb", 1e15),
            "ft_ghz": data.ft / 1e9, "alpha": data.alpha, "gamma": data.gamma,
            "gamma_gm": data.gamma_gm, "flicker_share": data.flicker_share}


def _corner(job):
    kit_root, corner, asked, folder, frequency = job
    data = dev.probe(kit_root, corner, asked, folder, frequency)
    return [row(corner.name, data[r.label]) for r in asked]


def run(inputs, corners, folder, full=False):
    s = inputs["sweep"]
    if full:
        chosen = corners
        widths, lengths, densities = s["widths"], s["lengths"], s["densities"]
    else:
        chosen = [corner_set.by_name(corners, name) for name in s["ci_corners"]]
        widths, lengths, densities = s["ci_widths"], s["ci_lengths"], s["ci_densities"]
    # one run a corner, width and length keeps each deck small
    jobs = [(inputs["kit_root"], c, requests([w], [l], densities, s["vds"]),
             Path(folder) / f"{c.name}_w{tag(w)}_l{tag(l)}", inputs["source"]["frequency"])
            for c in chosen for w in widths for l in lengths]
    parts = spice.each(_corner, jobs)
    return [r for part in parts for r in part]


def write(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for r in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
