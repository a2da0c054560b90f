# ==============================================================================
# test_bench_network.py : the bench network subcircuit against hand values
# ==============================================================================

import copy
import math

import pytest

from analysis import compare, constants, spice
from analysis import design_point as dp
from analysis import network as net
from conftest import ROOT

SUBCIRCUIT = ROOT / "benches" / "bench_network.sp"


def _deck(title, ctune, cin, body):
    return "\n".join([
        f"{title}",
        f".include {SUBCIRCUIT}",
        ".temp 27",
        f"X1 emf in vbias bench_network ctune={ctune:.12g}",
        "Vbias vbias 0 0",
        f"Camp in 0 {cin:.12g}",
        body,
        ".end", ""])


def _hand(parts, ctune, cin):
    """Resistance at IN and F - 1 from the loss terms of sections 2 and 3."""
    omega, temp = parts.omega, parts.temp
    stated = parts.stated
    rp = net.coil_equivalent(parts.coil_r, parts.coil_l, omega)[0]
    tune = parts.capacitor("C_tune", ctune)
    x_tune = 1 / (omega * ctune) - omega * tune.esl
    g_tune = tune.esr / (tune.esr ** 2 + x_tune ** 2)
    block = parts.capacitor("C_block", stated["c_block"])
    c_block = block.value / (1 - omega ** 2 * block.esl * block.value)
    ratio = c_block / (c_block + cin)
    r_tank = 1 / (1 / rp + g_tune)
    r_in = 1 / (1 / (ratio ** 2 * r_tank) + 1 / stated["r_bias"])
    excess = temp / constants.T0 * (g_tune * rp + ratio ** 2 * rp / stated["r_bias"]
                              + block.esr / rp)
    return r_in, excess


@pytest.fixture(scope="module")
def design():
    return dp.load()[1]


@pytest.fixture(scope="module")
def tuning(parts):
    """The shunt capacitor that resonates IN with the candidate's input
    capacitance, which the hand values assume."""
    return dp.bench_network(parts, cin=parts.stated["c_amp"]).shunt[0].value


def test_bench_network_generated(parts, design):
    """The committed deck is the generated form of the one definition."""
    assert dp.bench_network_deck(parts, design) == SUBCIRCUIT.read_text()


@pytest.mark.parametrize("table, key", [("parts", "esl"), ("parts", "r_bias"),
                                        ("source", "coil_l"), ("source", "frequency")])
def test_bench_network_changed_input(inputs, design, table, key):
    changed = copy.deepcopy(inputs)
    changed[table][key] *= 1.1
    assert dp.bench_network_deck(net.Parts(changed), design) != SUBCIRCUIT.read_text()


def test_bench_network_changed_design(parts, design):
    changed = dp.Design(**{**design.__dict__, "c_tune": design.c_tune * 1.01})
    assert dp.bench_network_deck(parts, changed) != SUBCIRCUIT.read_text()


def test_bench_network_impedance(parts, tuning, folder):
    cin = parts.stated["c_amp"]
    body = "\n".join([
        "Vemf emf 0 dc 0 ac 0",
        "Iin 0 in dc 0 ac 1",
        ".control",
        "ac lin 2001 190e6 210e6",
        "let f = frequency[1000]",
        "let r = real(v(in)[1000])",
        'echo "f = $&f"',
        'echo "r_in = $&r"',
        "let x = imag(v(in))",
        "meas ac f_res when x=0",
        'echo "resonance_hz = $&f_res"',
        ".endc"])
    log = spice.run(_deck("bench network: impedance at IN", tuning, cin, body), folder)
    assert spice.value(log, "f") == pytest.approx(200e6, rel=1e-12)
    r_in, _ = _hand(parts, tuning, cin)
    network = dp.bench_network(parts, c_tune=tuning, cin=cin)
    r_model = (1 / network.admittance()).real
    print(f"r_in: hand {r_in:.2f} Ohm, model {r_model:.2f} Ohm, "
          f"ngspice {spice.value(log, 'r_in'):.2f} Ohm")
    assert compare.within(spice.value(log, "r_in"), r_in, 0.01)
    assert compare.within(spice.value(log, "r_in"), r_model, 0.001)
    assert compare.within(spice.value(log, "resonance_hz"), 200e6, 0.01)


def test_bench_network_noise(parts, tuning, folder):
    cin = parts.stated["c_amp"]
    body = "\n".join([
        "Vemf emf 0 dc 0 ac 1",
        ".control",
        "noise v(in) Vemf lin 1 200e6 200e6 1",
        f"let nf = 10*log10(1 + inoise_spectrum^2/(4*{constants.BOLTZMANN}*{constants.T0}*1.7))",
        'echo "nf_db = $&nf"',
        ".endc"])
    log = spice.run(_deck("bench network: noise alone", tuning, cin, body), folder)
    _, excess = _hand(parts, tuning, cin)
    hand = 10 * math.log10(1 + excess)
    print(f"nf: hand {hand:.5f} dB, ngspice {spice.value(log, 'nf_db'):.5f} dB")
    assert compare.near(spice.value(log, "nf_db"), hand, 0.02)
