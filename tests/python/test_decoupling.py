# ==============================================================================
# test_decoupling.py : the study of isolation and gain against the VCAS decoupling
# ==============================================================================

from pathlib import Path

import pytest

from analysis import decoupling
from analysis import design_point as dp

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "build" / "xschem"

BENCH = """* bench
xlna in vbias out lna
XCC vcas VSS mim_decap_w20p00_l20p00_r3_c4
XCB VBIAS VSS mim_decap_w20p00_l20p00_r1_c2
.control
ac lin 1 2e8 2e8
.endc
.end
"""


@pytest.fixture(scope="module")
def design():
    return dp.load()[1]


def test_variant_puts_units_in_place_of_the_cell():
    text = decoupling.variant(BENCH, "mim_decap_w20p00_l20p00_r3_c4", "vcas", 3, 20, 20)
    units = [line for line in text.splitlines() if decoupling.MODEL in line]
    assert units == [f"XCC_{k} vcas VSS {decoupling.MODEL} w=20 l=20" for k in (1, 2, 3)]
    assert "mim_decap_w20p00_l20p00_r3_c4" not in text
    assert "XCB VBIAS VSS mim_decap_w20p00_l20p00_r1_c2" in text


def test_variant_at_zero_takes_the_cell_out():
    text = decoupling.variant(BENCH, "mim_decap_w20p00_l20p00_r3_c4", "vcas", 0, 20, 20)
    assert "XCC" not in text and decoupling.MODEL not in text


@pytest.mark.parametrize("bench", [
    BENCH.replace("XCC vcas VSS mim_decap_w20p00_l20p00_r3_c4\n", ""),
    BENCH.replace("XCB", "XCC2 vcas VSS mim_decap_w20p00_l20p00_r3_c4\nXCB"),
], ids=["absent", "twice"])
def test_variant_needs_one_instance(bench):
    with pytest.raises(decoupling.StudyError, match="instances of mim_decap"):
        decoupling.variant(bench, "mim_decap_w20p00_l20p00_r3_c4", "vcas", 2, 20, 20)


def test_control_replaced():
    text = decoupling.control(BENCH, ["op"])
    assert ".control\nop\n.endc\n" in text and "ac lin" not in text


def test_control_missing_stops():
    with pytest.raises(decoupling.StudyError, match="no control section"):
        decoupling.control(BENCH.replace(".endc\n", ""), ["op"])


def test_unit_capacitance_from_the_cell(design):
    unit = decoupling.unit_pf(design.decouple_vcas)
    assert unit == pytest.approx(0.813, rel=0.01)


@pytest.mark.parametrize("netlist", [
    "* mim_decap\n.subckt x TOP BOT\n.ends\n",
    "* unit capacitance eight fF at tt\n",
], ids=["unstated", "garbled"])
def test_unit_capacitance_unstated_stops(monkeypatch, design, netlist):
    monkeypatch.setattr(dp, "decap_cell", lambda decap: ("x", netlist))
    with pytest.raises(decoupling.StudyError, match="states no unit capacitance"):
        decoupling.unit_pf(design.decouple_vcas)


def test_table_marks_the_chosen_size(design):
    counts = decoupling.UNITS
    sweep = {(name, units): {"isolation_db": 30 + units / 10, "gain_db": 50 - units / 100}
             for name in decoupling.CORNERS for units in counts}
    peaks = {(name, units): {"peak": 2.0 - units / 10, "peak_hz": 8e9 if units == 0 else 1e3,
                             "isolation_db": 35.0,
                             "gain_db": 51.0}
             for name in decoupling.CORNERS for units in (0, design.decouple_vbias.count)}
    text = decoupling.table(design, sweep, peaks)
    chosen = [line for line in text.splitlines() if "(chosen)" in line]
    assert chosen == [f"   * - {design.decouple_vcas.count} (chosen)",
                      f"   * - {design.decouple_vbias.count} (chosen)"]
    assert "     - 8.00" in text and "     - none, largest at 1 kHz" in text
    assert f"{30 + design.decouple_vcas.count / 10:.2f}" in text


def test_missing_bench_stops(design, folder, inputs):
    with pytest.raises(decoupling.StudyError, match="cannot read"):
        decoupling.study(inputs["kit_root"], design, folder / "none", folder)


def test_chosen_size_against_the_hand_model(design, folder, inputs):
    """The study's bench at the chosen size against the design point's
    four-node model with VCAS's admittance, at every corner of the design
    point: isolation within 0.1 dB and gain within 0.1 dB."""
    data = dp.load()[0]
    count = design.decouple_vcas.count
    sweep, _ = decoupling.study(inputs["kit_root"], design, DECKS, folder, counts=(count,),
                                names=tuple(data["corners"]), vbias=False)
    misses = []
    for name in data["corners"]:
        bench = sweep[(name, count)]
        hand = data["predictions"][name]["figures"]
        for figure in ("isolation_db", "gain_db"):
            if abs(bench[figure] - hand[figure]) > 0.1:
                misses.append(f"{name} {figure}: hand {hand[figure]:.3f}, "
                              f"bench {bench[figure]:.3f}")
    assert len(data["corners"]) == 11
    assert misses == []


def test_study_of_another_size_differs(design, folder, inputs):
    """With no decoupling the bench reads isolation under the chosen
    size's, as the study found (a swapped sense fails here)."""
    sweep, _ = decoupling.study(inputs["kit_root"], design, DECKS, folder,
                                counts=(0, design.decouple_vcas.count), names=("tt",),
                                vbias=False)
    assert sweep[("tt", 0)]["isolation_db"] < sweep[("tt", design.decouple_vcas.count)][
        "isolation_db"] - 0.5
