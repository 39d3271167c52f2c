# ------------------------------------------------------------------------------
# test_ripple.py    supply sources of the ripple bench
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches.ripple import RIPPLE_EDGE, RIPPLE_PP, ripple_source, rising_source

VDD = 1.2


def pwl_points(line):
    """Times and values of a pwl source line with {vdd} offsets."""
    body = re.search(r"pwl\((.*)\)", line).group(1)
    values = []
    for token in re.findall(r"\{[^}]*\}|\S+", body):
        if token.startswith("{"):
            values.append(eval(token[1:-1], {"vdd": VDD}))
        else:
            values.append(float(token))
    return np.array(values[0::2]), np.array(values[1::2])


def test_ripple_starts_at_its_mean():
    period = 50e-9
    t, v = pwl_points(ripple_source(period, 120e-9))
    assert t[0] == 0 and v[0] == VDD
    assert t[-1] >= 120e-9

    # Full steps after the first half step, each edge RIPPLE_EDGE long
    assert set(np.round(v[1:], 6)) == {round(VDD + RIPPLE_PP / 2, 6), round(VDD - RIPPLE_PP / 2, 6)}
    rises = np.nonzero(np.diff(v) != 0)[0]
    np.testing.assert_allclose(np.diff(t)[rises], RIPPLE_EDGE, rtol=1e-6)

    # The mean over whole periods is the supply, but for the half step's edge
    grid = np.linspace(0, 2 * period, 200001)
    offset = RIPPLE_PP / 4 * RIPPLE_EDGE / (2 * period)
    assert np.mean(np.interp(grid, t, v)) == pytest.approx(VDD + offset, abs=1e-7)


def test_rising_source_starts_low():
    line = rising_source(50e-9)
    assert f"pulse({{vdd - {RIPPLE_PP / 2}}} {{vdd + {RIPPLE_PP / 2}}} 0 " in line
