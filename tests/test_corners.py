# ------------------------------------------------------------------------------
# test_corners.py    tests for worst-case corner selection
# ------------------------------------------------------------------------------

import math

import pytest

from rapier.corners import worst, worst_margin


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_in_both_orders(values):
    assert worst(values, "min") == ("a", 1.0)
    assert worst(values, "max") == ("b", 2.0)


def test_worst_ties_keep_first():
    assert worst({"tt": 3.0, "ss": 3.0, "ff": 5.0}, "min") == ("tt", 3.0)
    assert worst({"ff": 5.0, "ss": 3.0, "tt": 5.0}, "max") == ("ff", 5.0)


def test_worst_errors():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": math.nan}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "lowest")


@pytest.mark.parametrize("values", [{"tt": 8.0, "ss": 7.2, "ff": 9.0},
                                    {"ff": 9.0, "ss": 7.2, "tt": 8.0}])
def test_worst_margin_in_both_orders(values):
    key, margin = worst_margin(values, minimum=7.0)
    assert key == "ss"
    assert margin == pytest.approx(0.2, abs=1e-12)
    key, margin = worst_margin(values, maximum=10.0)
    assert key == "ff"
    assert margin == pytest.approx(1.0, abs=1e-12)


def test_worst_margin_negative_and_bounds():
    assert worst_margin({"tt": 1.0, "ss": -0.5}, minimum=0.0) == ("ss", -0.5)
    with pytest.raises(ValueError):
        worst_margin({"tt": 1.0})
    with pytest.raises(ValueError):
        worst_margin({"tt": 1.0}, minimum=0.0, maximum=2.0)
    with pytest.raises(ValueError):
        worst_margin({"tt": math.nan}, minimum=0.0)
