# ==============================================================================
# test_bench_check.py : schematic benches against the design point
# ==============================================================================

import json
import subprocess
from pathlib import Path

import pytest

from analysis import bench_check as bc
from analysis import design_point as dp
from analysis import netlist
from analysis import schematic

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench_check"
PATCH = ROOT / "tests" / "faults" / "input_fingers_halved.patch"


def predictions(**figures):
    return {"tt": {"figures": figures}}


# ------------------------------------------------------------------------------
# Tolerances, each just inside and just past its edge on both sides
# ------------------------------------------------------------------------------

EDGES = [("gain_db", "gain_db", 50.0, 1.5, False),
         ("excess", "excess", 0.1, 0.30, True),
         ("current_ma", "ibias_ma", 1.9, 0.05, True),
         ("isolation_db", "isolation_db", 35.0, 0.1, False)]


@pytest.mark.parametrize("figure, bench, predicted, limit, relative", EDGES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, misses", [(1.01, True), (0.99, False)])
def test_tolerance_edge(figure, bench, predicted, limit, relative, side, past, misses):
    step = limit * past * (predicted if relative else 1)
    tolerance = [t for t in bc.TOLERANCES if t.figure == figure]
    rows = bc.compare({"tt": {bench: predicted + side * step}},
                      predictions(**{figure: predicted}), tolerance)
    assert len(rows) == 1 and rows[0].misses is misses


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_either_order(order):
    sims = {name: {"gain_db": value} for name, value in zip(order, (50.2, 50.9))}
    table = {name: {"figures": {"gain_db": 50.0}} for name in order}
    rows = bc.compare(sims, table, bc.TOLERANCES[:1])
    assert rows[0].corner == order[1]
    assert rows[0].error == pytest.approx(0.9 / 1.5)


def test_missing_prediction_stops():
    with pytest.raises(bc.BenchCheckError, match="no prediction of gain_db at tt"):
        bc.compare({"tt": {"gain_db": 50.0}}, predictions(excess=0.1), bc.TOLERANCES[:1])


def test_missing_simulated_figure_stops():
    with pytest.raises(bc.BenchCheckError, match="no gain_db at tt"):
        bc.compare({"tt": {"excess": 0.1}}, predictions(gain_db=50.0), bc.TOLERANCES[:1])


def test_no_corner_stops():
    with pytest.raises(bc.BenchCheckError, match="no corner"):
        bc.compare({}, predictions(gain_db=50.0), bc.TOLERANCES[:1])


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_read_bench_logs():
    assert bc.read(CASES / "ac_log.txt", "ac") == {"gain_db": 51.80227,
                                                   "isolation_db": 35.33326}
    noise = bc.read(CASES / "noise_log.txt", "noise")
    assert noise["excess"] == pytest.approx(10 ** 0.03547514 - 1)


@pytest.mark.parametrize("name, bench, message", [
    ("garbled_log.txt", "ac", "not a number"),
    ("no_gain_log.txt", "ac", "no figure gain_db"),
    ("nan_log.txt", "noise", "nf_db reads nan"),
    ("no_such_log.txt", "ac", "cannot read")])
def test_bad_bench_output_stops(name, bench, message):
    with pytest.raises(bc.BenchCheckError, match=message):
        bc.read(CASES / name, bench)


def test_missing_deck_stops(folder):
    with pytest.raises(bc.BenchCheckError, match="cannot read"):
        bc.deck(folder / "tb_ac.spice", ROOT, None)


def test_nokit_stops(folder):
    data = json.loads(dp.COMMITTED.read_text())
    data["kit"] = "nokit"
    point = folder / "design_point.json"
    point.write_text(json.dumps(data))
    with pytest.raises(bc.BenchCheckError, match="nokit"):
        bc.check(point, folder, folder)


def test_unknown_figure_stops(folder):
    with pytest.raises(bc.BenchCheckError, match="no figure among"):
        bc.check(dp.COMMITTED, folder, folder, ["tt"], ["gain"])


# ------------------------------------------------------------------------------
# Schematic benches
# ------------------------------------------------------------------------------

def test_schematic_benches_at_tt(folder):
    decks = folder / "decks"
    for name in ("lna", "tb_op", "tb_ac", "tb_noise"):
        netlist.write(ROOT / "xschem" / f"{name}.sch", decks, name == "lna")
    rows = bc.check(dp.COMMITTED, decks, folder / "runs", ["tt"])
    assert [row.figure for row in rows] == ["gain_db", "excess", "current_ma", "isolation_db"]
    assert not [row for row in rows if row.misses]


def test_fault_patch_halves_m1(folder):
    copy = folder / "copy"
    (copy / "xschem").mkdir(parents=True, exist_ok=True)
    (copy / "xschem" / "lna.sch").write_text((ROOT / "xschem" / "lna.sch").read_text())
    (copy / "layout").mkdir(parents=True, exist_ok=True)
    (copy / "layout" / "lna.tcl").write_text((ROOT / "layout" / "lna.tcl").read_text())
    assert PATCH.read_text().startswith("deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=copy, check=True)
    path = netlist.write(copy / "xschem" / "lna.sch", folder / "netlist", True)
    _, design, halved = dp.load()
    assert schematic.held(path, design) == [
        f"XM1 is a {dp.fet_cell(halved.m1r)[0]}, not a {dp.pocket_cell(design.m1)[0]}"]
    assert halved.m1.fingers == design.m1.fingers // 2
