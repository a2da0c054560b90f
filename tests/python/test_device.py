# ==============================================================================
# test_device.py : nfet_01v8 probes against second simulations
# ==============================================================================

import math

import pytest

from analysis import corners as corner_set
from analysis import device as dev
from analysis import spice
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"
BIAS = dict(w=2.0, l=0.15, fingers=1, current=14.8e-6, vds=0.3)


@pytest.fixture(scope="module")
def tt():
    return corner_set.by_name(corner_set.load(), "tt")


@pytest.fixture(scope="module")
def unit(inputs, tt):
    folder = ROOT / "build" / "test" / "python" / "device_unit"
    return dev.probe(inputs["kit_root"], tt, [dev.Request("m", **BIAS)], folder,
                     inputs["source"]["frequency"])["m"]


@pytest.mark.parametrize("change, message", [
    (dict(w=0.41), "w = 0.41 um lies outside"),
    (dict(l=0.149), "l = 0.149 um lies outside"),
    (dict(fingers=0), "fingers = 0 must be a count"),
    (dict(fingers=2.5), "fingers = 2.5 must be a count"),
    (dict(current=0.0), "current = 0.0 must be positive"),
    (dict(vds=1.99), "vds = 1.99 V lies outside"),
    (dict(vsb=-0.01), "vsb = -0.01 V lies outside"),
])
def test_device_request_limits(change, message):
    with pytest.raises(dev.DeviceError, match=message):
        dev.Request("m", **{**BIAS, **change}).check()


def test_device_request_at_limits():
    dev.Request("m", **{**BIAS, "w": 0.42, "l": 0.15, "vds": 1.98, "vsb": 0.0}).check()


def test_device_request_garbled_label():
    with pytest.raises(dev.DeviceError, match="label 'm 1' is not a plain name"):
        dev.Request("m 1", **BIAS).check()


def test_device_probe_holds_its_bias(unit):
    assert unit["id"] == pytest.approx(BIAS["current"], rel=1e-3)
    assert unit["vds"] == pytest.approx(BIAS["vds"], abs=1e-6)
    assert unit["cgg"] == pytest.approx(unit["cgs"] + unit["cgd"] + unit["cgb"], rel=0.02)


def test_device_gm_against_two_operating_points(inputs, tt, unit, folder):
    """gm of the operating point against the slope of Id over Vgs."""
    low = dev.Request("low", **{**BIAS, "current": BIAS["current"] * 0.99})
    high = dev.Request("high", **{**BIAS, "current": BIAS["current"] * 1.01})
    data = dev.probe(inputs["kit_root"], tt, [low, high], folder, inputs["source"]["frequency"])
    slope = (data["high"]["id"] - data["low"]["id"]) / (data["high"]["vgs"] - data["low"]["vgs"])
    assert unit["gm"] == pytest.approx(slope, rel=0.01)


def test_device_cgg_against_a_gate_ramp(inputs, tt, unit, folder):
    """Cgg at 200 MHz against the gate current of a 10 mV ramp in 10 ns."""
    vgs = unit["vgs"]
    deck = "\n".join([
        "gate ramp", corner_set.header(inputs["kit_root"], tt),
        f"Vd d 0 {BIAS['vds']}",
        f"Vg g 0 pwl(0 {vgs - 5e-3} 10n {vgs + 5e-3})",
        f"X1 d g 0 0 {dev.DEVICE} w=2 l=0.15",
        ".control", "tran 0.1n 10n", "meas tran ig avg i(vg) from=4n to=6n",
        "let cgg = -ig/1e6", 'echo "cgg_ramp = $&cgg"', ".endc", ".end", ""])
    log = spice.run(deck, folder)
    assert unit["cgg"] == pytest.approx(spice.value(log, "cgg_ramp"), rel=0.03)


def test_device_noise_against_a_loaded_drain(inputs, tt, unit, folder):
    """The probe's drain noise against .noise of the same bias read across a
    noiseless drain resistor."""
    r = 1e3
    deck = "\n".join([
        "loaded drain", corner_set.header(inputs["kit_root"], tt),
        f"Vd top 0 {BIAS['vds'] + unit['id'] * r:.9g}",
        f"Rd top d {r} noisy=0",
        f"Vg g 0 {unit['vgs']:.9g} ac 1",
        f"X1 d g 0 0 {dev.DEVICE} w=2 l=0.15",
        ".control", "op", "let vds = v(d)", 'echo "vds_loaded = $&vds"',
        "noise v(d) vg lin 1 200e6 200e6",
        "setplot noise1", "let s = onoise_spectrum^2", 'echo "s_loaded = $&s"',
        ".endc", ".end", ""])
    log = spice.run(deck, folder)
    assert spice.value(log, "vds_loaded") == pytest.approx(BIAS["vds"], abs=2e-3)
    z = r / (1 + unit["gds"] * r)
    assert unit["s_total"] == pytest.approx(spice.value(log, "s_loaded") / z ** 2, rel=0.03)
    assert unit["s_id"] + unit["s_flicker"] == pytest.approx(unit["s_total"], rel=0.02)


def test_device_fingers_scale(inputs, tt, folder):
    """Four drawn fingers against one finger scaled by four."""
    whole = dev.Request("whole", **{**BIAS, "fingers": 4, "current": 4 * BIAS["current"]},
                        whole=True)
    scaled = dev.Request("scaled", **{**BIAS, "fingers": 4, "current": 4 * BIAS["current"]})
    data = dev.probe(inputs["kit_root"], tt, [whole, scaled], folder, inputs["source"]["frequency"])
    for key in ("id", "gm", "cgg", "cgd", "cgs", "cdd", "s_id"):
        assert data["whole"][key] == pytest.approx(data["scaled"][key], rel=1e-3), key
    assert data["whole"]["vgs"] == pytest.approx(data["scaled"]["vgs"], abs=1e-5)


def test_device_scaled_by_count(unit):
    eight = dev.scaled(unit, 8)
    assert eight["gm"] == pytest.approx(8 * unit["gm"])
    assert eight["vgs"] == unit["vgs"]
    assert eight.gamma == pytest.approx(unit.gamma)


def test_device_missing_log(tt):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        dev.read(CASES / "absent.log", [dev.Request("m1", **BIAS)], tt)


def test_device_garbled_log(tt):
    with pytest.raises(spice.SpiceError, match="probe_m1_id in .* reads 'not-a-number'"):
        dev.read(CASES / "probe_garbled.txt", [dev.Request("m1", **BIAS)], tt)


def test_device_derived_figures(tt):
    request = dev.Request("m", **BIAS)
    data = dev.Data(request, "tt", 300.0, {"gm": 2e-3, "gdo": 4e-3, "s_id": 4 * 1.380649e-23
                                           * 300.0 * 4e-3 * 1.5, "s_flicker": 1e-24,
                                           "cgg": 10e-15, "vgs": 0.8, "vth": 0.7})
    assert data.alpha == pytest.approx(0.5)
    assert data.gamma == pytest.approx(1.5)
    assert data.gamma_gm == pytest.approx(3.0)
    assert data.ft == pytest.approx(2e-3 / (2 * math.pi * 10e-15))
    assert data.overdrive == pytest.approx(0.1)
