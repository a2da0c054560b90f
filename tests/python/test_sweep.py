# ==============================================================================
# test_sweep.py : device data of the CI cut
# ==============================================================================

import csv
import math

import pytest

from analysis import corners as corner_set
from analysis import sweep


@pytest.fixture(scope="module")
def rows(inputs):
    from conftest import ROOT
    return sweep.run(inputs, corner_set.load(), ROOT / "build" / "test" / "python" / "sweep_cut")


def test_sweep_cut_is_a_fixed_count(inputs, rows):
    s = inputs["sweep"]
    count = len(s["ci_corners"]) * len(s["ci_widths"]) * len(s["ci_lengths"]) \
        * len(s["ci_densities"])
    assert len(rows) == count == 18


def test_sweep_rows_are_whole(rows):
    for row in rows:
        assert sorted(row) == sorted(sweep.COLUMNS)
        for key in sweep.COLUMNS[1:]:
            assert math.isfinite(row[key]), (row["corner"], key)


def test_sweep_trends(rows):
    """gm/Id falls and fT rises with density at every corner and length."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["l_um"]), []).append(row)
    for key, group in groups.items():
        group.sort(key=lambda r: r["density_ua_um"])
        gm_id = [r["gm_over_id"] for r in group]
        ft = [r["ft_ghz"] for r in group]
        assert gm_id == sorted(gm_id, reverse=True), key
        assert ft == sorted(ft), key


def test_sweep_labels_are_unique():
    asked = sweep.requests([1.0, 2.0], [0.15, 0.3], [2.0, 7.0], 0.5)
    assert len({r.label for r in asked}) == len(asked) == 8


def test_sweep_csv(rows, folder):
    path = folder / "device_data.csv"
    sweep.write(rows, path)
    with path.open() as handle:
        read = list(csv.DictReader(handle))
    assert len(read) == len(rows)
    assert read[0]["corner"] == rows[0]["corner"]
