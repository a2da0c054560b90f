# ==============================================================================
# mismatch.py : Monte Carlo of the bias current, one kit device per finger
# ==============================================================================
# One deck a corner holds four circuits, each drawing its own local
# variation at every sample: the whole stage with both mirrors and an ideal
# IREF (full), the stage alone with the replica current forced into VCAS
# (replica), the nfet mirror alone with its output held at node PM's voltage
# (nmirror) and the pfet mirror alone with its input current forced and its
# output held at VCAS (pmirror). The voltages and currents are the hand
# bias's at the corner. full reads M1's current, the others the current
# that each part passes on, so each gives its share of sigma/mean.
# The seed is set and a first draw thrown away before the first sample, so
# that the samples follow from the seed alone. Each sample's circuit is
# removed before the next is drawn: mc_source keeps every earlier circuit in
# memory otherwise (a 120-sample run reached the 17 GB data limit).

import math
import statistics
from pathlib import Path

from . import corners as corner_set
from . import design_point as dp
from . import spice
from . import stage as stg

PARTS = ("full", "replica", "nmirror", "pmirror")


class MismatchError(Exception):
    pass


def deck(kit_root, corner, design, bias, samples, seed):
    """bias: the hand Bias at the corner."""
    if not (isinstance(samples, int) and samples >= 2):
        raise MismatchError(f"mismatch: samples = {samples!r} must be a count of 2 or more")
    if not (isinstance(seed, int) and seed >= 1):
        raise MismatchError(f"mismatch: seed = {seed!r} must be a count of 1 or more")
    mirror = bias.mirror
    pin = mirror["supply"] - mirror["replica"] - design.iref
    if not pin > 0:
        raise MismatchError(f"mismatch: the pfet mirror's input current reads {pin:.4g} A")
    lines = [f"bias current Monte Carlo at {corner.name}",
             corner_set.header(kit_root, corner, mismatch=True),
             stg.subcircuit(design), stg.subcircuit(design, mirrors=False),
             f"Vddb vddb 0 {corner.vdd:g}",
             "* full: the stage with both mirrors, IN at VBIAS",
             f"Vdda vdda 0 {corner.vdd:g}",
             "Xfull vbias_f out_f vbias_f iref_f vdda vddb 0 lna_stage",
             f"Ifull vddb iref_f dc {design.iref:.9g}",
             "* replica: the stage with the replica current forced into VCAS",
             f"Vddr vddr 0 {corner.vdd:g}",
             "Xrep vbias_r out_r vbias_r vcas_r vddr 0 lna_replica",
             f"Irep vddb vcas_r dc {bias.replica:.9g}",
             "* nmirror: IREF in, output held at PM",
             f"Inm vddb in_n dc {design.iref:.9g}",
             f"Xnm in_n out_n 0 0 {dp.mirror_cell(design.mirror_n)[0]}",
             f"Vnm out_n 0 dc {mirror['pm']:.9g}",
             "* pmirror: its input current in, output held at VCAS",
             f"Ipm in_p 0 dc {pin:.9g}",
             f"Xpm in_p out_p vddb vddb {dp.mirror_cell(design.mirror_p)[0]}",
             f"Vpm out_p 0 dc {bias.vcas:.9g}",
             ".control",
             f"setseed {seed}",
             "mc_source",
             f"repeat {samples}",
             "op",
             'echo "mc_full = $&i(vdda)"',
             'echo "mc_replica = $&i(vddr)"',
             'echo "mc_nmirror = $&i(vnm)"',
             'echo "mc_pmirror = $&i(vpm)"',
             "remcirc",
             "mc_source",
             "end",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log, samples):
    """The samples of each part from a log; a missing log, a count other
    than samples, a garbled or a non-positive value stops."""
    found = {}
    for part in PARTS:
        try:
            values = [abs(v) for v in spice.values(log, f"mc_{part}")]
        except spice.SpiceError as error:
            raise MismatchError(f"mismatch: {error}") from None
        if len(values) != samples:
            raise MismatchError(f"mismatch: {log} holds {len(values)} samples of {part}, "
                                f"not {samples}")
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise MismatchError(f"mismatch: {log} holds a sample of {part} that is not a "
                                "positive current")
        found[part] = values
    return found


def summary(found, seed):
    """sigma/mean of each part, the root sum of squares of the three parts,
    and the samples of M1's current."""
    result = {"samples": len(found["full"]), "seed": seed}
    for part in PARTS:
        values = found[part]
        mean = statistics.fmean(values)
        result[part] = {"mean": mean, "sigma_mean": statistics.stdev(values) / mean}
    result["parts_rss"] = math.sqrt(sum(result[p]["sigma_mean"] ** 2 for p in PARTS[1:]))
    result["values"] = found["full"]
    return result


def run_corner(kit_root, corner, design, bias, samples, seed, folder):
    log = spice.run(deck(kit_root, corner, design, bias, samples, seed), Path(folder))
    return summary(read(log, samples), seed)


def _job(job):
    kit_root, corner, design, bias, samples, seed, folder = job
    return corner.name, run_corner(kit_root, corner, design, bias, samples, seed, folder)


def counts(inputs, corners):
    """Samples of each corner: mc_samples_tt at tt, mc_samples elsewhere."""
    d = inputs["design"]
    return {c.name: int(d["mc_samples_tt"] if c.name == "tt" else d["mc_samples"])
            for c in corners}


def run(inputs, corners, design, models, folder, samples=None):
    """Monte Carlo at each corner with the hand bias of models[corner]."""
    samples = counts(inputs, corners) if samples is None else samples
    seed = int(inputs["design"]["mc_seed"])
    jobs = [(inputs["kit_root"], c, design, models[c.name].bias, samples[c.name], seed,
             Path(folder) / c.name)
            for c in sorted(corners, key=lambda c: -samples[c.name])]
    results = dict(spice.each(_job, jobs))
    return {c.name: results[c.name] for c in corners}
