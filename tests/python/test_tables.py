# ==============================================================================
# test_tables.py : generated tables of the hand analysis datasheet
# ==============================================================================

import copy
import json
import re

import pytest

from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import tables
from conftest import ROOT

TABLES = ROOT / "doc" / "tables"
DOCUMENT = ROOT / "doc" / "hand_analysis.rst"

POINT_TABLES = ["design_circuit.rst", "design_sizes.rst", "design_network.rst",
                "design_fingers.rst", "design_figures.rst", "design_terms.rst",
                "design_headroom.rst", "design_bias.rst", "design_mismatch.rst",
                "design_closing.rst", "design_halved.rst"]


@pytest.fixture(scope="module")
def point():
    return json.loads(dp.COMMITTED.read_text())


@pytest.fixture(scope="module")
def vdds():
    return {corner.name: corner.vdd for corner in corner_set.load()}


def _generated(data, vdds, inputs):
    return {name: tables.text_of(name, lines)
            for name, lines in tables.point_tables(data, vdds, inputs["parts"]).items()}


def _changed(data, path, value):
    changed = copy.deepcopy(data)
    *keys, last = path.split(".")
    entry = changed
    for key in keys:
        entry = entry[key]
    assert last in entry
    entry[last] = value
    return changed


# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

def test_tables_point_set(point, vdds, inputs):
    assert sorted(_generated(point, vdds, inputs)) == sorted(POINT_TABLES)


@pytest.mark.parametrize("name", POINT_TABLES)
def test_tables_committed_match_design_point(point, vdds, inputs, name):
    """The committed table is a fresh generation from the committed design point."""
    assert (TABLES / name).read_text() == _generated(point, vdds, inputs)[name], \
        f"doc/tables/{name} differs from the design point; run make figures"


@pytest.mark.parametrize("path, value, name", [
    ("design.ratio", 4, "design_sizes.rst"),
    ("design.ratio", 4, "design_circuit.rst"),
    ("design.mirror_n.w", 4.0, "design_circuit.rst"),
    ("design.mirror_p.l", 4.0, "design_sizes.rst"),
    ("design.shift.w", 1.41, "design_sizes.rst"),
    ("design.rl.parallel", 3, "design_circuit.rst"),
    ("replica", 0.000475, "design_sizes.rst"),
    ("iref", 3.7109375e-06, "design_sizes.rst"),
    ("design.decouple_vcas.cols", 6, "design_circuit.rst"),
    ("design.c_tune", 1.0805e-11, "design_network.rst"),
    ("design.m1.fingers", 128, "design_fingers.rst"),
])
def test_tables_changed_design_point(point, vdds, inputs, path, value, name):
    """One changed number of the design point changes its table."""
    changed = _generated(_changed(point, path, value), vdds, inputs)
    assert changed[name] != (TABLES / name).read_text()


@pytest.mark.parametrize("key", ["replica", "iref", "rdeg_ohm"])
def test_tables_missing_key(point, vdds, inputs, key):
    garbled = copy.deepcopy(point)
    del garbled[key]
    with pytest.raises(KeyError):
        tables.point_tables(garbled, vdds, inputs["parts"])


def test_tables_included_by_the_document():
    """Every committed table is included, and every include exists."""
    included = set(re.findall(r"^\.\. include:: tables/(\S+)$", DOCUMENT.read_text(),
                              flags=re.MULTILINE))
    committed = {path.name for path in TABLES.glob("*.rst")}
    assert included == committed


# ------------------------------------------------------------------------------
# Row texts
# ------------------------------------------------------------------------------

def test_tables_decoupling_row(point):
    text = tables.decoupling_text(point["design"])
    assert text == ("3 x 4 cap_mim_m3_1 units of 20 um by 20 um on VCAS, "
                    "1 x 2 cap_mim_m3_1 units of 20 um by 20 um on VBIAS")
    sizes = "\n".join(tables.sizes_table(point))
    circuit = "\n".join(tables.circuit_table(point))
    assert text in sizes and text in circuit


@pytest.mark.parametrize("resistor, text", [
    ({"w": 5.73, "l": 4.44, "series": 1, "parallel": 1},
     "one res_high_po of 5.73 um by 4.44 um"),
    ({"w": 1.41, "l": 6.46, "series": 1, "parallel": 4},
     "4 strings of one res_high_po of 1.41 um by 6.46 um"),
    ({"w": 1.41, "l": 6.46, "series": 2, "parallel": 1},
     "2 segments of res_high_po of 1.41 um by 6.46 um in series"),
    ({"w": 1.41, "l": 6.46, "series": 2, "parallel": 3},
     "3 strings of 2 segments of res_high_po of 1.41 um by 6.46 um in series"),
])
def test_tables_resistor_text(resistor, text):
    assert tables.resistor_text(resistor) == text


@pytest.mark.parametrize("units, text", [(1, "one input unit"), (3, "3 input units")])
def test_tables_mirror_text(units, text):
    mirror = {"device": "p", "w": 24.0, "l": 2.0, "ratio": 32, "units": units}
    assert tables.mirror_text(mirror) == f"1:32, {text} of two fingers of 24 um at 2 um"


def test_tables_mirror_error_range_in_both_orders(point):
    """The M1 current row takes the least and greatest mirror error whatever
    the corner order."""
    reordered = copy.deepcopy(point)
    reordered["corners"] = list(reversed(point["corners"]))
    assert tables.sizes_table(reordered) == tables.sizes_table(point)
    row = next(line for line in tables.sizes_table(point) if "mirrors run the replica" in line)
    assert "0.5 % to 3.2 % low" in row
