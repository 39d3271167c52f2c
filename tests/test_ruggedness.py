# ==============================================================================
# test_ruggedness.py
# Tests for the load line, window figures and worst phase
# ==============================================================================

import math

import numpy as np
import pytest

from rapier.ruggedness import (NotSettledError, angle_error_deg, finger_current_ua,
                               line_degrees, reflection, settled, window_figures, worst)

CARRIER = 2.45e9


# ------------------------------------------------------------------------------
# Load line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gamma_deg, theta", [(0, 180), (90, 135), (315, 22.5), (-90, 45)])
def test_line_length_known_values(gamma_deg, theta):
    assert line_degrees(gamma_deg) == pytest.approx(theta, abs=1e-12)


def test_line_turns_reflection_to_every_phase():
    for phase in range(0, 360, 45):
        theta = math.radians(line_degrees(phase))
        gamma = 0.5 * np.exp(-2j * theta)
        assert angle_error_deg(math.degrees(np.angle(gamma)), phase) == pytest.approx(0, abs=1e-9)


def test_line_length_of_garbled_angle_fails():
    with pytest.raises(ValueError):
        line_degrees(float("nan"))


def test_reflection_known_values():
    assert reflection(150.0) == pytest.approx(0.5)
    assert reflection(50.0 / 3.0) == pytest.approx(-0.5)
    assert reflection(50j) == pytest.approx(1j)


def test_reflection_of_garbled_input_fails():
    with pytest.raises(ValueError):
        reflection(complex(float("nan"), 0))
    with pytest.raises(ValueError):
        reflection(150.0, reference=0.0)


def test_angle_error_folds_across_zero():
    assert angle_error_deg(359.9, 0.0) == pytest.approx(-0.1)
    assert angle_error_deg(0.1, 359.9) == pytest.approx(0.2)
    assert angle_error_deg(135.0, 90.0) == pytest.approx(45.0)


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------

def stage(drop=0.010, collector_swing=1.0, base_swing=0.1, cycles=40):
    t = np.linspace(0.0, cycles / CARRIER, cycles * 400 + 1)
    phase = 2 * np.pi * CARRIER * t
    collector = 1.2 + collector_swing * np.sin(phase)
    base = 0.85 - base_swing * np.sin(phase)
    ref = base + drop + 0.2 * np.sin(phase)
    return t, collector, base, ref


def test_window_peaks_and_mean_drop():
    t, collector, base, ref = stage()
    values = window_figures(t, collector, base, ref, CARRIER, 10 / CARRIER, 30 / CARRIER)
    assert values["vce_peak_v"] == pytest.approx(2.2, abs=1e-4)
    assert values["vcb_peak_v"] == pytest.approx(1.2 + 1.1 - 0.85, abs=1e-4)
    assert values["drop_v"] == pytest.approx(0.010, abs=1e-6)


def test_reversed_drop_reads_negative():
    t, collector, base, ref = stage(drop=-0.004)
    values = window_figures(t, collector, base, ref, CARRIER, 10 / CARRIER, 30 / CARRIER)
    assert values["drop_v"] == pytest.approx(-0.004, abs=1e-6)


def test_window_outside_data_fails():
    t, collector, base, ref = stage(cycles=10)
    with pytest.raises(ValueError):
        window_figures(t, collector, base, ref, CARRIER, 5 / CARRIER, 15 / CARRIER)
    with pytest.raises(ValueError):
        window_figures(t, collector, base, ref, CARRIER, 2 / CARRIER, 2.5 / CARRIER)


def test_garbled_waveform_fails():
    t, collector, base, ref = stage()
    collector[100] = np.nan
    with pytest.raises(ValueError):
        window_figures(t, collector, base, ref, CARRIER, 10 / CARRIER, 30 / CARRIER)
    with pytest.raises(ValueError):
        window_figures(t, collector[:-1], base, ref, CARRIER, 10 / CARRIER, 30 / CARRIER)


def test_finger_current_from_drop():
    # 54 mV across eight 54 ohm resistors is 8 mA, 125 uA a finger
    assert finger_current_ua(0.054, 54.0) == pytest.approx(125.0)
    assert finger_current_ua(-0.0054, 54.0) == pytest.approx(-12.5)


def test_finger_current_of_garbled_input_fails():
    with pytest.raises(ValueError):
        finger_current_ua(0.01, 0.0)
    with pytest.raises(ValueError):
        finger_current_ua(float("nan"), 54.0)


def test_settled_takes_late_window():
    assert settled("vcb", 1.500, 1.501, 0.002) == 1.501
    with pytest.raises(NotSettledError):
        settled("vcb", 1.500, 1.510, 0.002)
    with pytest.raises(NotSettledError):
        settled("vcb", 1.510, 1.500, 0.002)
    with pytest.raises(ValueError):
        settled("vcb", float("nan"), 1.5, 0.002)


# ------------------------------------------------------------------------------
# Worst phase
# ------------------------------------------------------------------------------

def test_worst_largest_in_both_orders():
    assert worst({0: 1.5, 45: 2.5}) == (2.5, 45)
    assert worst({0: 2.5, 45: 1.5}) == (2.5, 0)


def test_worst_smallest_in_both_orders():
    assert worst({0: -0.5, 45: 1.0}, largest=False) == (-0.5, 0)
    assert worst({0: 1.0, 45: -0.5}, largest=False) == (-0.5, 45)


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({0: 1.0, 45: float("nan")})
