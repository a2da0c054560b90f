# ==============================================================================
# test_poly_feed.py : the rejected on-chip gate feed
# ==============================================================================

import pytest

from analysis import compare, poly_feed, spice, study
from analysis import network as net
from conftest import ROOT


@pytest.fixture(scope="module")
def lines(inputs):
    folder = ROOT / "build" / "test" / "python" / "poly_lines"
    sections = int(inputs["poly_feed"]["sections"])
    return {count: poly_feed.admittance(inputs, count, folder / f"line_{count}")[1]
            for count in (1, sections // 2, sections)}


def test_poly_feed_converged(inputs, lines):
    sections = int(inputs["poly_feed"]["sections"])
    assert compare.within(lines[sections // 2].real, lines[sections].real, 0.05)


def test_poly_feed_single_device_hides_loss(inputs, lines):
    # one kit device lumps its capacitance at its ends
    sections = int(inputs["poly_feed"]["sections"])
    assert lines[1].real < 0.5 * lines[sections].real


def test_poly_feed_against_ngspice(inputs, parts, lines, folder):
    sections = int(inputs["poly_feed"]["sections"])
    line = poly_feed.tuned_coil(parts, lines[sections], cin=parts.stated["c_amp"])
    log = spice.run(poly_feed.network_deck(inputs, line, sections), folder)
    assert compare.near(net.db(line.noise_factor()), spice.value(log, "nf_db"), 0.05)


def test_poly_feed_costs_more(inputs, parts, lines):
    sections = int(inputs["poly_feed"]["sections"])
    line = poly_feed.tuned_coil(parts, lines[sections], cin=parts.stated["c_amp"])
    offchip = study.feeds(inputs)[0]
    assert line.terms()["R_poly_line"] > 3 * offchip.terms()["R_bias"]


def test_poly_feed_bad_sections(inputs):
    for bad in (0, 2.5, -4):
        with pytest.raises(ValueError, match="is not a count"):
            poly_feed.admittance_deck(inputs, bad)


def test_poly_feed_nokit(inputs):
    broken = dict(inputs, kit="nokit", kit_root=ROOT / "build" / "test" / "python" / "nokit")
    with pytest.raises(spice.SpiceError, match="nokit has no sky130.lib.spice"):
        poly_feed.admittance_deck(broken, 4)
