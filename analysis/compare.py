# ==============================================================================
# compare.py : tolerances of the hand analysis against simulation
# ==============================================================================

import math


class CompareError(Exception):
    pass


def _numbers(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CompareError(f"compare: {value!r} is not a number")


def deviation(value, reference):
    _numbers(value, reference)
    if reference == 0:
        raise CompareError("compare: reference is zero")
    return (value - reference) / reference


def within(value, reference, tolerance):
    """Relative tolerance."""
    _numbers(tolerance)
    return abs(deviation(value, reference)) <= tolerance


def near(value, reference, tolerance):
    """Absolute tolerance, for figures in dB."""
    _numbers(value, reference, tolerance)
    return abs(value - reference) <= tolerance


def worst(points):
    """The (label, value, reference) with the greatest absolute difference."""
    if not points:
        raise CompareError("compare: no points")
    for label, value, reference in points:
        _numbers(value, reference)
    return max(points, key=lambda point: abs(point[1] - point[2]))
