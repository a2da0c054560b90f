# ==============================================================================
# test_design.py : the design point, its picks and its file
# ==============================================================================

import json
import math
from types import SimpleNamespace

import pytest

from analysis import design as dsg
from analysis import design_point as dp
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


def _models(**figures):
    """Stand-in models: figures[key] = {corner: value}."""
    corners = sorted({c for values in figures.values() for c in values})
    return {c: SimpleNamespace(figures={k: v[c] for k, v in figures.items() if c in v})
            for c in corners}


@pytest.mark.parametrize("values", [{"a": 0.12, "b": 0.31}, {"b": 0.31, "a": 0.12}])
def test_design_least_and_greatest_in_both_orders(values):
    models = _models(margin2=values)
    assert dsg.least(models, "margin2") == ("a", 0.12)
    assert dsg.greatest(models, "margin2") == ("b", 0.31)


def test_design_pick_of_nothing():
    with pytest.raises(dsg.DesignError, match="no corners"):
        dsg.least({}, "margin1")


@pytest.mark.parametrize("order", [("tt", "hot", "cold"), ("cold", "hot", "tt")])
def test_design_spread_in_both_orders(order):
    values = {"tt": 51.5, "hot": 49.2, "cold": 53.1}
    models = _models(gain_db={c: values[c] for c in order})
    spread = dsg.spread(models, "gain_db")
    assert spread["above"][0] == "cold" and spread["above"][1] == pytest.approx(1.6)
    assert spread["below"][0] == "hot" and spread["below"][1] == pytest.approx(2.3)


def test_design_spread_needs_tt():
    with pytest.raises(dsg.DesignError, match="no tt corner"):
        dsg.spread(_models(gain_db={"hot": 1.0}), "gain_db")


def _budget_model(name, **changes):
    figures = {"nf_all_db": 0.4, "current_ma": 1.9, "bias_ma": 0.49, "iref_room_v": 0.8,
               "margin_bias": 0.2, "drain_line": 1.3,
               "margin1": 0.2, "margin2": 0.2, "vcas": 1.2, "gate_low": 1.1,
               "reverse_path": 0.004, "isolation_db": 35.0, "cin_ff": 430.0,
               "gain_db": 51.0}
    terms = {"R_bias": 0.003, "C_block": 1e-4, "M1_channel": 0.03, "M1_flicker": 0.01,
             "RL": 0.002, "M2_channel": 0.001, "M2_flicker": 0.0005}
    hand = {"Rg": 0.004, "induced_gate": 0.002, "correlation": 0.0}
    for key, value in changes.items():
        for table in (figures, terms, hand):
            if key in table:
                table[key] = value
    bias = SimpleNamespace(corner=SimpleNamespace(name=name, vdd=1.62))
    return SimpleNamespace(figures=figures, terms=terms, hand_only=hand, bias=bias)


@pytest.mark.parametrize("key, low, high, budget", [
    ("margin2", 0.0999, 0.1001, "margin2"),
    ("margin1", 0.0999, 0.1001, "margin1"),
    ("isolation_db", 29.99, 30.01, "isolation_db"),
    ("iref_room_v", 0.3999, 0.4001, "iref_room_v"),
    ("margin_bias", 0.0999, 0.1001, "margin_bias"),
])
def test_design_budgets_at_least(key, low, high, budget):
    for value, closes in ((low, False), (high, True)):
        models = {"tt": _budget_model("tt"), "hot": _budget_model("hot", **{key: value})}
        row = next(r for r in dsg.closing(models) if r["budget"] == budget)
        assert row["closes"] is closes and row["corner"] == "hot"


@pytest.mark.parametrize("key, low, high, budget", [
    ("M1_channel", 0.0459, 0.0461, "gate_series"),
    ("M1_flicker", 0.0199, 0.0201, "flicker"),
    ("RL", 0.0034, 0.0036, "load_cascode"),
    ("reverse_path", 0.0099, 0.0101, "reverse_path"),
    ("bias_ma", 0.4999, 0.5001, "bias_current_ma"),
])
def test_design_budgets_at_most(key, low, high, budget):
    for value, closes in ((low, True), (high, False)):
        models = {"tt": _budget_model("tt"), "hot": _budget_model("hot", **{key: value})}
        row = next(r for r in dsg.closing(models) if r["budget"] == budget)
        assert row["closes"] is closes and row["corner"] == "hot"


def _mc(**sigma):
    return {name: {"full": {"mean": 1.9e-3, "sigma_mean": value}} for name, value in sigma.items()}


@pytest.mark.parametrize("order", [("tt", "cold"), ("cold", "tt")])
def test_design_mismatch_row_just_past(order):
    """The greatest sigma/mean over the corners against 0.035, in both orders."""
    for value, closes in ((0.0349, True), (0.0351, False)):
        values = {"tt": 0.030, "cold": value}
        row = dsg.mismatch_row(_mc(**{name: values[name] for name in order}))
        assert row["corner"] == "cold" and row["worst"] == value and row["closes"] is closes


def test_design_mismatch_row_of_nothing():
    with pytest.raises(dsg.DesignError, match="no Monte Carlo corners"):
        dsg.mismatch_row({})


@pytest.mark.parametrize("order", [("+5 %", "-5 %"), ("-5 %", "+5 %")])
def test_design_tolerance_room_just_past(order):
    """The IREF pin's room with IREF off by its tolerance, least over both
    signs and the corners, against 0.4 V."""
    for value, closes in ((0.3999, False), (0.4001, True)):
        rooms = {"+5 %": {"tt": 0.7, "cold": value}, "-5 %": {"tt": 0.8, "cold": 0.9}}
        shifted = {label: {name: SimpleNamespace(figures={
            "margin1": 0.2, "margin2": 0.2, "margin_bias": 0.2, "iref_room_v": room})
            for name, room in rooms[label].items()} for label in order}
        row = next(r for r in dsg.tolerance_rows(shifted) if r["budget"] == "iref_room_v_iref")
        assert row["corner"] == "cold" and "+5 %" in row["about"] and row["closes"] is closes


def test_design_cin_movement_both_ways():
    for value, closes in ((430.0 + 27.9, True), (430.0 - 28.1, False)):
        models = {"tt": _budget_model("tt"), "hot": _budget_model("hot", cin_ff=value)}
        row = next(r for r in dsg.closing(models) if r["budget"] == "cin_movement")
        assert row["closes"] is closes


@pytest.mark.parametrize("case, message", [
    ("absent.json", "cannot read"),
    ("design_point_garbled.json", "is not JSON"),
    ("design_point_no_closing.json", "has no closing"),
    ("design_point_bad_design.json", "m1 fingers = 100 is not a multiple"),
])
def test_design_bad_files(case, message):
    with pytest.raises(dp.DesignPointError, match=message):
        dp.load(CASES / case)


def test_design_gate_resistance_of_the_report():
    """The gate resistance that the procedure gives against the report that
    the layout build wrote for the same cell."""
    report = ROOT / "build" / "report" / "rf_nfet_w2p00_l0p15_nf64.rpt"
    written = {k.strip(): v.strip() for k, v in
               (line.split("=") for line in report.read_text().splitlines() if "=" in line)}
    value = dsg.gate_resistance([dp.Fet(2.0, 0.15, 64)])[0]
    assert value == pytest.approx(float(written["rg_ohm"]), abs=5e-4)


def test_design_segment_length():
    law = (221.0, 230.0)
    assert dsg.length_for(law, 1615.0) == pytest.approx(6.06, abs=0.005)
    assert dsg.length_for(law, 403.75, 1, 4) == dsg.length_for(law, 1615.0)
    with pytest.raises(dsg.DesignError, match="needs a segment of"):
        dsg.length_for(law, 300.0)


@pytest.mark.parametrize("budget", [b[0] for b in dsg.BUDGETS]
                         + ["cin_movement", "gain_spread", "bias_drift", "bias_sigma",
                            "margin1_iref", "margin2_iref", "margin_bias_iref",
                            "iref_room_v_iref"])
def test_design_budget(budget):
    data, _, _ = dp.load()
    row = next(r for r in data["closing"] if r["budget"] == budget)
    assert row["closes"], (f"{budget}: {row['worst']:.5g} at {row['corner']} against "
                           f"{row['kind']} {row['bound']}")


def test_design_halved_predictions():
    """The halved input device's predictions differ from the design point by
    more than the model check's bars: gain and F - 1."""
    data, _, _ = dp.load()
    for name, full in data["predictions"].items():
        half = data["halved"]["predictions"][name]["figures"]
        assert half["gm1_ms"] / full["figures"]["gm1_ms"] == pytest.approx(0.5, abs=0.05)
        assert half["cgs1_ff"] / full["figures"]["cgs1_ff"] == pytest.approx(0.5, abs=0.02)
        assert full["figures"]["gain_db"] - half["gain_db"] > 1.5
        assert half["excess"] / full["figures"]["excess"] - 1 > 0.30


def test_design_point_regenerates(inputs, folder):
    """The generator run afresh gives the committed file. The Monte Carlo
    runs take the committed table here; the next test runs them again at
    one corner."""
    from analysis import corners as corner_set
    committed = json.loads(dp.COMMITTED.read_text())
    fresh = dsg.point(inputs, corner_set.load(), folder, mc=committed["mismatch"])

    def walk(a, b, where):
        assert type(a) is type(b), where
        if isinstance(a, dict):
            assert sorted(a) == sorted(b), where
            for key in a:
                walk(a[key], b[key], f"{where}.{key}")
        elif isinstance(a, list):
            assert len(a) == len(b), where
            for index, (x, y) in enumerate(zip(a, b)):
                walk(x, y, f"{where}[{index}]")
        elif isinstance(a, float):
            assert math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12), (where, a, b)
        else:
            assert a == b, where

    walk(fresh, committed, "design_point")


def test_design_mismatch_samples_regenerate(inputs, folder):
    """The first three Monte Carlo samples at ss_cold, run afresh from the
    committed design point and the hand bias, against the committed ones:
    the seed alone fixes the draws."""
    from analysis import corners as corner_set
    from analysis import mismatch
    data, design, _ = dp.load()
    cold = [corner_set.by_name(corner_set.load(), "ss_cold")]
    models = dsg.evaluate(inputs, cold, design, folder / "bias", data["rg_m1_ohm"])
    fresh = mismatch.run(inputs, cold, design, models, folder / "mc", {"ss_cold": 3})["ss_cold"]
    committed = data["mismatch"]["ss_cold"]["values"][:3]
    assert fresh["values"] == pytest.approx(committed, rel=1e-5)


def _extracted_diffusion(path):
    """Drain and source area and perimeter summed over the devices of an
    extracted netlist, by the net of each terminal."""
    totals = {"D": [0.0, 0.0], "S": [0.0, 0.0]}
    for line in path.read_text().splitlines():
        if "sky130_fd_pr__nfet_01v8" not in line:
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        for terminal, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            net = terminal.split("__")[0]
            totals[net][0] += float(values[area])
            totals[net][1] += float(values[perimeter])
    return totals


def test_design_diffusion_against_extraction():
    """The diffusion that the stage netlist takes from the rf_nfet procedure
    against Magic's extraction of the built 16-finger cell, and against the
    hand sum: 8 drain columns of 0.28 x 2 um, 7 inner source columns and two
    end columns of 0.285 x 2 um."""
    import subprocess
    cell = "rf_nfet_w2p00_l0p15_nf16_ptap"
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT,
                   capture_output=True, text=True, timeout=600, check=True)
    extracted = _extracted_diffusion(ROOT / "build" / "extracted" / f"{cell}.spice")
    fingers = dp.rf_nfet(dp.Fet(2.0, 0.15, 16)).diffusion
    computed = {"D": [sum(f[0] for f in fingers), sum(f[2] for f in fingers)],
                "S": [sum(f[1] for f in fingers), sum(f[3] for f in fingers)]}
    hand = {"D": [8 * 0.28 * 2, 8 * 2 * (0.28 + 2)],
            "S": [7 * 0.28 * 2 + 2 * 0.285 * 2, 7 * 2 * (0.28 + 2) + 2 * 2 * (0.285 + 2)]}
    for net in ("D", "S"):
        assert computed[net] == pytest.approx(hand[net], rel=1e-9)
        assert extracted[net] == pytest.approx(computed[net], abs=0.02)
