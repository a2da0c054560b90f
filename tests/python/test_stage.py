# ==============================================================================
# test_stage.py : the stage, its netlist, its resistors and the crossing
# ==============================================================================

import copy
import math
from dataclasses import replace

import pytest

from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import stage as stg
from analysis import spice, stage_sim
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


@pytest.fixture(scope="module")
def point():
    return dp.load()


@pytest.fixture(scope="module")
def design(point):
    return point[1]


@pytest.mark.parametrize("change, message", [
    (lambda d: replace(d, m1=dp.Fet(2.0, 0.15, 101)), "m1 fingers = 101 is not a multiple"),
    (lambda d: replace(d, m2=dp.Fet(2.0, 0.3, 3)), "m2 fingers = 3 is not a multiple"),
    (lambda d: replace(d, m2=dp.Fet(0.41, 0.3, 64)), "w = 0.41 um lies outside"),
    (lambda d: replace(d, rl=replace(d.rl, w=0.34)), "rl = .* lies outside"),
    (lambda d: replace(d, shift=replace(d.shift, l=0.49)), "shift = .* lies outside"),
    (lambda d: replace(d, decouple_vcas=replace(d.decouple_vcas, rows=0)),
     "decouple_vcas = .* lies outside"),
    (lambda d: replace(d, decouple_vbias=replace(d.decouple_vbias, w=1.995)),
     "decouple_vbias = .* lies outside"),
    (lambda d: replace(d, c_tune=0.0), "c_tune = 0.0 must be positive"),
    (lambda d: replace(d, c_coupling=-1e-18), "c_coupling = -1e-18 must not be negative"),
    (lambda d: replace(d, mirror_p=replace(d.mirror_p, ratio=33)), "ratio = 33 is over 32"),
    (lambda d: replace(d, mirror_p=replace(d.mirror_p, w=0.415)), "w = 0.415 is under 0.42"),
    (lambda d: replace(d, mirror_p=replace(d.mirror_p, units=0)), "units = 0 is under 1"),
    (lambda d: replace(d, mirror_p=replace(d.mirror_p, device="n")),
     "mirror_p device = 'n' is not p"),
    (lambda d: replace(d, mirror_n=replace(d.mirror_n, l=0.145)), "l = 0.145 is under 0.15"),
], ids=["m1_fingers", "m2_fingers", "m2_w", "rl_w", "shift_l", "decouple_vcas", "decouple_vbias", "c_tune",
        "c_coupling", "mirror_p_ratio", "mirror_p_w", "mirror_p_units", "mirror_p_device",
        "mirror_n_l"])
def test_stage_design_limits(design, change, message):
    with pytest.raises(dp.DesignPointError, match=message):
        change(design).check()


def test_stage_design_garbled():
    with pytest.raises(dp.DesignPointError, match="design is garbled .*KeyError"):
        dp.design_of({"m1": {"w": 2.0, "l": 0.15, "fingers": 128}})
    with pytest.raises(dp.DesignPointError, match="design is garbled .*TypeError"):
        dp.design_of({"m1": {"w": 2.0, "fingers": 128, "colour": 1}})


def test_stage_netlist_counts(design):
    text = stg.subcircuit(design)
    count = lambda prefix: sum(1 for line in text.splitlines() if line.startswith(prefix))
    assert count("XM1_") == design.m1.fingers
    assert count("XM2_") == design.m2.fingers
    assert count("XMR1_") == design.m1.fingers // design.ratio
    assert count("XMR2_") == design.m2.fingers // design.ratio
    assert count("XRL_") == design.rl.series * design.rl.parallel
    assert " m=" not in text and "res_xhigh_po" not in text
    n_name, n_text = dp.mirror_cell(design.mirror_n)
    p_name, p_text = dp.mirror_cell(design.mirror_p)
    assert f"XMN iref pm vss vss {n_name}" in text.splitlines()
    assert f"XMP pm vcas vddb vddb {p_name}" in text.splitlines()
    assert ".subckt lna_stage in out vbias iref vdda vddb vss" in text.splitlines()
    for mirror, cell in ((design.mirror_n, n_text), (design.mirror_p, p_text)):
        inputs = len([line for line in cell.splitlines() if line.startswith("XF")
                      and line.split()[1] == "IN"])
        outputs = len([line for line in cell.splitlines() if line.startswith("XF")
                       and line.split()[1] == "OUT"])
        assert (inputs, outputs) == (2 * mirror.units, 2 * mirror.units * mirror.ratio)


def test_stage_halved_keeps_the_replica(design):
    halved = design.halved()
    assert halved.m1.fingers == design.m1.fingers // 2
    assert halved.m1r == design.m1r
    assert halved.iref == pytest.approx(design.iref)
    assert halved.current == pytest.approx(design.current / 2)


def test_stage_load_against_the_kit_formula(inputs, design, folder):
    """RL at tt against the res_high_po terms of the kit's model: one head of
    345.83 Ohm per um of width plus 0.156 um, a body of 325 Ohm/sq over
    l + 0.247 um, width less 1 nm, the body's first coefficient from 30 C."""
    tt = corner_set.by_name(corner_set.load(), "tt")
    values = stg.resistors(inputs["kit_root"], tt, design, folder, inputs["source"]["frequency"])
    w, l = design.rl.w - 0.001, design.rl.l
    body = 325.0 * (l + 0.247) / w * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)
    segment = 345.8312 / (w + 0.1558) + body
    hand = segment * design.rl.series / design.rl.parallel
    assert values["r_rl"] == pytest.approx(hand, rel=0.005)


def test_stage_noise_entries():
    assert stage_sim.group_of("onoise.m.xs.xm1_12.msky130_fd_pr__nfet_01v8.id") == "M1_channel"
    assert stage_sim.group_of("onoise.m.xs.xm2_3.msky130_fd_pr__nfet_01v8.1overf") == "M2_flicker"
    assert stage_sim.group_of("onoise.m.xs.xm1_1.msky130_fd_pr__nfet_01v8") is None
    assert stage_sim.group_of("onoise.m.xs.xmr1_1.msky130_fd_pr__nfet_01v8.id") == "replica"
    assert stage_sim.group_of("onoise_r.xs.xrl_2_1.rbody") == "RL"
    assert stage_sim.group_of("onoise_r.xs.xrl_2_1.rbody_thermal") is None
    assert stage_sim.group_of("onoise_r.xnet.rtune") == "C_tune"
    assert stage_sim.group_of("onoise.m.xs.xmp.xf18.msky130_fd_pr__pfet_01v8.id") == "mirrors"
    assert stage_sim.group_of("onoise.m.xs.xmn.xd1.msky130_fd_pr__nfet_01v8.1overf") == "mirrors"
    assert stage_sim.group_of("onoise.m.xs.xmn.xf2.msky130_fd_pr__nfet_01v8") is None
    with pytest.raises(stage_sim.SimError, match="belongs to no device"):
        stage_sim.group_of("onoise.m.xs.xm9_1.msky130_fd_pr__nfet_01v8.id")
    with pytest.raises(stage_sim.SimError, match="is not read"):
        stage_sim.group_of("onoise.q.xs.q1")


def test_stage_garbled_log():
    tt = corner_set.by_name(corner_set.load(), "tt")
    with pytest.raises(spice.SpiceError, match="has no figure sim_x"):
        stage_sim.read(CASES / "stage_garbled.txt", tt)


def test_stage_crossing_of_finding_12(inputs, design, folder):
    """ss, res high, 125 C, 1.62 V: the margins of M1 and M2 and the isolation
    with the coupling budget from OUT to IN."""
    hot = corner_set.by_name(corner_set.load(), "ss_hot")
    assert design.c_coupling == pytest.approx(4e-15)
    result = stage_sim.run(inputs["kit_root"], hot, design, folder, inputs)
    f = result.figures
    print(f"crossing_margin1 = {f['margin1']:.4f} V")
    print(f"crossing_margin2 = {f['margin2']:.4f} V")
    print(f"crossing_isolation_db = {f['isolation_db']:.2f}")
    assert f["margin1"] >= 0.1
    assert f["margin2"] >= 0.1
    assert f["isolation_db"] >= 30


@pytest.mark.parametrize("error", [0.05, -0.05])
def test_stage_iref_tolerance_at_crossing(inputs, design, folder, error):
    """ss_hot with IREF off by the stated tolerance: both margins stay above
    0.1 V and the isolation above 30 dB."""
    hot = corner_set.by_name(corner_set.load(), "ss_hot")
    assert abs(error) == inputs["design"]["iref_tolerance"]
    shifted = replace(design, current=design.current * (1 + error))
    f = stage_sim.run(inputs["kit_root"], hot, shifted, folder, inputs).figures
    assert f["margin1"] >= 0.1 and f["margin2"] >= 0.1 and f["isolation_db"] >= 30


def test_stage_iref_ten_percent_high_at_crossing(inputs, design, folder):
    """ss_hot with IREF 10 % high, twice the stated tolerance (third review,
    finding 17): the load's drop and the level shift both rise with IREF."""
    hot = corner_set.by_name(corner_set.load(), "ss_hot")
    shifted = replace(design, current=design.current * 1.10)
    f = stage_sim.run(inputs["kit_root"], hot, shifted, folder, inputs).figures
    print(f"margin2 = {f['margin2']:.4f} V, isolation = {f['isolation_db']:.2f} dB")
    assert f["margin2"] >= 0.1 and f["isolation_db"] >= 30


def test_stage_frequency_of_the_inputs(inputs, design, folder):
    """The [source] frequency of the inputs reaches the bias, the model and the
    simulated stage: at 190 MHz the detuned network loses gain."""
    from analysis import design as sizing
    changed = copy.deepcopy(inputs)
    changed["source"]["frequency"] = 190e6
    tt = [corner_set.by_name(corner_set.load(), "tt")]
    base = sizing.evaluate(inputs, tt, design, folder / "base", 9.0)["tt"]
    moved = sizing.evaluate(changed, tt, design, folder / "moved", 9.0)["tt"]
    assert base.frequency == pytest.approx(200e6) and moved.frequency == pytest.approx(190e6)
    assert moved.bias.frequency == pytest.approx(190e6)
    assert base.figures["gain_db"] - moved.figures["gain_db"] > 3.0
    sim = stage_sim.run(changed["kit_root"], tt[0], design, folder / "sim", changed)
    assert base.figures["gain_db"] - sim.figures["gain_db"] > 3.0
