# ==============================================================================
# test_corners.py : corners of the specification and their model headers
# ==============================================================================

import pytest

from analysis import corners as corner_set
from analysis import inputs as stated
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


def test_corners_of_the_specification():
    corners = corner_set.load()
    assert len(corners) == 11
    hot = corner_set.by_name(corners, "ss_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ss", 1.62, 125, "high", "high")
    assert corner_set.by_name(corners, "sf_hot").res is None


def test_corners_header_moves_the_passives(inputs):
    hot = corner_set.by_name(corner_set.load(), "ss_hot")
    text = corner_set.header(inputs["kit_root"], hot)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    tt = corner_set.header(inputs["kit_root"], corner_set.by_name(corner_set.load(), "tt"))
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical.spice" in tt


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "cannot read"),
    ("garbled.toml", "is not TOML"),
    ("corners_none.toml", r"has no \[\[corner\]\]"),
    ("corners_bad_process.toml", "xx_hot has process 'xx'"),
    ("corners_res_only.toml", "ss_hot has res 'high' and cap None"),
    ("corners_bad_vdd.toml", "tt has vdd = '1.8 V'"),
])
def test_corners_bad_files(case, message):
    with pytest.raises(corner_set.CornerError, match=message):
        corner_set.load(CASES / case)


def test_corners_unknown_name():
    with pytest.raises(corner_set.CornerError, match="no corner 'nokit_hot'"):
        corner_set.by_name(corner_set.load(), "nokit_hot")


def test_corners_nokit(folder):
    tt = corner_set.by_name(corner_set.load(), "tt")
    with pytest.raises(corner_set.CornerError, match="holds no continuous models"):
        corner_set.header(folder / "nokit", tt)
    with pytest.raises(stated.InputError, match="kit 'nokit'"):
        stated.kit_root("nokit")
