# ==============================================================================
# test_mismatch.py : the Monte Carlo of the bias current, its log and figures
# ==============================================================================

from types import SimpleNamespace

import pytest

from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import mismatch
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "cannot read"),
    ("mc_garbled.txt", "mc_full .* not a number"),
    ("mc_short.txt", "holds 1 samples of full, not 2"),
    ("mc_zero.txt", "not a positive current"),
])
def test_mismatch_bad_logs(case, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read(CASES / case, 2)


def test_mismatch_summary_by_hand():
    """Three samples of 1.8, 1.9 and 2.0 mA: mean 1.9 mA, sigma 0.1 mA (n - 1),
    sigma/mean 0.05263; the parts' root sum of squares of 0.03 and 0.04 twice."""
    found = {"full": [1.8e-3, 1.9e-3, 2.0e-3],
             "replica": [0.97, 1.0, 1.03], "nmirror": [0.96, 1.0, 1.04],
             "pmirror": [1.0, 1.0, 1.0]}
    result = mismatch.summary(found, 5)
    assert result["full"]["mean"] == pytest.approx(1.9e-3)
    assert result["full"]["sigma_mean"] == pytest.approx(0.1 / 1.9)
    assert result["parts_rss"] == pytest.approx(0.05)
    assert result["samples"] == 3 and result["seed"] == 5 and result["values"] == found["full"]


@pytest.mark.parametrize("samples, seed, message", [
    (1, 1, "samples = 1 must be a count of 2 or more"),
    (40, 0, "seed = 0 must be a count of 1 or more"),
    (40.0, 1, "samples = 40.0 must be a count"),
])
def test_mismatch_deck_counts(inputs, samples, seed, message):
    _, design, _ = dp.load()
    tt = corner_set.by_name(corner_set.load(), "tt")
    bias = SimpleNamespace(mirror={"supply": 5e-4, "replica": 4.7e-4, "pm": 0.4}, replica=4.7e-4,
                           vcas=1.1)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.deck(inputs["kit_root"], tt, design, bias, samples, seed)


def test_mismatch_deck_form(inputs):
    """One kit device per finger, no m=, the seed set and a draw thrown away
    before the first sample, mismatch switched on."""
    _, design, _ = dp.load()
    tt = corner_set.by_name(corner_set.load(), "tt")
    bias = SimpleNamespace(mirror={"supply": 5e-4, "replica": 4.7e-4, "pm": 0.4}, replica=4.7e-4,
                           vcas=1.1)
    text = mismatch.deck(inputs["kit_root"], tt, design, bias, 40, 3)
    lines = text.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert lines.index("setseed 3") < lines.index("mc_source") < lines.index("repeat 40")
    assert " m=" not in text
    m1 = sum(1 for line in lines if line.startswith("XM1_"))
    assert m1 == 2 * design.m1.fingers        # the full stage and the replica's stage


def test_mismatch_counts(inputs):
    counts = mismatch.counts(inputs, corner_set.load())
    assert counts["tt"] == 120
    assert all(n == 40 for name, n in counts.items() if name != "tt")
    assert len(counts) == 11
