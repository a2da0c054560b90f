# ==============================================================================
# test_model_check.py : tolerances of the hand model against ngspice
# ==============================================================================

from types import SimpleNamespace

import pytest

from analysis import design_point as dp
from analysis import model_check as check
from conftest import ROOT

RELATIVE = [f for f, (kind, _) in check.TOLERANCES.items() if kind == "relative"]
ABSOLUTE = [f for f, (kind, _) in check.TOLERANCES.items() if kind != "relative"]


@pytest.mark.parametrize("figure", RELATIVE)
@pytest.mark.parametrize("sign", [1, -1])
def test_check_relative_bars(figure, sign):
    bar = check.TOLERANCES[figure][1]
    sim = 2.5e-3
    assert check.row(figure, sim * (1 + sign * (bar - 1e-3)), sim)["ok"]
    assert not check.row(figure, sim * (1 + sign * (bar + 1e-3)), sim)["ok"]


@pytest.mark.parametrize("figure", ABSOLUTE)
@pytest.mark.parametrize("sign", [1, -1])
def test_check_absolute_bars(figure, sign):
    bar = check.TOLERANCES[figure][1]
    assert check.row(figure, 50.0 + sign * (bar - 1e-3), 50.0)["ok"]
    assert not check.row(figure, 50.0 + sign * (bar + 1e-3), 50.0)["ok"]


def test_check_every_bar_of_the_plan():
    bars = {f: b for f, (_, b) in check.TOLERANCES.items()}
    assert bars["gm1"] == bars["cgs1"] == bars["cgd1"] == bars["cin"] == 0.15
    assert bars["gain_db"] == 1.5
    assert bars["isolation_db"] == 0.1
    assert bars["excess"] == 0.30
    assert all(bars[f"term_{t}"] == 0.30 for t in check.TERMS)


@pytest.mark.parametrize("value", [float("nan"), None, "0.1", True])
def test_check_garbled_value(value):
    with pytest.raises(check.CheckError, match="gm1 reads"):
        check.row("gm1", value, 1.0)


def test_check_unknown_figure():
    with pytest.raises(check.CheckError, match="no tolerance for ft"):
        check.row("ft", 1.0, 1.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_check_worst_in_both_orders(order):
    rows = {"a": [check.row("gm1", 1.10, 1.0), check.row("gain_db", 50.2, 50.0)],
            "b": [check.row("gm1", 0.85, 1.0), check.row("gain_db", 49.0, 50.0)]}
    worst = check.worst({name: rows[name] for name in order})
    assert worst["gm1"][0] == "b"
    assert worst["gain_db"][0] == "b"


def test_check_missing_term():
    prediction = {"figures": {"gm1_ms": 1, "cgs1_ff": 1, "cgd1_ff": 1, "cin_ff": 1,
                              "gain_db": 1, "excess": 1, "current_ma": 1, "bias_ma": 1,
                              "iref_room_v": 0.8, "margin1": 0.2,
                              "margin2": 0.2, "isolation_db": 35}, "terms": {}}
    sim = SimpleNamespace(figures={"gm_m1": 1e-3, "cin": 1e-15, "gain_db": 1, "excess": 1,
                                   "current": 1e-3, "bias_current": 1e-3, "iref_room": 0.8,
                                   "margin1": 0.2, "margin2": 0.2,
                                   "isolation_db": 35}, terms={})
    device = {"cgs": 1e-15, "cgd": 1e-15}
    with pytest.raises(check.CheckError, match="term C_tune is missing"):
        check.rows_of(prediction, sim, device)


def test_check_design_point_at_every_corner(inputs, folder):
    """The committed design point against ngspice at all eleven corners."""
    data, sims, by_corner = check.check(inputs, dp.COMMITTED, folder)
    assert sorted(by_corner) == sorted(data["corners"])
    out, misses = check.lines_of(data, sims, by_corner)
    print("\n".join(out))
    assert misses == []
