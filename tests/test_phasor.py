# ------------------------------------------------------------------------------
# test_phasor.py    tests for carrier phasors and power conversion
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rapier.phasor import cycle_amplitudes, dbm_from_peak, fundamental, peak_from_dbm

F_CARRIER = 2.45e9
PERIOD    = 1.0 / F_CARRIER


def uneven_time(cycles, points_per_cycle=120, seed=1):
    """Sorted time points with steps that vary by a factor of about five."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * points_per_cycle)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * (cycles * PERIOD / t[-1])


# ------------------------------------------------------------------------------
# Known tones
# ------------------------------------------------------------------------------

def test_cosine_amplitude_and_phase():
    t = uneven_time(12)
    v = 0.37 * np.cos(2 * np.pi * F_CARRIER * t + 0.6)
    phasor = fundamental(t, v, F_CARRIER, 1 * PERIOD, 11 * PERIOD)
    assert abs(phasor) == pytest.approx(0.37, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.6, abs=math.radians(0.1))


def test_sine_is_minus_ninety_degrees():
    t = uneven_time(8)
    phasor = fundamental(t, np.sin(2 * np.pi * F_CARRIER * t), F_CARRIER, 0.0, 8 * PERIOD)
    assert abs(phasor) == pytest.approx(1.0, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90.0, abs=0.1)


def test_unit_cosine_is_one():
    t = uneven_time(4)
    phasor = fundamental(t, np.cos(2 * np.pi * F_CARRIER * t), F_CARRIER, 0.0, 4 * PERIOD)
    assert phasor.real == pytest.approx(1.0, abs=1e-3)
    assert phasor.imag == pytest.approx(0.0, abs=1e-3)


def test_scaling_sign_and_offset():
    t = uneven_time(10)
    tone = np.cos(2 * np.pi * F_CARRIER * t + 0.6)
    window = (0.5 * PERIOD, 9.7 * PERIOD)
    single = fundamental(t, tone, F_CARRIER, *window)
    double = fundamental(t, 2.0 * tone, F_CARRIER, *window)
    offset = fundamental(t, tone + 0.8, F_CARRIER, *window)
    assert double == pytest.approx(2.0 * single, rel=1e-9)
    assert np.angle(single) > 0.59
    assert offset == pytest.approx(single, abs=1e-4)


def test_partial_cycle_is_dropped():
    # 3.9 cycles of window holds exactly three, so the trailing burst is not seen
    t = uneven_time(6)
    v = np.where(t < 3 * PERIOD, np.cos(2 * np.pi * F_CARRIER * t), 0.0)
    phasor = fundamental(t, v, F_CARRIER, 0.0, 3.9 * PERIOD)
    assert abs(phasor) == pytest.approx(1.0, rel=2e-3)


def test_cycle_amplitudes_follow_steps():
    t = uneven_time(6)
    envelope = np.where(t < 3 * PERIOD, 0.5, 0.2)
    t_mid, amplitude = cycle_amplitudes(t, envelope * np.cos(2 * np.pi * F_CARRIER * t),
                                        F_CARRIER, 0.0, 6 * PERIOD)
    np.testing.assert_allclose(t_mid / PERIOD, np.arange(6) + 0.5, rtol=1e-9)
    np.testing.assert_allclose(amplitude[[0, 1, 4, 5]], [0.5, 0.5, 0.2, 0.2], rtol=2e-3)


# ------------------------------------------------------------------------------
# Bad windows
# ------------------------------------------------------------------------------

def test_window_errors():
    t = uneven_time(4)
    v = np.cos(2 * np.pi * F_CARRIER * t)
    with pytest.raises(ValueError, match="less than one"):
        fundamental(t, v, F_CARRIER, 0.0, 0.9 * PERIOD)
    with pytest.raises(ValueError, match="outside"):
        fundamental(t, v, F_CARRIER, -PERIOD, 2 * PERIOD)
    with pytest.raises(ValueError, match="outside"):
        fundamental(t, v, F_CARRIER, 2 * PERIOD, 5 * PERIOD)
    with pytest.raises(ValueError):
        fundamental(t, v[:-1], F_CARRIER, 0.0, 2 * PERIOD)


# ------------------------------------------------------------------------------
# Power conversion
# ------------------------------------------------------------------------------

def test_dbm_known_values():
    # 1 V peak in 50 ohm is 10 mW
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm_from_peak(1.0, resistance=100.0) == pytest.approx(10.0 - 10 * math.log10(2),
                                                                abs=1e-12)
    assert peak_from_dbm(10.0) == pytest.approx(1.0, rel=1e-12)
    assert peak_from_dbm(dbm_from_peak(0.123)) == pytest.approx(0.123, rel=1e-12)
    with pytest.raises(ValueError):
        dbm_from_peak(0.0)
