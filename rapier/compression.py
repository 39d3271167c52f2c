# ------------------------------------------------------------------------------
# compression.py    power sweep, P1dB, AM-PM and efficiency
# ------------------------------------------------------------------------------

import numpy as np

from rapier.phasor import as_waveform, dbm_from_peak, fundamental


class NoCompressionError(ValueError):
    """The gain never falls 1 dB below its small-signal value."""


class OutsideSweepError(ValueError):
    """A requested level lies outside the swept output range."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _sweep(pin_dbm, *others):
    arrays = [np.asarray(pin_dbm, dtype=np.float64)]
    arrays += [np.asarray(other, dtype=np.float64) for other in others]
    for array in arrays:
        if array.ndim != 1 or array.shape != arrays[0].shape:
            raise ValueError("sweep arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise ValueError("sweep holds a non-finite value")
    if len(arrays[0]) < 2:
        raise ValueError("sweep holds fewer than two levels")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("input levels are not strictly increasing")
    return arrays


def _between(x0, x1, y0, y1, y):
    if y1 == y0:
        return x0
    return x0 + (y - y0) / (y1 - y0) * (x1 - x0)


# ------------------------------------------------------------------------------
# Stepped sweep
# ------------------------------------------------------------------------------

def stepped_sweep(t, v_in, v_out, frequency, step_starts, step_length,
                  settle_fraction=0.5):
    """Input and output levels, gain and phase for each step of a stepped sweep."""
    if not 0.0 <= settle_fraction < 1.0:
        raise ValueError(f"settle fraction must lie in [0, 1), got {settle_fraction}")
    starts = np.atleast_1d(np.asarray(step_starts, dtype=np.float64))
    if len(starts) == 0:
        raise ValueError("no steps given")

    phasors_in = []
    phasors_out = []
    for start in starts:
        window = (start + settle_fraction * step_length, start + step_length)
        phasors_in.append(fundamental(t, v_in, frequency, *window))
        phasors_out.append(fundamental(t, v_out, frequency, *window))
    phasors_in = np.array(phasors_in)
    phasors_out = np.array(phasors_out)

    pin_dbm = dbm_from_peak(np.abs(phasors_in))
    pout_dbm = dbm_from_peak(np.abs(phasors_out))
    phase = np.unwrap(np.angle(phasors_out / phasors_in))
    return {
        "pin_dbm":   pin_dbm,
        "pout_dbm":  pout_dbm,
        "gain_db":   pout_dbm - pin_dbm,
        "phase_deg": np.degrees(phase),
    }


def step_peaks(t, v, step_starts, step_length, settle_fraction=0.5):
    """Largest value of V in the settled part of each step, end excluded."""
    if not 0.0 <= settle_fraction < 1.0:
        raise ValueError(f"settle fraction must lie in [0, 1), got {settle_fraction}")
    t, v = as_waveform(t, v)
    slack = 1e-9 * (t[-1] - t[0])
    peaks = []
    for start in np.atleast_1d(np.asarray(step_starts, dtype=np.float64)):
        low = start + settle_fraction * step_length
        high = start + step_length
        if low < t[0] - slack or high > t[-1] + slack:
            raise ValueError(f"step [{start:.6g}, {high:.6g}] s lies outside the data "
                             f"[{t[0]:.6g}, {t[-1]:.6g}] s")
        inside = (t >= low) & (t < high)
        if not np.any(inside):
            raise ValueError(f"no time point in the step from {start:.6g} s")
        peaks.append(v[inside].max())
    return np.array(peaks)


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def p1db(pin_dbm, pout_dbm, reference_points=3):
    """Input and output 1 dB compression point, interpolated between levels."""
    pin, pout = _sweep(pin_dbm, pout_dbm)
    if reference_points < 1 or len(pin) < reference_points + 1:
        raise ValueError(f"need more than {reference_points} levels, got {len(pin)}")

    gain = pout - pin
    small_signal = float(np.mean(gain[:reference_points]))
    target = small_signal - 1.0

    below = np.nonzero(gain[1:] <= target)[0]
    if len(below) == 0:
        raise NoCompressionError(
            f"gain stays within 1 dB of {small_signal:.3f} dB up to "
            f"{pin[-1]:.2f} dBm input (lowest {gain.min() - small_signal:+.3f} dB)")
    index = int(below[0]) + 1

    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    pin_1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    pout_1db = pout[index - 1] + fraction * (pout[index] - pout[index - 1])
    return dict(pin_dbm=float(pin_1db), pout_dbm=float(pout_1db),
                gain_db=float(pout_1db - pin_1db),
                small_signal_gain_db=small_signal, index=index)


def level_below(pin_dbm, pout_dbm, target_pout_dbm):
    """Input level at which the output first reaches the target."""
    pin, pout = _sweep(pin_dbm, pout_dbm)
    reached = np.nonzero(pout >= target_pout_dbm)[0]
    if len(reached) == 0 or (reached[0] == 0 and pout[0] > target_pout_dbm):
        raise OutsideSweepError(
            f"output {target_pout_dbm:.2f} dBm lies outside the sweep "
            f"[{pout[0]:.2f}, {pout.max():.2f}] dBm")
    index = int(reached[0])
    if index == 0:
        return float(pin[0])
    return float(_between(pin[index - 1], pin[index], pout[index - 1], pout[index],
                          target_pout_dbm))


def at_input(pin_dbm, values, level_dbm):
    """A per-step value interpolated at an input level inside the sweep."""
    pin, values = _sweep(pin_dbm, values)
    if not pin[0] <= level_dbm <= pin[-1]:
        raise OutsideSweepError(f"input {level_dbm:.2f} dBm lies outside the sweep "
                                f"[{pin[0]:.2f}, {pin[-1]:.2f}] dBm")
    return float(np.interp(level_dbm, pin, values))


# ------------------------------------------------------------------------------
# AM-PM and efficiency
# ------------------------------------------------------------------------------

def ampm(pin_dbm, pout_dbm, phase_deg, p1db_pout_dbm, backoff_db=20.0):
    """Phase span in degrees from `backoff_db` below P1dB up to P1dB."""
    pin, pout, phase = _sweep(pin_dbm, pout_dbm, phase_deg)
    if not backoff_db > 0:
        raise ValueError(f"back-off must be positive, got {backoff_db}")

    pin_low = level_below(pin, pout, p1db_pout_dbm - backoff_db)
    pin_high = level_below(pin, pout, p1db_pout_dbm)

    # Window ends interpolated, levels inside taken as they are
    inside = phase[(pin > pin_low) & (pin < pin_high)]
    ends = np.interp([pin_low, pin_high], pin, phase)
    window = np.concatenate([ends, inside])
    return float(window.max() - window.min())


def pae_percent(pout_w, pin_w, pdc_w):
    """Power-added efficiency in percent."""
    pdc = np.asarray(pdc_w, dtype=np.float64)
    if np.any(~np.isfinite(pdc)) or np.any(pdc <= 0):
        raise ValueError("DC power must be finite and positive")
    pae = 100.0 * (np.asarray(pout_w, dtype=np.float64)
                   - np.asarray(pin_w, dtype=np.float64)) / pdc
    if np.any(~np.isfinite(pae)):
        raise ValueError("RF power must be finite")
    return float(pae) if pae.ndim == 0 else pae
