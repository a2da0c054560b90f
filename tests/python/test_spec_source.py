# ==============================================================================
# test_spec_source.py : the specification's source against hand values
# ==============================================================================

import math

import pytest

from analysis import compare, constants, spice
from analysis import inputs as stated
from analysis import schematic

SUBCIRCUIT = schematic.SOURCE_FILE
OMEGA = 2 * math.pi * 200e6
SOURCE = stated.load()["source"]
RCOIL, LCOIL = SOURCE["coil_r"], SOURCE["coil_l"]


def _params(path):
    """.param name = value lines of a deck, values as written."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == ".param" and words[2] == "=":
            found[words[1]] = words[3]
    return found


def _deck(title, load, body):
    return "\n".join([
        f"{title}",
        f".include {SUBCIRCUIT}",
        ".temp 27",
        ".option rshunt=1e12",
        "xsrc emf in vbias tap spec_source rbias=10Meg",
        "Vbias vbias 0 0",
        "Vemf emf 0 dc 0 ac 0",
        "Iprobe 0 tap dc 0 ac 0",
        load,
        body,
        ".end", ""])


def _series_c():
    """The series capacitor that makes the coil present 100 kOhm in parallel."""
    x = math.sqrt(100e3 * RCOIL - RCOIL ** 2)
    return 1 / (OMEGA * (OMEGA * LCOIL + x))


def _hand_lshunt(cin):
    """lshunt that cancels the susceptance at tap: the coil's branch, and cin
    behind the blocking capacitor with its ESL and ESR, and the feed."""
    coil = 1 / complex(RCOIL, OMEGA * LCOIL - 1 / (OMEGA * _series_c()))
    esr = max(1 / (OMEGA * 100e-12) / 1000, 0.05)
    z_in = 1 / (1j * OMEGA * cin + 1 / 10e6)
    z_block = complex(esr, OMEGA * 0.5e-9 - 1 / (OMEGA * 100e-12))
    total = coil + 1 / (z_block + z_in)
    return 1 / (OMEGA * total.imag), total


def test_source_coil_is_the_stated_coil():
    """The source file writes the coil of analysis/inputs.toml, which the
    bench network takes from its generator."""
    params = _params(SUBCIRCUIT)
    assert float(params["rcoil"]) == RCOIL
    assert float(params["lcoil"].replace("n", "e-9")) == pytest.approx(LCOIL, rel=1e-12)
    assert schematic.coil_r(SUBCIRCUIT) == RCOIL


def test_series_capacitor_of_the_issue():
    assert _series_c() == pytest.approx(1.649e-12, rel=1e-3)


def test_source_presents_100_kohm(folder):
    body = "\n".join([
        ".control",
        "alter iprobe ac = 1",
        "ac lin 1 200e6 200e6",
        "let y = 1 / v(tap)",
        "let rp = 1 / real(y)",
        "let b = imag(y)",
        'echo "rp = $&rp"',
        'echo "b = $&b"',
        ".endc"])
    log = spice.run(_deck("spec source: resistance at tap", "", body), folder)
    coil = 1 / complex(RCOIL, OMEGA * LCOIL - 1 / (OMEGA * _series_c()))
    # the 10 MOhm feed reaches tap through the blocking capacitor
    rp = 1 / (1 / 100e3 + 1 / 10e6)
    print(f"rp: hand {rp:.1f} Ohm, ngspice {spice.value(log, 'rp'):.1f} Ohm; "
          f"b: hand {coil.imag:.6g} S, ngspice {spice.value(log, 'b'):.6g} S")
    assert compare.within(spice.value(log, "rp"), rp, 1e-4)
    assert compare.within(spice.value(log, "b"), coil.imag, 1e-4)


@pytest.mark.parametrize("cin", [0.3e-12, 1.2e-12])
def test_tuning_resonates_the_load(folder, cin):
    body = "\n".join([".control", *schematic.tuning_control("200000000"),
                      "alter iprobe ac = 1",
                      "alter vemf ac = 0",
                      "ac lin 1 200e6 200e6",
                      "let left = imag(1 / v(tap))",
                      'echo "left = $&left"',
                      ".endc"])
    log = spice.run(_deck("spec source: tuning", f"Cin in 0 {cin:.12g}", body), folder)
    hand, total = _hand_lshunt(cin)
    print(f"lshunt: hand {hand:.6g} H, ngspice {spice.value(log, 'lshunt'):.6g} H; "
          f"left {spice.value(log, 'left'):.3g} S of {total.imag:.4g} S")
    assert compare.within(spice.value(log, "lshunt"), hand, 1e-4)
    # what is left is under a thousandth of the source's conductance
    assert abs(spice.value(log, "left")) < 1e-3 / 100e3


def test_source_noise_is_the_coil_against_100_kohm(folder):
    """With the lossless step-up, a noiseless probe at IN reads the noise
    figure of the network alone as the feed's share only: 100 kOhm over
    10 MOhm at 27 C, counted against 290 K."""
    body = "\n".join([".control", *schematic.tuning_control("200000000"),
                      "noise v(in) vemf lin 1 200e6 200e6 1",
                      f"let nf = 10 * log10(1 + inoise_spectrum^2 / "
                      f"(4 * {constants.BOLTZMANN} * {constants.T0} * {RCOIL}))",
                      'echo "nf_db = $&nf"',
                      ".endc"])
    log = spice.run(_deck("spec source: noise", "Cin in 0 0.5p", body), folder)
    esr = max(1 / (OMEGA * 100e-12) / 1000, 0.05)
    # the feed's current and the blocking capacitor's ESR, carried to tap
    y_in = complex(1e-7, OMEGA * 0.5e-12)
    ratio = 1 / abs(1 + y_in * complex(esr, OMEGA * 0.5e-9 - 1 / (OMEGA * 100e-12))) ** 2
    excess = 300.15 / constants.T0 * 100e3 * ratio * (1e-7 + esr * abs(y_in) ** 2)
    hand = 10 * math.log10(1 + excess)
    print(f"nf: hand {hand:.5f} dB, ngspice {spice.value(log, 'nf_db'):.5f} dB")
    assert compare.near(spice.value(log, "nf_db"), hand, 0.003)
