# ==============================================================================
# test_resistor_noise.py : kit resistor noise against 4kTR
# ==============================================================================

import math

import pytest

from analysis import corners as corner_set
from analysis import design_point as dp
from analysis import spice

BOLTZMANN = 1.380649e-23
TOLERANCE = 0.10
FREQUENCY = 1e6


def within(density_sq, four_ktr, tolerance=TOLERANCE):
    """Noise density squared within a fraction of 4kTR, either side."""
    for value in (density_sq, four_ktr, tolerance):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"noise: {value!r} is not a finite number")
    if four_ktr <= 0 or density_sq < 0:
        raise ValueError(f"noise: 4kTR {four_ktr} and density {density_sq} must be positive")
    return abs(density_sq / four_ktr - 1.0) <= tolerance


def resistor_noise(kit_root, model, resistor, folder):
    """Value and output noise density of one resistor network at tt, driven
    by a 1 A AC current; returns (ohm, V/rtHz, 4kTR in V^2/Hz)."""
    corner = corner_set.by_name(corner_set.load(), "tt")
    lines = [f"noise of {model}", corner_set.header(kit_root, corner)]
    for p in range(1, resistor.parallel + 1):
        node = "a"
        for s in range(1, resistor.series + 1):
            end = "0" if s == resistor.series else f"n{p}_{s}"
            lines.append(f"X{p}_{s} {node} {end} 0 {model} l={resistor.l:.6g}")
            node = end
    lines += ["I1 0 a dc 0 ac 1",
              ".control",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let r_ohm = real(v(a))",
              "print r_ohm",
              f"noise v(a) I1 lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "print onoise_spectrum",
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder)
    ohm = spice.value(log, "r_ohm")
    density = spice.value(log, "onoise_spectrum")
    four_ktr = 4 * BOLTZMANN * (corner.temp + 273.15) * ohm
    print(f"{model}: {ohm:.2f} Ohm, {density * 1e9:.4f} nV/rtHz against "
          f"{math.sqrt(four_ktr) * 1e9:.4f} nV/rtHz for 4kTR, "
          f"{100 * density ** 2 / four_ktr:.2f} % of it")
    return ohm, density, four_ktr


def kit_name(device, w):
    return f"sky130_fd_pr__{device}_{w:.2f}".replace(".", "p")


@pytest.fixture(scope="module")
def load():
    return dp.load()[1].rl


# ------------------------------------------------------------------------------
# Kit models at the LNA's load geometry
# ------------------------------------------------------------------------------

def test_resistor_noise_high_po(inputs, load, folder):
    ohm, density, four_ktr = resistor_noise(
        inputs["kit_root"], kit_name("res_high_po", load.w), load, folder)
    assert ohm > 0
    assert within(density ** 2, four_ktr)


# The kit writes the res_xhigh_po body as a voltage-dependent expression,
# which ngspice turns into a noiseless source; only the heads are heard.
def test_resistor_noise_xhigh_po(inputs, load, folder):
    ohm, density, four_ktr = resistor_noise(
        inputs["kit_root"], kit_name("res_xhigh_po", load.w), load, folder)
    assert ohm > 0
    assert within(density ** 2, four_ktr)


# ------------------------------------------------------------------------------
# The comparison at its edges
# ------------------------------------------------------------------------------

def test_resistor_noise_tolerance_edges():
    assert within(1.0999, 1.0)
    assert not within(1.1001, 1.0)
    assert within(0.9001, 1.0)
    assert not within(0.8999, 1.0)


def test_resistor_noise_garbled():
    with pytest.raises(ValueError, match="not a finite number"):
        within(float("nan"), 1.0)
    with pytest.raises(ValueError, match="not a finite number"):
        within(1.0, "1.0")
    with pytest.raises(ValueError, match="must be positive"):
        within(1.0, 0.0)
    with pytest.raises(ValueError, match="must be positive"):
        within(-1.0, 1.0)
