# ==============================================================================
# test_note.py : noise factor formulas of the note
# ==============================================================================

import dataclasses
import math

import pytest
from scipy.optimize import minimize

from analysis import note, study

OMEGA = 2 * math.pi * 200e6
NOISE = note.Noise(gamma=2 / 3, delta=4 / 3, c=0.395)
DEVICE = note.Device(gm=0.28, gdo=0.44, cgs=770e-15, rg=0.5, rs=0.4)
SOURCES = [complex(1 / 2826, -1 / (OMEGA * 712.9e-9)), complex(1e-4, -1.1e-3),
           complex(1e-5, -1 / (OMEGA * 500e-9))]


def test_note_noiseless_device():
    quiet = note.Noise(gamma=0.0, delta=0.0, c=0.395)
    bare = dataclasses.replace(DEVICE, rg=0.0, rs=0.0)
    for source in SOURCES:
        assert note.eq1(bare, source, OMEGA, quiet) == pytest.approx(1, abs=1e-15)
        assert note.eq5(bare, source, OMEGA, quiet) == pytest.approx(1, abs=1e-15)
        assert note.nodal(bare, source, OMEGA, quiet) == pytest.approx(1, abs=1e-12)


def test_note_eq5_is_eq1_without_rg_and_rs():
    bare = dataclasses.replace(DEVICE, rg=0.0, rs=0.0)
    for source in SOURCES:
        f1 = note.eq1(bare, source, OMEGA, NOISE)
        assert note.eq5(bare, source, OMEGA, NOISE) - 1 == pytest.approx(f1 - 1, rel=1e-12)
        assert note.nodal(bare, source, OMEGA, NOISE) - 1 == pytest.approx(f1 - 1, rel=1e-9)


def test_note_gate_resistance_sign():
    # With Rs = 0 the note's terms are exact, so the nodal solution settles the sign.
    gated = dataclasses.replace(DEVICE, rs=0.0)
    for source in SOURCES:
        nodal = note.nodal(gated, source, OMEGA, NOISE) - 1
        plus = note.eq5(gated, source, OMEGA, NOISE, printed=False) - 1
        printed = note.eq5(gated, source, OMEGA, NOISE) - 1
        assert plus == pytest.approx(nodal, rel=1e-9)
        assert abs(printed / nodal - 1) > 0.05


def test_note_gate_resistance_per_ohm():
    # each ohm in series with the gate costs 1/Re(Zsrc) at Rs = 0
    source = SOURCES[0]
    bare = dataclasses.replace(DEVICE, rg=0.0, rs=0.0)
    gated = dataclasses.replace(DEVICE, rg=1e-3, rs=0.0)
    added = note.nodal(gated, source, OMEGA, NOISE) - note.nodal(bare, source, OMEGA, NOISE)
    assert added == pytest.approx(1e-3 / (1 / source).real, rel=0.02)


def test_note_optimum_is_least_eq1():
    device = dataclasses.replace(DEVICE, rg=0.0, rs=0.0)
    f = lambda x: note.eq1(device, complex(x[0] * 1e-4, x[1] * 1e-3), OMEGA, NOISE)
    result = minimize(f, [2.0, -0.5], method="Nelder-Mead",
                      options={"xatol": 1e-10, "fatol": 1e-16, "maxiter": 20000})
    g, b = result.x[0] * 1e-4, result.x[1] * 1e-3
    assert note.g_opt(device, OMEGA, NOISE) == pytest.approx(g, rel=0.01)
    assert note.b_opt(device, OMEGA, NOISE) == pytest.approx(b, rel=0.01)
    # the opposite sign of B_opt is far from the minimum
    swapped = complex(note.g_opt(device, OMEGA, NOISE), -note.b_opt(device, OMEGA, NOISE))
    assert note.eq1(device, swapped, OMEGA, NOISE) - 1 > 10 * (result.fun - 1)


def test_note_implied_device_round_trip(inputs):
    n = inputs["note"]
    law = note.implied_law(n, inputs["note.assumed"], OMEGA)
    device = law.device(n["w_eff"], n["v_on"])
    noise = note.noise_of(n)
    source = note.source_of(n["r_opt"], n["l_opt"], OMEGA)
    assert 1 / note.g_opt(device, OMEGA, noise) == pytest.approx(n["r_opt"], rel=1e-9)
    assert -1 / (OMEGA * note.b_opt(device, OMEGA, noise)) == pytest.approx(n["l_opt"], rel=1e-9)
    assert note.db(note.eq1(device, source, OMEGA, noise)) == pytest.approx(n["nf_eq1"], rel=1e-6)
    assert note.db(note.eq5(device, source, OMEGA, noise)) == pytest.approx(n["nf_eq5"], rel=1e-6)


def test_note_implied_device_bad_figures(inputs):
    n = dict(inputs["note"], r_opt=10.0)
    with pytest.raises(ValueError, match="alpha"):
        note.implied_law(n, inputs["note.assumed"], OMEGA)


def _tables(inputs, which):
    law = (note.implied_law(inputs["note"], inputs["note.assumed"], OMEGA)
           if which == "implied" else note.assumed_law(inputs["note.assumed"]))
    return study.tables(inputs, law)


@pytest.mark.parametrize("which", ["implied", "assumed"])
def test_note_table_trends(inputs, which):
    one, two = _tables(inputs, which)
    columns = [[nf for nf, _ in row] for row in one.values()]
    for row in columns:
        assert all(a > b for a, b in zip(row, row[1:])), "NF falls as V_on rises"
    for low, high in zip(columns, columns[1:]):
        assert all(a < b for a, b in zip(low, high)), "NF rises with Rp"
    rows = list(two.values())
    for low, high in zip(rows, rows[1:]):
        for (w_low, nf_low, *_), (w_high, nf_high, *_) in zip(low, high):
            assert nf_high < nf_low, "NF falls as L_src,p rises"
            assert w_high < w_low, "the best width falls as L_src,p rises"


def test_note_table_1_implied(inputs):
    one, _ = _tables(inputs, "implied")
    for row in one.values():
        for nf, quoted in row:
            assert abs(nf / quoted - 1) <= 0.10


def test_note_table_2_implied(inputs):
    _, two = _tables(inputs, "implied")
    for row in two.values():
        for width, nf, quoted_width, quoted, _ in row:
            assert abs(width / quoted_width - 1) <= 0.10
            assert abs(nf / quoted - 1) <= 0.20


def test_note_table_2_at_note_width(inputs):
    _, two = _tables(inputs, "implied")
    for row in two.values():
        for _, _, _, quoted, at_width in row:
            assert abs(at_width / quoted - 1) <= 0.20


def test_note_nodal_source_resistance_only():
    # Rg = 0 with Rs > 0 joins the outer and inner gate, so the source node
    # is the second node and not the third
    device = note.Device(gm=20e-3, gdo=25e-3, cgs=150e-15, rg=0.0, rs=2.0)
    source = complex(1 / 3e3, -OMEGA * 150e-15)
    nodal = note.nodal(device, source, OMEGA, NOISE) - 1
    eq5 = note.eq5(device, source, OMEGA, NOISE, printed=False) - 1
    assert math.isfinite(nodal) and nodal > 0
    assert nodal == pytest.approx(eq5, rel=0.15)


def test_note_nodal_against_eq5_with_degeneration():
    # the figures that doc/hand_analysis.rst gives for Rs of 2 and 5 Ohm
    source = complex(1 / 3e3, -OMEGA * 150e-15)
    figures = []
    for rg, rs in ((10.0, 2.0), (10.0, 5.0), (0.0, 2.0), (0.0, 5.0)):
        device = note.Device(gm=20e-3, gdo=25e-3, cgs=150e-15, rg=rg, rs=rs)
        figures += [round(note.eq5(device, source, OMEGA, NOISE, printed=False) - 1, 5),
                    round(note.nodal(device, source, OMEGA, NOISE) - 1, 5)]
    assert figures == [0.02145, 0.02039, 0.0245, 0.02172, 0.01701, 0.01594, 0.02005, 0.01727]
