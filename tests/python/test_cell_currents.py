# ==============================================================================
# test_cell_currents.py : port currents of the LNA's cells from the design point
# ==============================================================================

import copy

import pytest

from analysis import cell_currents
from analysis import design_point as dp


@pytest.fixture(scope="module")
def point():
    data, design, _ = dp.load()
    return data, design


def by_port(rows):
    return {(cell, port): value for cell, port, value in rows}


def test_every_port_of_every_cell(point):
    data, design = point
    rows = by_port(cell_currents.currents(data, design))
    cells = {cell for cell, _ in rows}
    assert cells == {dp.fet_cell(f)[0] for f in (design.m1, design.m2, design.m1r, design.m2r)} \
        | {dp.mirror_cell(m)[0] for m in (design.mirror_n, design.mirror_p)} \
        | {dp.resistor_cell(r)[0] for r in (design.rl, design.shift)} | {"lna_core"}
    assert len(rows) == 4 * 2 + 2 * 3 + 2 * 2 + 3


def test_mirror_currents_add_up(point):
    """At one corner the source of each mirror carries its input and its
    output, and the pfet mirror's input is the nfet mirror's output."""
    data, design = point
    one = copy.deepcopy(data)
    one["corners"] = ["tt"]
    rows = by_port(cell_currents.currents(one, design))
    n = dp.mirror_cell(design.mirror_n)[0]
    p = dp.mirror_cell(design.mirror_p)[0]
    assert rows[(n, "S")] == pytest.approx(rows[(n, "IN")] + rows[(n, "OUT")], rel=1e-9)
    assert rows[(p, "S")] == pytest.approx(rows[(p, "IN")] + rows[(p, "OUT")], rel=1e-9)
    assert rows[(p, "IN")] == pytest.approx(rows[(n, "OUT")], rel=1e-9)
    # the hand figures at tt: IREF 7.42 uA, the replica 0.95 mA with the
    # mirrors' error, M1 twice the replica
    f = data["predictions"]["tt"]["figures"]
    m1 = dp.fet_cell(design.m1)[0]
    assert rows[(n, "IN")] == pytest.approx(design.iref * 1e3, rel=1e-6)
    assert rows[(m1, "D")] == pytest.approx(f["current_ma"], rel=1e-9)
    assert 1.8 < rows[(m1, "D")] < 2.0
    # the core: VSS returns M1's current and the bias, IREF once
    assert rows[("lna_core", "VSS")] == pytest.approx(f["idd_ma"], rel=1e-9)
    assert rows[("lna_core", "VSS")] == pytest.approx(
        rows[(m1, "D")] + rows[(p, "S")] + rows[(n, "IN")], rel=1e-6)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_largest_over_the_corners_in_both_orders(point, order):
    data, design = point
    two = copy.deepcopy(data)
    two["corners"] = list(order)
    two["predictions"]["tt"]["figures"]["current_ma"] = 1.5
    two["predictions"]["ff_cold"]["figures"]["current_ma"] = 2.5
    rows = by_port(cell_currents.currents(two, design))
    assert rows[(dp.fet_cell(design.m1)[0], "S")] == 2.5


@pytest.mark.parametrize("value", [None, "1.9", float("nan"), -1.0, True])
def test_garbled_current_stops(point, value):
    data, design = point
    bad = copy.deepcopy(data)
    bad["predictions"]["ss_hot"]["figures"]["replica_ma"] = value
    with pytest.raises(dp.DesignPointError, match="replica_ma at ss_hot"):
        cell_currents.currents(bad, design)


def test_no_corners_stops(point):
    data, design = point
    empty = copy.deepcopy(data)
    empty["corners"] = []
    with pytest.raises(dp.DesignPointError, match="no corners"):
        cell_currents.currents(empty, design)


def test_text_lines(point):
    text = cell_currents.text([("c", "D", 1.23456789)])
    assert text.splitlines()[-1] == "c D 1.23457"
