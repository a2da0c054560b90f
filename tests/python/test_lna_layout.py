# ==============================================================================
# test_lna_layout.py : the built LNA against its cells and the design point
# ==============================================================================

import re
from pathlib import Path

import pytest

from analysis import design_point as dp
from analysis import schematic

ROOT = Path(__file__).resolve().parents[2]
MAG = ROOT / "build" / "mag"
WIRING = {"metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"}
RING = WIRING | {"locali", "viali", "psubdiff", "psubdiffcont"}
BOOKKEEPING = {"checkpaint", "labels", "end"}


def contents(path):
    """The paint layers and the uses (cell, instance) of a saved layout; a
    missing or unended file stops."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        pytest.fail(f"{path}: {error.strerror}")
    if "<< end >>" not in text:
        pytest.fail(f"{path} has no end line")
    layers = set(re.findall(r"^<< (\S+) >>$", text, re.M)) - BOOKKEEPING
    uses = re.findall(r"^use (\S+)\s+(\S+)", text, re.M)
    return layers, uses


def faults(core, top, design):
    """Every way the built LNA departs from its plan: the core holds one use
    of each of the design point's cells by part and only wiring paint, and
    the top cell holds the core and the guard ring's paint alone."""
    found = []
    layers, uses = contents(core)
    wanted = schematic_parts(design)
    placed = {instance: cell for cell, instance in uses}
    if sorted(placed) != sorted(wanted):
        found.append(f"the core places {sorted(placed)}, not {sorted(wanted)}")
    for part, cell in wanted.items():
        if part in placed and placed[part] != cell:
            found.append(f"the core's {part} is {placed[part]}, not {cell}")
    if layers - WIRING:
        found.append(f"the core paints {sorted(layers - WIRING)} beside its wiring")
    layers, uses = contents(top)
    if [cell for cell, _ in uses] != ["lna_core"]:
        found.append(f"the top cell uses {[cell for cell, _ in uses]}, not the core alone")
    if layers - RING:
        found.append(f"the top cell paints {sorted(layers - RING)} beside its ring")
    return found


def schematic_parts(design):
    """Part of the layout procedure to cell, from the schematic's list."""
    names = {"XM1": "m1", "XM2": "m2", "XRL": "rl", "XRS": "shift", "XMR2": "m2r",
             "XMR1": "m1r", "XMN": "mirror_n", "XMP": "mirror_p", "XCC": "decouple_vcas",
             "XCB": "decouple_vbias"}
    return {names[instance]: cell for instance, _, cell, _, _ in schematic.cells(design)}


@pytest.fixture(scope="module")
def design():
    return dp.load()[1]


def test_built_lna_holds_its_cells_and_wiring(design):
    assert faults(MAG / "lna_core.mag", MAG / "lna.mag", design) == []


def copy_with(folder, name, old, new):
    path = folder / name
    text = (MAG / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_foreign_cell_fails(design, folder):
    core = copy_with(folder, "lna_core.mag", "use mirror_n_w8p00_l8p00_r4  mirror_n",
                     "use mirror_n_w2p00_l1p00_r4  mirror_n")
    assert faults(core, MAG / "lna.mag", design) == [
        "the core's mirror_n is mirror_n_w2p00_l1p00_r4, not mirror_n_w8p00_l8p00_r4"]


def test_a_missing_cell_fails(design, folder):
    core = copy_with(folder, "lna_core.mag", "use res_poly_w5p73_l3p90_s1_p1  shift",
                     "use res_poly_w5p73_l3p90_s1_p1  shift_moved")
    assert len(faults(core, MAG / "lna.mag", design)) == 1


def test_a_device_in_the_core_fails(design, folder):
    core = copy_with(folder, "lna_core.mag", "<< metal2 >>", "<< ndiff >>\nrect 0 0 10 10\n<< metal2 >>")
    assert faults(core, MAG / "lna.mag", design) == ["the core paints ['ndiff'] beside its wiring"]


def test_a_bare_core_as_top_fails(design, folder):
    top = copy_with(folder, "lna.mag", "use lna_core  lna_core_0", "use lna_core_other  lna_core_0")
    assert faults(MAG / "lna_core.mag", top, design) == [
        "the top cell uses ['lna_core_other'], not the core alone"]


def test_a_missing_layout_fails(design, folder):
    with pytest.raises(pytest.fail.Exception):
        faults(folder / "none.mag", MAG / "lna.mag", design)
