# ==============================================================================
# test_extracted.py : model check on the extracted LNA
# ==============================================================================

import math
import subprocess
from pathlib import Path

import pytest

from analysis import bench_check as bc
from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import netlist
from analysis import spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bench_check"
DECK = CASES / "divider_deck.spice"


def substituted(name):
    return bc.substitute(DECK.read_text(), DECK, bc.subcircuit(CASES / name))


def divider_output(text, folder):
    return spice.value(spice.run(text, folder), "vout")


# ------------------------------------------------------------------------------
# Deck substitution
# ------------------------------------------------------------------------------

def test_schematic_divider_reads_half(folder):
    assert divider_output(DECK.read_text(), folder) == pytest.approx(0.5)


def test_same_ports_replace_the_block(folder):
    text = substituted("extracted_same.spice")
    lines = text.splitlines()
    start = lines.index(".subckt lna IN OUT VSS")
    assert lines[start + 1:start + 5] == ["R1 IN OUT 3k", "R2 OUT VSS 1k", "Cw0 IN OUT 2e-15",
                                          ".ends lna"]
    assert "R1 IN OUT 1k" not in lines[:start + 5]
    assert ".subckt spare A B" in lines and lines[-1] == ".end"
    assert divider_output(text, folder) == pytest.approx(0.25)


def test_reordered_ports_follow_the_deck(folder):
    text = substituted("extracted_reordered.spice")
    assert ".subckt lna IN out VSS" in text.splitlines()
    assert divider_output(text, folder) == pytest.approx(0.25)


@pytest.mark.parametrize("name, message", [
    ("extracted_no_port.spice", "has no port VSS"),
    ("extracted_extra_port.spice", "has port VDD, which the bench's subcircuit lacks"),
    ("extracted_other_cell.spice", "has no subcircuit lna"),
    ("extracted_garbled.spice", "cannot read '@@ 0x7f 0x45' in subcircuit lna"),
    ("extracted_open.spice", "leaves subcircuit lna open"),
    ("extracted_twice.spice", "defines lna twice"),
    ("no_such_extracted.spice", "cannot read .*no_such_extracted.spice")])
def test_bad_extracted_netlist_stops(name, message):
    with pytest.raises(bc.BenchCheckError, match=message):
        substituted(name)


def test_deck_without_lna_stops():
    deck = CASES / "no_lna_deck.spice"
    with pytest.raises(bc.BenchCheckError, match="no_lna_deck.spice holds no subcircuit lna"):
        bc.substitute(deck.read_text(), deck, bc.subcircuit(CASES / "extracted_same.spice"))


def test_missing_bench_deck_stops(folder):
    with pytest.raises(bc.BenchCheckError, match="cannot read .*tb_op.spice"):
        bc.write_decks(CASES / "extracted_same.spice", folder / "no_decks", folder / "copies")


def test_garbled_extracted_stops_the_check(folder, capsys):
    garbled = str(CASES / "extracted_garbled.spice")
    assert bc.main([str(folder), "--extracted", garbled, "--corner", "tt"]) == 2
    assert "cannot read '@@" in capsys.readouterr().err
    assert not list(folder.glob("tt"))


# ------------------------------------------------------------------------------
# Wiring of the extracted layout
# ------------------------------------------------------------------------------

def test_layout_wiring_by_node_pair():
    """Pairs folded in either order, pieces of a net folded into it, other
    nets taken as AC ground, and capacitors among grounded nets or from a
    net to itself dropped."""
    wiring = bc.layout_wiring(CASES / "extracted_wiring.spice")
    assert wiring == pytest.approx({("IN", "OUT"): 2.5e-15, ("IN", "ground"): 10e-15,
                                    ("IN", "x"): 3e-15, ("OUT", "vcas"): 4e-15,
                                    ("OUT", "ground"): 1e-15, ("vcas", "ground"): 6e-15})


@pytest.mark.parametrize("name, message", [
    ("extracted_same.spice", "names no net x, vcas"),
    ("extracted_other_cell.spice", "has no subcircuit lna"),
    ("extracted_garbled.spice", "bench check"),
    ("no_such_extracted.spice", "cannot read")])
def test_layout_wiring_of_a_bad_netlist_stops(name, message):
    with pytest.raises(bc.BenchCheckError, match=message):
        bc.layout_wiring(CASES / name)


def test_wiring_line():
    assert bc.Wiring(2e-15, 26.5e-15, 1).line() == (
        "wiring: 26.5 fF on the model's nodes, 2 fF of it from IN to OUT beside the "
        "benches' package path; predictions re-solved at 1 corner")


def test_two_femtofarads_lower_the_isolation_at_tt(inputs, folder):
    """The re-solved isolation at tt with 2 fF more from IN to OUT, against
    two other calculations. The OUT-to-IN capacitance carries most of the
    isolation's transfer, so 4 fF to 6 fF takes about 20 log10(6/4) =
    3.52 dB off it; M1's own path through Cgd1 keeps the move about 0.6 dB
    under that, and a doubled or halved step, 1.6 dB and 1.9 dB away, falls
    outside 1 dB. The schematic's ac bench with its coupling capacitor at
    6 fF holds the re-solved figure to the check's own tolerance."""
    data, design, _ = dp.load()
    tt = [corner_set.by_name(corner_set.load(), "tt")]
    adjusted = bc.with_wiring(data["predictions"], inputs, tt, design, data["rg_m1_ohm"],
                              {("IN", "OUT"): 2e-15}, folder / "model", ["isolation_db"])
    before = data["predictions"]["tt"]["figures"]["isolation_db"]
    after = adjusted["tt"]["figures"]["isolation_db"]
    assert after < before
    assert after - before == pytest.approx(-20 * math.log10(6 / 4), abs=1.0)
    assert adjusted["tt"]["figures"]["gain_db"] == data["predictions"]["tt"]["figures"]["gain_db"]
    assert data["predictions"]["tt"]["figures"]["isolation_db"] == before

    decks = folder / "decks"
    path = netlist.write(ROOT / "xschem" / "tb_ac.sch", decks, False)
    text = path.read_text()
    assert text.count("Ccouple out in 4e-15 ") == 1
    path.write_text(text.replace("Ccouple out in 4e-15 ", "Ccouple out in 6e-15 "))
    kit_root = inputs["kit_root"]
    bench = bc.simulate(kit_root, tt, decks, folder / "runs", ("ac",))["tt"]["isolation_db"]
    limit = [t for t in bc.TOLERANCES if t.figure == "isolation_db"][0].limit
    assert abs(bench - after) <= limit


# ------------------------------------------------------------------------------
# Extracted LNA
# ------------------------------------------------------------------------------

def test_extracted_lna_at_tt(folder):
    subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna"], cwd=ROOT,
                   capture_output=True, text=True, timeout=600, check=True)
    rows, used = bc.check_extracted(dp.COMMITTED, ROOT / "build" / "extracted" / "lna.spice",
                                    ROOT / "build" / "xschem", folder, ["tt"])
    assert [row.figure for row in rows] == ["gain_db", "excess", "current_ma", "isolation_db"]
    assert used.resolved == 1 and used.total > 0
    misses = [f"{row.figure}: bench {row.simulated:.5g}, predicted {row.predicted:.5g}"
              for row in rows if row.misses]
    assert not misses
