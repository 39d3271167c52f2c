# ------------------------------------------------------------------------------
# test_compression.py    tests for the power sweep, P1dB, AM-PM and efficiency
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rapier.compression import (NoCompressionError, OutsideSweepError, ampm, at_input,
                                level_below, p1db, pae_percent, step_peaks,
                                stepped_sweep)
from rapier.phasor import peak_from_dbm

GAIN_DB    = 15.0
PSAT_DBM   = 12.0
SMOOTHNESS = 2.0


def rapp(pin_dbm, gain_db=GAIN_DB, psat_dbm=PSAT_DBM, p=SMOOTHNESS):
    """Rapp AM-AM curve written in powers, with p the smoothness factor."""
    linear = 10 ** ((pin_dbm + gain_db) / 10)
    saturated = 10 ** (psat_dbm / 10)
    pout = linear / (1 + (linear / saturated) ** p) ** (1 / p)
    return 10 * np.log10(pout)


def rapp_p1db(gain_db=GAIN_DB, psat_dbm=PSAT_DBM, p=SMOOTHNESS):
    # Gain is 1 dB down where (1 + u^p)^(1/p) = 10^0.1, u = G Pin / Psat
    u = (10 ** (0.1 * p) - 1) ** (1 / p)
    pin = psat_dbm + 10 * math.log10(u) - gain_db
    return pin, pin + gain_db - 1.0


# ------------------------------------------------------------------------------
# P1dB
# ------------------------------------------------------------------------------

def test_rapp_p1db_closed_form():
    pin = np.arange(-40.0, 5.0, 0.05)
    result = p1db(pin, rapp(pin))
    pin_1db, pout_1db = rapp_p1db()
    assert result["pin_dbm"] == pytest.approx(pin_1db, abs=2e-3)
    assert result["pout_dbm"] == pytest.approx(pout_1db, abs=2e-3)
    assert result["small_signal_gain_db"] == pytest.approx(GAIN_DB, abs=1e-4)
    assert result["gain_db"] == pytest.approx(GAIN_DB - 1.0, abs=1e-4)
    assert pin[result["index"] - 1] < pin_1db <= pin[result["index"]]


def test_p1db_interpolates_between_levels():
    # Gain 10, 10, 10, 9.5, 8.5 dB, so the 1 dB point is halfway between the last two
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    pout = pin + np.array([10.0, 10.0, 10.0, 9.5, 8.5])
    result = p1db(pin, pout)
    assert result["pin_dbm"] == pytest.approx(-2.5, abs=1e-12)
    assert result["pout_dbm"] == pytest.approx(-2.5 + 9.0, abs=1e-12)
    assert result["index"] == 4


def test_no_compression_is_an_error():
    pin = np.arange(-30.0, 10.0, 1.0)
    with pytest.raises(NoCompressionError):
        p1db(pin, pin + 12.0)
    with pytest.raises(NoCompressionError):
        p1db(pin, pin + 12.0 + 0.05 * (pin + 30.0))
    with pytest.raises(NoCompressionError):
        p1db(pin, pin + 12.0 - 0.02 * (pin + 30.0))


def test_bad_sweeps_are_errors():
    with pytest.raises(ValueError):
        p1db([-10.0, -20.0, -5.0, 0.0], [5.0, -5.0, 9.0, 10.0])
    with pytest.raises(ValueError):
        p1db([-10.0, -5.0, 0.0], [0.0, 5.0, 8.0])
    with pytest.raises(ValueError):
        p1db([-10.0, -5.0, 0.0, 5.0], [0.0, 5.0, float("nan"), 10.0])


# ------------------------------------------------------------------------------
# AM-PM and level search
# ------------------------------------------------------------------------------

def test_ampm_known_span():
    # Phase falls 0.2 deg per dB of output, so 20 dB of window spans 4 deg
    pin = np.arange(-40.0, 0.5, 1.0)
    pout = pin + 10.0
    phase = -0.2 * pout + 7.0
    assert ampm(pin, pout, phase, 5.5) == pytest.approx(4.0, abs=1e-12)
    assert ampm(pin, pout, phase, 5.5, backoff_db=10.0) == pytest.approx(2.0, abs=1e-12)


def test_ampm_takes_the_span_not_the_ends():
    pin = np.arange(-30.0, 0.5, 1.0)
    pout = pin + 10.0
    phase = np.zeros_like(pin)
    phase[pin == -12.0] = 3.0
    phase[pin == -8.0] = -1.0
    assert ampm(pin, pout, phase, 10.0) == pytest.approx(4.0, abs=1e-12)


def test_ampm_window_below_sweep():
    pin = np.arange(-15.0, 0.5, 1.0)
    pout = pin + 10.0
    with pytest.raises(OutsideSweepError):
        ampm(pin, pout, np.zeros_like(pin), 8.0)
    with pytest.raises(OutsideSweepError):
        ampm(pin, pout, np.zeros_like(pin), 10.5, backoff_db=5.0)


def test_level_below():
    pin = np.array([-20.0, -10.0, 0.0, 10.0])
    pout = np.array([-5.0, 5.0, 12.0, 11.0])
    assert level_below(pin, pout, 1.0) == pytest.approx(-14.0, abs=1e-12)
    assert level_below(pin, pout, 8.5) == pytest.approx(-5.0, abs=1e-12)
    with pytest.raises(OutsideSweepError):
        level_below(pin, pout, 12.5)
    with pytest.raises(OutsideSweepError):
        level_below(pin, pout, -6.0)


def test_pae():
    assert pae_percent(0.01, 0.001, 0.03) == pytest.approx(30.0, abs=1e-12)
    with pytest.raises(ValueError):
        pae_percent(0.01, 0.001, 0.0)
    with pytest.raises(ValueError):
        pae_percent(0.01, 0.001, -0.03)


# ------------------------------------------------------------------------------
# Stepped sweep
# ------------------------------------------------------------------------------

def test_stepped_sweep_levels_and_phase():
    frequency = 1e9
    step = 20e-9
    levels_in = np.array([-10.0, -5.0, 0.0])
    gains = np.array([12.0, 11.0, 9.0])
    phases = np.radians([10.0, 170.0, -170.0])

    # Levels change one cycle into each step, as after a source ramp
    t = np.linspace(0.0, 3 * step, 3 * 20 * 200 + 1)
    index = np.clip(((t - 1e-9) // step).astype(int), 0, 2)
    carrier = 2 * np.pi * frequency * t
    v_in = peak_from_dbm(levels_in)[index] * np.cos(carrier)
    v_out = peak_from_dbm(levels_in + gains)[index] * np.cos(carrier + phases[index])

    # The first half of each step holds a wrong level, which the settling part skips
    v_out = np.where(((t - 1e-9) % step) < 0.4 * step, 3 * v_out, v_out)

    # Linear interpolation at 200 points a cycle reads levels about 0.7 mdB low
    result = stepped_sweep(t, v_in, v_out, frequency, [0.0, step, 2 * step], step)
    np.testing.assert_allclose(result["pin_dbm"], levels_in, atol=2e-3)
    np.testing.assert_allclose(result["pout_dbm"], levels_in + gains, atol=2e-3)
    np.testing.assert_allclose(result["gain_db"], gains, atol=1e-4)

    # -170 deg unwraps to 190 deg after 170 deg
    np.testing.assert_allclose(result["phase_deg"], [10.0, 170.0, 190.0], atol=1e-3)


# ------------------------------------------------------------------------------
# Peak voltages
# ------------------------------------------------------------------------------

def test_step_peaks_skip_the_settling_part():
    # A collector at 1.2 V swinging 0.3, 0.6 and 0.9 V, with a 3 V spike in the
    # first half of the last step
    frequency = 1e9
    step = 20e-9
    t = np.linspace(0.0, 3 * step, 3 * 20 * 100 + 1)
    swing = np.array([0.3, 0.6, 0.9])[np.clip((t // step).astype(int), 0, 2)]
    v = 1.2 + swing * np.cos(2 * np.pi * frequency * t)
    v[np.argmin(np.abs(t - 2.2 * step))] = 3.0
    peaks = step_peaks(t, v, [0.0, step, 2 * step], step)
    np.testing.assert_allclose(peaks, [1.5, 1.8, 2.1], atol=1e-9)
    assert step_peaks(t, v, [2 * step], step, settle_fraction=0.0)[0] == 3.0
    with pytest.raises(ValueError):
        step_peaks(t, v, [2.5 * step], step)


def test_value_at_an_input_level():
    pin = np.array([-3.0, -2.0, -1.0, 0.0])
    peaks = np.array([1.6, 1.8, 2.1, 2.3])
    assert at_input(pin, peaks, -1.5) == pytest.approx(1.95, abs=1e-12)
    assert at_input(pin, peaks, 0.0) == pytest.approx(2.3, abs=1e-12)
    assert at_input(pin, peaks[::-1], -1.5) == pytest.approx(1.95, abs=1e-12)


def test_overdrive_above_the_sweep_is_an_error():
    # P1dB at -2.4 dBm in, so 3 dB above it lies past the 0 dBm top
    pin = np.arange(-10.0, 0.5, 1.0)
    with pytest.raises(OutsideSweepError):
        at_input(pin, np.ones_like(pin), -2.4 + 3.0)
    with pytest.raises(OutsideSweepError):
        at_input(pin, np.ones_like(pin), -10.5)
