# ==============================================================================
# test_network.py : coil equivalent and input networks
# ==============================================================================


import pytest

from analysis import compare, spice, study
from analysis import network as net

COIL_DECK = """coil: impedance of 1.7 Ohm in series with 56 nH
Iin 0 a dc 0 ac 1
Rcoil a b 1.7
Lcoil b 0 56n
.control
ac lin 201 150e6 250e6
let f = frequency[100]
let y = 1/v(a)[100]
let rp = 1/real(y)
let lp = -1/(2*pi*f*imag(y))
echo "f = $&f"
echo "rp = $&rp"
echo "lp = $&lp"
.endc
.end
"""


def test_coil_equivalent_hand(parts):
    rp, lp = net.coil_equivalent(1.7, 56e-9, parts.omega)
    assert round(rp, 1) == 2914.7
    assert round(lp * 1e9, 2) == 56.03
    assert 1 / (parts.omega ** 2 * lp) == pytest.approx(11.30e-12, abs=0.005e-12)


def test_coil_equivalent_ngspice(parts, folder):
    log = spice.run(COIL_DECK, folder)
    assert spice.value(log, "f") == pytest.approx(200e6, rel=1e-12)
    rp, lp = net.coil_equivalent(1.7, 56e-9, parts.omega)
    assert compare.within(rp, spice.value(log, "rp"), 0.01)
    assert compare.within(lp, spice.value(log, "lp"), 0.01)


def test_network_tuned_coil_formula(inputs):
    # an ideal capacitor of Q_C: F - 1 = (Q_coil/Q_C)(T/290 K)
    ideal = dict(inputs, parts=dict(inputs["parts"], esl=1e-30, esr_floor=1e-30))
    parts = net.Parts(ideal)
    tuned = net.tuned_coil(parts)
    q_coil = parts.omega * parts.coil_l / parts.coil_r
    expected = q_coil / parts.stated["q_cap"] * parts.temp / net.T0
    assert tuned.noise_factor() - 1 == pytest.approx(expected, rel=1e-4)


def test_network_resonant(parts):
    for network in (net.tuned_coil(parts), net.series_inductor(parts, 10e3),
                    net.series_capacitor(parts, 100e3), net.series_capacitor(parts, 1e3),
                    study.bench(parts)):
        y = network.admittance()
        assert abs(y.imag) < 1e-9 * abs(y.real)


def test_network_step_up(parts):
    for rp in (1e3, 5e3, 30e3, 100e3):
        for network in net.step_up(parts, rp):
            assert network.rp() == pytest.approx(rp, rel=1e-9)


def test_network_loop_resistance(parts):
    # a series resistance in the coil's loop adds (T/290 K) r/Rcoil
    fed = net.tuned_coil(parts, feed="coil")
    loop = fed.loop[0].impedance(parts.omega).real
    expected = loop / parts.coil_r * parts.temp / net.T0
    assert fed.terms()["C_bypass"] == pytest.approx(expected, rel=1e-9)


def test_network_feed_choice(inputs, parts):
    block, coil = study.feeds(inputs)
    assert block.noise_factor() < coil.noise_factor()
    shares = block.terms()
    assert shares["R_bias"] + shares["C_block"] <= 0.005


def test_network_chosen(inputs):
    rp, _, name = study.best_rp(inputs, inputs["study"]["rn_design"])
    assert name == "tuned coil"
    assert study.crossover(inputs) > inputs["study"]["rn_design"]


def test_network_study_can_overturn(inputs):
    # a noisy enough amplifier makes a step-up pay, so the pick is not fixed
    _, _, name = study.best_rp(inputs, 1000.0)
    assert name != "tuned coil"


def test_network_errors(parts):
    with pytest.raises(ValueError, match="cannot give 2000 Ohm"):
        net.series_inductor(parts, 2e3)
    with pytest.raises(ValueError, match="unknown feed 'choke'"):
        net.tuned_coil(parts, feed="choke")


# ------------------------------------------------------------------------------
# Hand figures against ngspice .noise, network alone
# ------------------------------------------------------------------------------

def _against_ngspice(inputs, name, folder):
    network = study.cross_check_networks(inputs)[name]
    log = spice.run(net.netlist(network), folder)
    simulated = spice.value(log, "nf_db")
    hand = net.db(network.noise_factor())
    print(f"{name}: hand {hand:.5f} dB, ngspice {simulated:.5f} dB")
    assert compare.near(hand, simulated, 0.05)
    assert compare.within(network.gain(), spice.value(log, "gain"), 0.01)


def test_network_ngspice_bench(inputs, folder):
    _against_ngspice(inputs, "bench", folder)


def test_network_ngspice_series_inductor(inputs, folder):
    _against_ngspice(inputs, "series_inductor_10k", folder)


def test_network_ngspice_coil_feed(inputs, folder):
    _against_ngspice(inputs, "coil_feed", folder)


def test_network_ngspice_first_plan(inputs, folder):
    _against_ngspice(inputs, "first_plan", folder)
