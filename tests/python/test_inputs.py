# ==============================================================================
# test_inputs.py : reading the stated inputs
# ==============================================================================

import re

import pytest

from analysis import inputs as stated
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


def _edited(folder, old, new):
    text = stated.DEFAULT.read_text()
    assert old in text
    path = folder / "inputs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_inputs_default(inputs):
    assert inputs["kit"] == "sky130A"
    assert inputs["source"]["coil_r"] == 1.7
    assert inputs["study"]["rn"][0] == 0.0


def test_inputs_missing():
    with pytest.raises(stated.InputError, match="cannot read .*absent.toml"):
        stated.load(CASES / "absent.toml")


def test_inputs_garbled():
    with pytest.raises(stated.InputError, match="is not TOML"):
        stated.load(CASES / "garbled.toml")


def test_inputs_nokit(folder):
    path = _edited(folder, 'kit = "sky130A"', 'kit = "nokit"')
    with pytest.raises(stated.InputError, match="kit 'nokit' has no libs.tech/ngspice"):
        stated.load(path)


def test_inputs_missing_key(folder):
    path = _edited(folder, "q_ind     = 200", "")
    with pytest.raises(stated.InputError, match=re.escape("[parts] has no q_ind")):
        stated.load(path)


def test_inputs_not_a_number(folder):
    path = _edited(folder, "q_cap     = 1000", 'q_cap     = "1000"')
    with pytest.raises(stated.InputError, match=re.escape("[parts] q_cap = '1000' is not a number")):
        stated.load(path)


def test_inputs_not_positive(folder):
    path = _edited(folder, "coil_r    = 1.7", "coil_r    = 0.0")
    with pytest.raises(stated.InputError, match="coil_r = 0.0 must be positive"):
        stated.load(path)


def test_inputs_negative_rn(folder):
    path = _edited(folder, "rn        = [0.0,", "rn        = [-1.0,")
    with pytest.raises(stated.InputError, match="rn holds a negative value"):
        stated.load(path)
