# ==============================================================================
# study.py : network study and note reproduction figures
# ==============================================================================

import math

import numpy as np

from . import design_point as dp
from . import network as net
from . import note


# ------------------------------------------------------------------------------
# Network study
# ------------------------------------------------------------------------------

def bench(parts):
    """The bench network: tuned coil, blocking capacitor, bias resistor and
    the candidate's input capacitance."""
    return dp.bench_network(parts, cin=parts.stated["c_amp"])


def table(inputs):
    """(network, Rp, NF alone, NF with the design Rn) for the compared networks."""
    parts = net.Parts(inputs)
    rn = inputs["study"]["rn_design"]
    networks = [net.tuned_coil(parts)]
    for rp in (3e3, 5e3, 10e3, 30e3):
        networks.append(net.series_inductor(parts, rp))
    networks.append(net.series_capacitor(parts, inputs["study"]["rp_first"]))
    networks.append(net.series_capacitor(parts, 1e3))
    rows = []
    for network in networks:
        rows.append((network.name, network.rp(), net.db(network.noise_factor()),
                     net.db(network.noise_factor(rn))))
    return rows


def feeds(inputs):
    """The gate feeds on the tuned coil, with the candidate's input capacitance."""
    parts = net.Parts(inputs)
    cin = parts.stated["c_amp"]
    return [dp.bench_network(parts, cin=cin), net.tuned_coil(parts, cin=cin, feed="coil")]


def rp_grid(inputs):
    study = inputs["study"]
    return np.geomspace(study["rp_min"], study["rp_max"], int(study["rp_points"]))


def sweep_one(inputs, rn):
    """(Rp, NF in dB, network) of the best network at each Rp, the coil's own
    Rp included, for one amplifier noise resistance."""
    parts = net.Parts(inputs)
    own = net.coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)[0]
    points = []
    for rp in sorted(set(rp_grid(inputs)) | {own}):
        choice = net.best([(n.name, n.noise_factor(rn)) for n in net.step_up(parts, rp)])
        points.append((rp, net.db(choice[1]), choice[0]))
    return points


def sweep(inputs):
    return {rn: sweep_one(inputs, rn) for rn in inputs["study"]["rn"]}


def best_rp(inputs, rn):
    """The point of least noise figure over the sweep, for one Rn."""
    return min(sweep_one(inputs, rn), key=lambda point: point[1])


def break_even(inputs, rp):
    """Amplifier noise resistance at which a series-inductor step-up to rp
    equals the tuned coil. F is linear in Rn, so this is one division."""
    parts = net.Parts(inputs)
    tuned = net.tuned_coil(parts)
    stepped = net.series_inductor(parts, rp)
    slope = lambda n: n.noise_factor(1.0) - n.noise_factor(0.0)
    return ((stepped.noise_factor() - tuned.noise_factor())
            / (slope(tuned) - slope(stepped)))


def crossover(inputs):
    """Rn above which a small step-up over the coil's own Rp starts to pay."""
    parts = net.Parts(inputs)
    own = net.coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)[0]
    return break_even(inputs, own * 1.001)


def cross_check_networks(inputs):
    """The networks held against ngspice: the chosen network with its feed,
    a series inductor at 10 kOhm, the bias fed through the coil (a series
    resistance in the coil's loop) and the first plan."""
    parts = net.Parts(inputs)
    return {"bench": bench(parts),
            "series_inductor_10k": net.series_inductor(parts, 10e3),
            "coil_feed": net.tuned_coil(parts, cin=parts.stated["c_amp"], feed="coil"),
            "first_plan": net.series_capacitor(parts, inputs["study"]["rp_first"])}


# ------------------------------------------------------------------------------
# Reproduction of the note
# ------------------------------------------------------------------------------

TABLE_1 = {10e3: [0.072, 0.056, 0.049, 0.045],
           50e3: [0.333, 0.261, 0.227, 0.209],
           100e3: [0.641, 0.506, 0.442, 0.407]}
TABLE_2 = {500e-9: (1240e-6, [1.06, 0.88, 0.80, 0.77]),
           700e-9: (880e-6, [0.67, 0.52, 0.45, 0.42]),
           900e-9: (720e-6, [0.53, 0.39, 0.32, 0.28])}
V_ON = [0.10, 0.15, 0.20, 0.25]


def omega_of(inputs):
    return 2 * math.pi * inputs["source"]["frequency"]


def reproduction(inputs):
    """Figures of Sec. IV by the assumed device, with the note's values."""
    n = inputs["note"]
    omega = omega_of(inputs)
    noise = note.noise_of(n)
    law = note.assumed_law(inputs["note.assumed"])
    device = law.device(n["w_eff"], n["v_on"])
    source = note.source_of(n["r_opt"], n["l_opt"], omega)
    return {
        "r_opt": (1 / note.g_opt(device, omega, noise), n["r_opt"]),
        "l_opt": (-1 / (omega * note.b_opt(device, omega, noise)), n["l_opt"]),
        "nf_eq1": (note.db(note.eq1(device, source, omega, noise)), n["nf_eq1"]),
        "nf_eq5": (note.db(note.eq5(device, source, omega, noise)), n["nf_eq5"]),
        "nf_eq5_plus": (note.db(note.eq5(device, source, omega, noise, printed=False)),
                        n["nf_eq5"]),
        "nf_nodal": (note.db(note.nodal(device, source, omega, noise)), n["nf_eq5"]),
    }


def tables(inputs, law):
    """Table I and Table II by Eq. (5) with a device law. A Table II row holds
    the best width and its NF, the note's width and NF, and the NF at the
    note's width."""
    n = inputs["note"]
    omega = omega_of(inputs)
    noise = note.noise_of(n)
    one = {}
    for rp, quoted in TABLE_1.items():
        source = note.source_of(rp, n["l_opt"], omega)
        one[rp] = [(note.db(note.eq5(law.device(n["w_eff"], v), source, omega, noise)), q)
                   for v, q in zip(V_ON, quoted)]
    two = {}
    for l_src, (width, quoted) in TABLE_2.items():
        source = note.source_of(100e3, l_src, omega)
        rows = []
        for v, q in zip(V_ON, quoted):
            best, f = note.best_width(law, v, source, omega, noise)
            at_width = note.eq5(law.device(width, v), source, omega, noise)
            rows.append((best, note.db(f), width, q, note.db(at_width)))
        two[l_src] = rows
    return one, two
