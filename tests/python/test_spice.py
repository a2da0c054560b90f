# ==============================================================================
# test_spice.py : ngspice runs and their figures
# ==============================================================================

import pytest

from analysis import spice
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"
DECK = "divider\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet v = v(b)\n" \
       'echo "v_b = $&v"\n.endc\n.end\n'


def test_spice_run(folder):
    log = spice.run(DECK, folder)
    assert spice.value(log, "v_b") == pytest.approx(0.75, rel=1e-9)


def test_spice_broken_deck(folder):
    with pytest.raises(spice.SpiceError, match="ngspice stopped"):
        spice.run("broken\nR1 a b {undefined_parameter}\n.end\n", folder)


def test_spice_missing_log():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.value(CASES / "absent.log", "nf_db")


def test_spice_missing_figure():
    with pytest.raises(spice.SpiceError, match="has no figure isolation_db"):
        spice.value(CASES / "garbled_log.txt", "isolation_db")


def test_spice_garbled_figure():
    with pytest.raises(spice.SpiceError, match="nf_db .* reads 'nan-ish', not a number"):
        spice.value(CASES / "garbled_log.txt", "nf_db")


def test_spice_repeated_figure():
    with pytest.raises(spice.SpiceError, match="has gain 2 times"):
        spice.value(CASES / "garbled_log.txt", "gain")


def test_spice_one_thread(folder):
    """ngspice's own thread count is set to one in the run folder."""
    spice.run(DECK, folder)
    assert (folder / ".spiceinit").read_text().split() == ["set", "num_threads=1"]


def test_spice_each_keeps_the_order():
    assert spice.each(abs, [-3, 1, -2, 5]) == [3, 1, 2, 5]
    assert spice.each(abs, [-4]) == [4]
    assert spice.each(abs, []) == []
