# ------------------------------------------------------------------------------
# test_envelope.py    tests for ripple modulation and wake-up settling
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rapier.envelope import NoWakeError, gain_envelope, ripple_am_pp_db, settle_time

F_CARRIER = 2.45e9
PERIOD    = 1.0 / F_CARRIER


def uneven_time(cycles, points_per_cycle=120, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * points_per_cycle)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * (cycles * PERIOD / t[-1])


def square(t, period, phase, high, low, edge):
    """Square wave with linear edges of `edge` seconds, high in the first half."""
    position = ((t - phase) % period) / period
    rise = edge / period
    level = np.interp(position, [0.0, rise, 0.5, 0.5 + rise, 1.0], [low, high, high, low, low])
    return level


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def test_ripple_of_square_modulation():
    # Carrier amplitude switches between 0.5 and 0.4 V every five cycles
    t = uneven_time(60)
    amplitude = square(t, 10 * PERIOD, 0.0, 0.5, 0.4, 0.01 * PERIOD)
    v = amplitude * np.cos(2 * np.pi * F_CARRIER * t + 0.3)
    result = ripple_am_pp_db(t, v, F_CARRIER, 20 * PERIOD, 60 * PERIOD)
    assert result == pytest.approx(20 * math.log10(0.5 / 0.4), abs=2e-3)


def test_ripple_baseline_removes_baseband():
    t = uneven_time(60)
    amplitude = square(t, 10 * PERIOD, 0.0, 0.5, 0.4, 0.01 * PERIOD)
    carrier = amplitude * np.cos(2 * np.pi * F_CARRIER * t + 0.3)

    # Baseband steps fall mid-cycle, where they leak into the one-cycle phasors
    def baseband(time):
        return square(time, 10 * PERIOD, 2.5 * PERIOD, 0.08, -0.08, 0.25 * PERIOD)

    t_baseline = uneven_time(62, seed=11)
    v = carrier + baseband(t)
    expected = 20 * math.log10(0.5 / 0.4)

    polluted = ripple_am_pp_db(t, v, F_CARRIER, 20 * PERIOD, 60 * PERIOD)
    assert abs(polluted - expected) > 0.3

    cleaned = ripple_am_pp_db(t, v, F_CARRIER, 20 * PERIOD, 60 * PERIOD,
                              t_baseline=t_baseline, v_baseline=baseband(t_baseline))
    assert cleaned == pytest.approx(expected, abs=3e-3)


def test_ripple_against_steady_run():
    # The envelope settles over tens of cycles while a square ripple moves it by
    # a known 0.2 dB. Only the steady run's ratio recovers the ripple alone.
    def settling(time):
        return 0.5 * (1.0 - 0.05 * np.exp(-time / (12 * PERIOD)))

    t = uneven_time(60)
    ripple = square(t, 20 * PERIOD, 0.0, 10 ** (0.1 / 20), 10 ** (-0.1 / 20), 0.01 * PERIOD)
    v = settling(t) * ripple * np.cos(2 * np.pi * F_CARRIER * t + 0.3)
    t_steady = uneven_time(60, seed=7)
    v_steady = settling(t_steady) * np.cos(2 * np.pi * F_CARRIER * t_steady + 0.3)

    window = (5 * PERIOD, 60 * PERIOD)
    settled_too = ripple_am_pp_db(t, v, F_CARRIER, *window)
    assert settled_too > 0.2 + 0.1

    result = ripple_am_pp_db(t, v, F_CARRIER, *window, t_steady=t_steady, v_steady=v_steady)
    assert result == pytest.approx(0.2, abs=2e-3)


def test_ripple_steady_run_needs_both():
    t = uneven_time(20)
    v = np.cos(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError):
        ripple_am_pp_db(t, v, F_CARRIER, 2 * PERIOD, 10 * PERIOD, t_steady=t)


def test_ripple_window_outside():
    t = uneven_time(20)
    v = np.cos(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError):
        ripple_am_pp_db(t, v, F_CARRIER, 10 * PERIOD, 25 * PERIOD)
    with pytest.raises(ValueError):
        ripple_am_pp_db(t, v, F_CARRIER, 5 * PERIOD, 15 * PERIOD,
                        t_baseline=t[t < 12 * PERIOD], v_baseline=v[t < 12 * PERIOD])


# ------------------------------------------------------------------------------
# Gain envelope
# ------------------------------------------------------------------------------

def test_gain_envelope():
    t = uneven_time(8)
    v_in = 0.1 * np.cos(2 * np.pi * F_CARRIER * t)
    v_out = np.where(t < 4 * PERIOD, 0.1, 1.0) * np.sin(2 * np.pi * F_CARRIER * t)
    t_mid, gain = gain_envelope(t, v_in, v_out, F_CARRIER, 0.0, 8 * PERIOD)
    assert len(t_mid) == 8
    np.testing.assert_allclose(gain[[0, 1, 2, 5, 6, 7]], [0, 0, 0, 20, 20, 20], atol=2e-3)


# ------------------------------------------------------------------------------
# Wake-up settling
# ------------------------------------------------------------------------------

def test_settle_after_overshoot():
    # Ramp to 15.5 dB at 2 us, fall to 15.0 dB at 3 us. It leaves 15.2 dB at 2.6 us,
    # which is 1.6 us after the wake edge. Entering the band on the ramp does not count.
    t = np.linspace(0.0, 10e-6, 1001)
    gain = np.interp(t, [0.0, 1e-6, 2e-6, 3e-6, 10e-6], [-20.0, -20.0, 15.5, 15.0, 15.0])
    assert settle_time(t, gain, 1e-6, 15.0) == pytest.approx(1.6e-6, rel=1e-9)


def test_settle_exponential():
    tau = 0.3e-6
    t = np.linspace(0.0, 5e-6, 5001)
    t_wake = 1e-6
    gain = np.where(t < t_wake, -30.0, 15.0 - 10.0 * np.exp(-(t - t_wake) / tau))
    assert settle_time(t, gain, t_wake, 15.0) == pytest.approx(tau * math.log(50.0),
                                                               rel=1e-3)


def test_settle_from_below_and_above_are_equal():
    t = np.linspace(0.0, 4e-6, 401)
    rising = np.interp(t, [0.0, 1e-6, 2e-6, 4e-6], [0.0, 0.0, 10.0, 10.0])
    falling = np.interp(t, [0.0, 1e-6, 2e-6, 4e-6], [20.0, 20.0, 10.0, 10.0])
    assert settle_time(t, rising, 1e-6, 10.0) == pytest.approx(0.98e-6, rel=1e-9)
    assert settle_time(t, falling, 1e-6, 10.0) == pytest.approx(0.98e-6, rel=1e-9)


def test_settle_judged_against_the_reference():
    # The record ends 0.1 dB short of the reference, still creeping up, so the
    # band around the reference is entered later than one around the end.
    t = np.linspace(0.0, 4e-6, 4001)
    gain = np.interp(t, [0.0, 1e-6, 2e-6, 4e-6], [0.0, 0.0, 14.0, 14.9])
    settled = settle_time(t, gain, 1e-6, 15.0)
    assert settled == pytest.approx(1e-6 + 2e-6 * 0.8 / 0.9, rel=1e-6)


def test_no_wake():
    t = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(NoWakeError):
        settle_time(t, np.full_like(t, -25.0), 1e-6, 15.0)

    # Wakes to the wrong gain
    wrong = np.interp(t, [0.0, 1e-6, 2e-6, 10e-6], [-20.0, -20.0, 13.0, 13.0])
    with pytest.raises(NoWakeError):
        settle_time(t, wrong, 1e-6, 15.0)

    # Dead output, -inf dB from a zero phasor
    with pytest.raises(NoWakeError):
        settle_time(t, np.full_like(t, -np.inf), 1e-6, 15.0)


def test_wake_outside_record():
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(ValueError):
        settle_time(t, np.full_like(t, 15.0), 12e-6, 15.0)
