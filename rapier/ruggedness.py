# ==============================================================================
# ruggedness.py
# Mismatched-load line, window figures and worst phase
# ==============================================================================

import math

import numpy as np

from rapier.phasor import as_waveform


class NotSettledError(ValueError):
    """A figure moves between the two windows by more than its tolerance."""


# ------------------------------------------------------------------------------
# Load line
# ------------------------------------------------------------------------------

def line_degrees(gamma_deg):
    """Electrical length of a line that turns the far-end reflection to gamma_deg.

    A line of theta degrees rotates the reflection by -2 theta. The length is
    taken in (0, 180] degrees, so a reflection angle of 0 uses a half-wave line
    rather than none at all.
    """
    if not math.isfinite(gamma_deg):
        raise ValueError(f"reflection angle must be finite, got {gamma_deg}")
    theta = 180.0 - math.fmod(gamma_deg, 360.0) / 2.0
    if theta > 180.0:
        theta -= 180.0
    return theta


def reflection(impedance, reference=50.0):
    """Reflection coefficient of an impedance against a real reference."""
    z = complex(impedance)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise ValueError(f"impedance must be finite, got {impedance}")
    if not reference > 0:
        raise ValueError(f"reference must be positive, got {reference}")
    return (z - reference) / (z + reference)


def angle_error_deg(measured_deg, wanted_deg):
    """Signed angle difference folded into [-180, 180)."""
    return (measured_deg - wanted_deg + 180.0) % 360.0 - 180.0


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------

def cycles_end(t, frequency, t_start, t_stop):
    """End of the whole carrier cycles from t_start, inside the data."""
    cycles = math.floor((t_stop - t_start) * frequency + 1e-6)
    if cycles < 1:
        raise ValueError(f"window of {t_stop - t_start:.6g} s holds less than one "
                         f"cycle at {frequency:.6g} Hz")
    slack = 1e-9 * (t[-1] - t[0])
    end = t_start + cycles / frequency
    if t_start < t[0] - slack or end > t[-1] + slack:
        raise ValueError(f"window [{t_start:.6g}, {end:.6g}] s lies outside "
                         f"the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    return end


def mean_over(t, v, t_start, t_stop):
    """Time average of the piecewise-linear waveform between two times."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]])
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def window_figures(t, collector, base, ref, frequency, t_start, t_stop):
    """Peak Vce, peak Vcb and mean ref-to-base drop over whole cycles."""
    t, collector = as_waveform(t, collector)
    _, base = as_waveform(t, base)
    _, ref = as_waveform(t, ref)
    end = cycles_end(t, frequency, t_start, t_stop)
    inside = (t >= t_start) & (t <= end)
    if not np.any(inside):
        raise ValueError(f"no time point in the window from {t_start:.6g} s")

    # The simulator's own points are averaged, since resampling the RF drop
    # across the base resistors shifts its small mean.
    return {
        "vce_peak_v": float(collector[inside].max()),
        "vcb_peak_v": float((collector - base)[inside].max()),
        "drop_v":     mean_over(t, ref - base, t_start, end),
    }


def finger_current_ua(drop_v, resistor_ohm, resistors=8, fingers=64):
    """Mean base current a finger in uA from the drop across the base resistors."""
    if not (math.isfinite(drop_v) and math.isfinite(resistor_ohm)):
        raise ValueError("drop and resistance must be finite")
    if not resistor_ohm > 0:
        raise ValueError(f"base resistor must be positive, got {resistor_ohm}")
    return 1e6 * resistors * drop_v / resistor_ohm / fingers


def settled(name, early, late, tolerance):
    """The late value, once it agrees with the early one within tolerance."""
    if not (math.isfinite(early) and math.isfinite(late)):
        raise ValueError(f"{name} is not finite in both windows ({early}, {late})")
    if abs(late - early) > tolerance:
        raise NotSettledError(f"{name} moves from {early:.7g} to {late:.7g} "
                              f"between windows, more than {tolerance:.3g}")
    return late


# ------------------------------------------------------------------------------
# Worst phase
# ------------------------------------------------------------------------------

def worst(by_phase, largest=True):
    """Worst value over phases and its phase, the largest or the smallest."""
    if not by_phase:
        raise ValueError("no phases given")
    values = {phase: float(value) for phase, value in by_phase.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a phase holds a non-finite value")
    pick = max if largest else min
    phase = pick(values, key=values.get)
    return values[phase], phase
