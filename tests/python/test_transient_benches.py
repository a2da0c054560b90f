# ==============================================================================
# test_transient_benches.py : start-up and kick benches against hand figures
# ==============================================================================

import math
from pathlib import Path

import pytest

from analysis import bench_check
from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import inputs as stated
from analysis import network as net
from analysis import spice
from analysis import transient

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "build" / "xschem"


@pytest.fixture(scope="module")
def point():
    data, design, _ = dp.load()
    return data, design


@pytest.fixture(scope="module")
def typical(inputs):
    return corner_set.by_name(corner_set.load(), "tt"), net.Parts(inputs)


def edited(bench, kit_root, corner, edits):
    """The netlisted bench at the corner, with each (old, new) edit made once."""
    text = bench_check.deck(DECKS / f"tb_{bench}.spice", kit_root, corner)
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def test_startup_against_gate_feed(inputs, point, typical, folder):
    """settle_us against the ramp and the gate feed's constant: IN charges
    through R_b onto C_block and M1's input capacitance, and M1's current is
    within 1 % once IN is within 0.01 I/gm of VBIAS. The bias itself follows
    the supply, so VBIAS must be within 1 % a few us after the ramp."""
    data, design = point
    corner, parts = typical
    figures = data["predictions"]["tt"]["figures"]
    text = edited("startup", stated.kit_root(inputs["kit"]), corner,
                  [("wrdata startup.txt ibias_ma final_ma",
                    "wrdata startup.txt ibias_ma final_ma v(vbias)")])
    spice.run(text, folder)
    times, current, final, vbias = transient.read(folder / transient.STARTUP_FILE,
                                                  ("ibias_ma", "final_ma", "v(vbias)"))
    settled = transient.settle(times, current, final[0])

    tau = parts.stated["r_bias"] * (design.c_block + 1e-15 * figures["cin_ff"])
    step = 0.01 * figures["current_ma"] / figures["gm1_ms"]
    hand = 1e-6 + tau * math.log(figures["vbias"] / step)
    assert settled == pytest.approx(hand, rel=0.05)

    bias = transient.settle(times, vbias, vbias[-1])
    assert bias < 5e-6 < 0.02 * settled


def test_kick_decay_against_loaded_q(inputs, point, typical, folder):
    """The ring's time constant against 2 Q / w0: Q of 39.8 for the coil and
    the tuning capacitor alone (63 ns), and lower with M1's input
    conductance in parallel."""
    data, _ = point
    corner, parts = typical
    text = edited("kick", stated.kit_root(inputs["kit"]), corner,
                  [("tran 1e-10 2.005e-06 0 1e-10\nlet dout = v(out) - v(out)[0]\n"
                    "wrdata kick_burst.txt dout\nalterparam kick = 0\nreset\n",
                    "tran 1e-10 6e-07 0 1e-10\nlet dout = v(out) - v(out)[0]\n"
                    "wrdata kick_burst.txt dout\nquit\n")])
    spice.run(text, folder)
    times, excursion = transient.read(folder / transient.BURST_FILE, ("dout",))
    decay = transient.decay(times, excursion, 1 / inputs["source"]["frequency"])

    rp, _ = net.coil_equivalent(parts.coil_r, parts.coil_l, parts.omega)
    reactance = parts.omega * parts.coil_l
    q_plain = 1 / (1 / (rp / reactance) + 1 / parts.stated["q_cap"])
    assert q_plain == pytest.approx(39.8, abs=0.05)
    gin = 1e-6 * data["predictions"]["tt"]["figures"]["gin_us"]
    q_loaded = 1 / (1 / q_plain + gin * reactance)
    assert decay == pytest.approx(2 * q_plain / parts.omega, rel=0.10)
    assert decay == pytest.approx(2 * q_loaded / parts.omega, rel=0.02)


# ------------------------------------------------------------------------------
# Full form
# ------------------------------------------------------------------------------

def test_characterise_forms_apply(inputs):
    """Every edit of every form of make characterise is found on the netlisted
    benches as often as it must be, so no form runs the short form by mistake."""
    from analysis import characterise
    design = dp.load()[1]
    jobs = characterise.jobs(stated.kit_root(inputs["kit"]), corner_set.load(), 5e-9,
                             design.c_block, ROOT / "build" / "test")
    assert {(job.bench, job.form) for job in jobs} == {
        ("kick", "short"), ("kick", "full"), ("kick", "block"), ("kick", "loose"),
        ("kick", "burst_0.001"), ("kick", "burst_0.01"), ("startup", "short"),
        ("startup", "full")}
    for job in jobs:
        text = characterise.deck(job)
        for old, new, _ in job.edits:
            assert old not in text and (not new or new in text)


def test_characterise_unknown_form_stops(inputs):
    from analysis import characterise
    with pytest.raises(characterise.CharacteriseError, match="no form burst_1"):
        characterise.jobs(stated.kit_root(inputs["kit"]), corner_set.load(), 5e-9, 1e-10,
                          ROOT / "build" / "test", ["short", "burst_1"])


def test_characterise_missing_edit_stops(inputs):
    from analysis import characterise
    corner = corner_set.by_name(corner_set.load(), "tt")
    job = characterise.Job("kick", "full", corner, (("reltol=1e-3", "reltol=1e-7", 1),),
                           stated.kit_root(inputs["kit"]), ROOT / "build" / "test", 5e-9)
    with pytest.raises(characterise.CharacteriseError, match="0 times, not 1"):
        characterise.deck(job)
