# ==============================================================================
# test_compare.py : tolerances and picks of the comparisons
# ==============================================================================

import math

import pytest

from analysis import compare, network


def test_compare_within_edges():
    assert compare.within(1.0099, 1.0, 0.01)
    assert compare.within(0.9901, 1.0, 0.01)
    assert not compare.within(1.0101, 1.0, 0.01)
    assert not compare.within(0.9899, 1.0, 0.01)


def test_compare_near_edges():
    assert compare.near(0.1849, 0.18, 0.005)
    assert compare.near(0.1751, 0.18, 0.005)
    assert not compare.near(0.1851, 0.18, 0.005)
    assert not compare.near(0.1749, 0.18, 0.005)


def test_compare_near_dB_tolerances():
    # the network check (0.05 dB) and the bench network check (0.02 dB)
    for tolerance in (0.05, 0.02):
        assert compare.near(1.0 + 0.99 * tolerance, 1.0, tolerance)
        assert compare.near(1.0 - 0.99 * tolerance, 1.0, tolerance)
        assert not compare.near(1.0 + 1.01 * tolerance, 1.0, tolerance)
        assert not compare.near(1.0 - 1.01 * tolerance, 1.0, tolerance)


@pytest.mark.parametrize("bad", [math.nan, "0.1", None, math.inf])
def test_compare_not_a_number(bad):
    with pytest.raises(compare.CompareError):
        compare.within(bad, 1.0, 0.01)
    with pytest.raises(compare.CompareError):
        compare.near(1.0, bad, 0.01)


def test_compare_zero_reference():
    with pytest.raises(compare.CompareError, match="reference is zero"):
        compare.within(1.0, 0.0, 0.01)


def test_compare_worst_both_orders():
    a, b = ("a", 1.00, 1.01), ("b", 2.00, 1.95)
    assert compare.worst([a, b]) == b
    assert compare.worst([b, a]) == b
    c = ("c", 0.90, 1.00)
    assert compare.worst([c, b]) == c
    assert compare.worst([b, c]) == c


def test_compare_worst_empty_and_garbled():
    with pytest.raises(compare.CompareError, match="no points"):
        compare.worst([])
    with pytest.raises(compare.CompareError):
        compare.worst([("a", 1.0, 1.0), ("b", math.nan, 1.0)])


def test_network_best_both_orders():
    low, high = ("tuned coil", 1.043), ("series inductor", 1.135)
    assert network.best([low, high]) == low
    assert network.best([high, low]) == low


def test_network_best_empty_and_garbled():
    with pytest.raises(ValueError, match="nothing to choose"):
        network.best([])
    with pytest.raises(ValueError, match="has no noise factor"):
        network.best([("tuned coil", 1.04), ("broken", math.nan)])
