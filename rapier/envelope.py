# ------------------------------------------------------------------------------
# envelope.py    supply ripple modulation and wake-up settling
# ------------------------------------------------------------------------------

import numpy as np

from rapier.phasor import as_waveform, cycle_amplitudes, cycle_phasors


class NoWakeError(ValueError):
    """The gain never settles at the expected value after wake-up."""


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def _without_baseline(t, v, t_baseline, v_baseline, t_start, t_stop):
    """The record less the ripple that reaches the output without carrier."""
    t_base, v_base = as_waveform(t_baseline, v_baseline)
    if t_start < t_base[0] or t_stop > t_base[-1]:
        raise ValueError(f"window [{t_start:.6g}, {t_stop:.6g}] s lies outside "
                         f"the baseline [{t_base[0]:.6g}, {t_base[-1]:.6g}] s")
    inside = (t >= t_base[0]) & (t <= t_base[-1])
    return t[inside], v[inside] - np.interp(t[inside], t_base, v_base)


def ripple_am_pp_db(t, v, frequency, t_start, t_stop, t_baseline=None,
                    v_baseline=None, t_steady=None, v_steady=None):
    """Peak-to-peak output amplitude modulation in dB over the window.

    With a steady run (the same drive on a steady supply), each cycle's
    amplitude is taken against that run's amplitude in the same cycle, so the
    envelope's own settling after the carrier starts does not count as ripple.
    """
    t, v = as_waveform(t, v)
    if (t_baseline is None) != (v_baseline is None):
        raise ValueError("baseline needs both its time and its values")
    if (t_steady is None) != (v_steady is None):
        raise ValueError("steady run needs both its time and its values")

    # The baseline run has the ripple without carrier. Subtracting it removes the
    # baseband ripple, which would otherwise leak into the one-cycle phasors.
    if t_baseline is not None:
        t, v = _without_baseline(t, v, t_baseline, v_baseline, t_start, t_stop)

    _, amplitude = cycle_amplitudes(t, v, frequency, t_start, t_stop)
    if t_steady is not None:
        _, steady = cycle_amplitudes(*as_waveform(t_steady, v_steady), frequency,
                                     t_start, t_stop)
        if steady.min() <= 0:
            raise ValueError("steady carrier amplitude falls to zero inside the window")
        amplitude = amplitude / steady
    if amplitude.min() <= 0:
        raise ValueError("carrier amplitude falls to zero inside the window")
    return float(20.0 * np.log10(amplitude.max() / amplitude.min()))


# ------------------------------------------------------------------------------
# Gain envelope
# ------------------------------------------------------------------------------

def gain_envelope(t, v_in, v_out, frequency, t_start, t_stop):
    """Cycle mid times and one-cycle gain in dB from input to output."""
    t_mid, phasors_in = cycle_phasors(t, v_in, frequency, t_start, t_stop)
    _, phasors_out = cycle_phasors(t, v_out, frequency, t_start, t_stop)
    magnitude_in = np.abs(phasors_in)
    if magnitude_in.min() <= 0:
        raise ValueError("input carrier is zero in at least one cycle")

    # A dead output gives -inf dB, which the settling check treats as an excursion
    with np.errstate(divide="ignore"):
        gain_db = 20.0 * np.log10(np.abs(phasors_out) / magnitude_in)
    return t_mid, gain_db


# ------------------------------------------------------------------------------
# Wake-up settling
# ------------------------------------------------------------------------------

def settle_time(t, gain_db, t_wake, reference_gain_db, tolerance_db=0.2):
    """Time after t_wake from which the gain stays within tolerance of the reference.

    The band is centred on the reference gain of a powered-on run, not on the
    record's last sample, which may still be creeping toward it.
    """
    t = np.asarray(t, dtype=np.float64)
    gain = np.asarray(gain_db, dtype=np.float64)
    if t.ndim != 1 or t.shape != gain.shape or len(t) < 2:
        raise ValueError("time and gain arrays must be one-dimensional, of equal "
                         "length and hold two points or more")
    if np.any(np.isnan(gain)) or np.any(~np.isfinite(t)):
        raise ValueError("gain record holds NaN or time is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not tolerance_db > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance_db}")
    if not t[0] <= t_wake <= t[-1]:
        raise ValueError(f"wake time {t_wake:.6g} s lies outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")

    final = gain[-1]
    if not abs(final - reference_gain_db) <= tolerance_db:
        raise NoWakeError(f"final gain {final:.3f} dB is not within {tolerance_db} dB "
                          f"of the expected {reference_gain_db:.3f} dB")

    first = int(np.searchsorted(t, t_wake, side="left"))
    outside = np.nonzero(np.abs(gain[first:] - reference_gain_db) > tolerance_db)[0]
    if len(outside) == 0:
        return 0.0

    # Crossing of the band edge after the last excursion
    last = first + int(outside[-1])
    edge = reference_gain_db + np.sign(gain[last] - reference_gain_db) * tolerance_db
    if np.isfinite(gain[last]):
        fraction = (gain[last] - edge) / (gain[last] - gain[last + 1])
    else:
        fraction = 1.0
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(crossing - t_wake)
