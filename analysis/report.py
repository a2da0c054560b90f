# ==============================================================================
# report.py : figures of the hand analysis, part 1
# ==============================================================================
# The ngspice cross-checks run in FOLDER/spice/NAME, one folder a run.

from pathlib import Path

from . import compare
from . import network as net
from . import note
from . import poly_feed
from . import spice
from . import study


def lines_of(inputs, folder):
    parts = net.Parts(inputs)
    out = []
    add = out.append

    add("# note reproduction, assumed 0.18 um device at W_eff = 840 um, V_on = 250 mV")
    for name, (value, quoted) in study.reproduction(inputs).items():
        scale = 1e9 if name == "l_opt" else 1.0
        add(f"{name} = {value * scale:.6g}  note {quoted * scale:.6g}  "
            f"deviation {100 * (value / quoted - 1):+.1f} %")
    omega = study.omega_of(inputs)
    law = note.implied_law(inputs["note"], inputs["note.assumed"], omega)
    device = law.device(inputs["note"]["w_eff"], inputs["note"]["v_on"])
    assumed = note.assumed_law(inputs["note.assumed"]).device(
        inputs["note"]["w_eff"], inputs["note"]["v_on"])
    add("# device, assumed against implied by the note's figures")
    for name, a, b in (("alpha", assumed.alpha, device.alpha),
                       ("cgs_ff", assumed.cgs * 1e15, device.cgs * 1e15),
                       ("gm_ms", assumed.gm * 1e3, device.gm * 1e3),
                       ("rg_ohm", assumed.rg, device.rg),
                       ("rs_ohm", assumed.rs, device.rs)):
        add(f"{name} = {a:.5g}  implied {b:.5g}")
    for label, which in (("implied", law), ("assumed", note.assumed_law(inputs["note.assumed"]))):
        one, two = study.tables(inputs, which)
        add(f"# Table I by Eq. (5), {label} device: NF (dB) against the note, V_on 100 to 250 mV")
        for rp, row in one.items():
            add(f"table1_{rp / 1e3:.0f}k = " + "  ".join(f"{a:.3f}/{q:.3f}" for a, q in row))
        add(f"# Table II by Eq. (5), {label} device: best W (um), its NF, NF at the "
            "note's W (dB), against the note's W and NF")
        for l_src, row in two.items():
            add(f"table2_{l_src * 1e9:.0f}nh = " + "  ".join(
                f"{w * 1e6:.0f}/{nw * 1e6:.0f} {a:.3f} {at:.3f}/{q:.3f}"
                for w, a, nw, q, at in row))

    rp, lp = net.coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)
    add("# coil")
    add(f"coil_rp_ohm = {rp:.5g}")
    add(f"coil_lp_nh = {lp * 1e9:.5g}")

    add(f"# networks at {inputs['source']['temp']:g} C: Rp, NF alone, NF with Rn = "
        f"{inputs['study']['rn_design']:g} Ohm")
    for name, r, alone, loaded in study.table(inputs):
        add(f"network = {r:.0f} Ohm  {alone:.4f} dB  {loaded:.4f} dB  ({name})")
    add("# gate feeds on the tuned coil with the candidate's input capacitance")
    for feed in study.feeds(inputs):
        shares = "  ".join(f"{k} {v:.5f}" for k, v in feed.terms().items())
        add(f"feed = {net.db(feed.noise_factor()):.4f} dB  "
            f"{net.db(feed.noise_factor(inputs['study']['rn_design'])):.4f} dB  "
            f"({feed.name}; F - 1: {shares})")
    sections = int(inputs["poly_feed"]["sections"])
    for count in (1, sections // 2, sections):
        r_dc, y = poly_feed.admittance(inputs, count, Path(folder) / "spice" / f"poly_line_{count}")
        add(f"poly_line_{count} = {r_dc / 1e3:.1f} kOhm  {y.real * 1e6:.3f} uS  "
            f"{y.imag / parts.omega * 1e15:.2f} fF  ({count} kit devices)")
    line = poly_feed.tuned_coil(parts, y, cin=parts.stated["c_amp"])
    log = spice.run(poly_feed.network_deck(inputs, line, sections),
                    Path(folder) / "spice" / "poly_network")
    shares = "  ".join(f"{k} {v:.5f}" for k, v in line.terms().items())
    add(f"feed = {net.db(line.noise_factor()):.4f} dB  "
        f"{net.db(line.noise_factor(inputs['study']['rn_design'])):.4f} dB  "
        f"({line.name}; F - 1: {shares}; ngspice {spice.value(log, 'nf_db'):.4f} dB)")
    add(f"crossover_rn_ohm = {study.crossover(inputs):.1f}")
    add(f"break_even_5k_ohm = {study.break_even(inputs, 5e3):.1f}")
    for rn in inputs["study"]["rn"]:
        r, nf, name = study.best_rp(inputs, rn)
        add(f"best_rn_{rn:g} = {r:.0f} Ohm  {nf:.4f} dB  ({name})")

    bench = study.bench(parts)
    add("# bench network")
    add(f"c_tune_pf = {bench.shunt[0].value * 1e12:.5g}")
    add(f"bench_nf_db = {net.db(bench.noise_factor()):.5f}")
    add(f"bench_gain = {bench.gain():.4g}")

    add("# ngspice .noise of the same networks, network alone")
    checks = []
    for name, network in study.cross_check_networks(inputs).items():
        log = spice.run(net.netlist(network), Path(folder) / "spice" / name)
        simulated = spice.value(log, "nf_db")
        hand = net.db(network.noise_factor())
        checks.append((name, hand, simulated))
        add(f"check_{name} = {hand:.5f} dB  ngspice {simulated:.5f} dB  "
            f"difference {hand - simulated:+.5f} dB")
    name, hand, simulated = compare.worst(checks)
    add(f"check_worst = {abs(hand - simulated):.6f} dB  ({name}; bar 0.05 dB)")
    return out


def write(inputs, folder):
    """FOLDER/report.txt; returns its text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines_of(inputs, folder)) + "\n"
    (folder / "report.txt").write_text(text)
    return text
