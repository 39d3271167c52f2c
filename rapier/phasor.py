# ------------------------------------------------------------------------------
# phasor.py    carrier phasors from non-uniform transient waveforms
# ------------------------------------------------------------------------------

import math

import numpy as np

POINTS_PER_CYCLE = 256
CHUNK_CYCLES     = 4096


# ------------------------------------------------------------------------------
# Window checks
# ------------------------------------------------------------------------------

def as_waveform(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise ValueError("waveform holds fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    return t, v


def _whole_cycles(t, frequency, t_start, t_stop):
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack or t_stop <= t_start:
        raise ValueError(f"window [{t_start:.6g}, {t_stop:.6g}] s lies outside "
                         f"the data [{t[0]:.6g}, {t[-1]:.6g}] s")

    # Small allowance so that a window of exactly N cycles is not read as N-1
    cycles = math.floor((t_stop - t_start) * frequency + 1e-6)
    if cycles < 1:
        raise ValueError(f"window of {t_stop - t_start:.6g} s holds less than one "
                         f"cycle at {frequency:.6g} Hz")
    return cycles


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def _cycle_phasors(t, v, frequency, t_start, cycles):
    """One phasor per carrier cycle, starting at t_start."""
    period = 1.0 / frequency
    step = period / POINTS_PER_CYCLE

    # Midpoint grid, so the kernel is the same for every cycle
    offsets = (np.arange(POINTS_PER_CYCLE) + 0.5) * step
    kernel = np.exp(-2j * np.pi * frequency * offsets)
    start_phase = np.exp(-2j * np.pi * math.fmod(frequency * t_start, 1.0))

    phasors = np.empty(cycles, dtype=np.complex128)
    for first in range(0, cycles, CHUNK_CYCLES):
        count = min(CHUNK_CYCLES, cycles - first)
        starts = t_start + (first + np.arange(count)) * period
        grid = starts[:, None] + offsets[None, :]
        samples = np.interp(grid.ravel(), t, v).reshape(count, POINTS_PER_CYCLE)
        phasors[first:first + count] = samples @ kernel

    return phasors * start_phase * (2.0 / POINTS_PER_CYCLE)


def fundamental(t, v, frequency, t_start, t_stop):
    """Peak phasor A at `frequency`, with v(t) = Re(A exp(j 2 pi f t))."""
    t, v = as_waveform(t, v)
    cycles = _whole_cycles(t, frequency, t_start, t_stop)
    return complex(np.mean(_cycle_phasors(t, v, frequency, t_start, cycles)))


def cycle_phasors(t, v, frequency, t_start, t_stop):
    """Cycle mid times and one complex phasor per carrier cycle."""
    t, v = as_waveform(t, v)
    cycles = _whole_cycles(t, frequency, t_start, t_stop)
    t_mid = t_start + (np.arange(cycles) + 0.5) / frequency
    return t_mid, _cycle_phasors(t, v, frequency, t_start, cycles)


def cycle_amplitudes(t, v, frequency, t_start, t_stop):
    """Cycle mid times and peak amplitudes, one per carrier cycle."""
    t_mid, phasors = cycle_phasors(t, v, frequency, t_start, t_stop)
    return t_mid, np.abs(phasors)


# ------------------------------------------------------------------------------
# Power conversion
# ------------------------------------------------------------------------------

def dbm_from_peak(peak_volts, resistance=50.0):
    """Sine power in dBm for a peak voltage across `resistance`."""
    peak = np.asarray(peak_volts, dtype=np.float64)
    if np.any(~np.isfinite(peak)) or np.any(peak <= 0):
        raise ValueError("peak voltage must be finite and positive")
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    dbm = 10.0 * np.log10(peak ** 2 / (2.0 * resistance) / 1e-3)
    return float(dbm) if dbm.ndim == 0 else dbm


def peak_from_dbm(dbm, resistance=50.0):
    """Peak voltage of a sine of `dbm` across `resistance`."""
    level = np.asarray(dbm, dtype=np.float64)
    if np.any(~np.isfinite(level)):
        raise ValueError("power level must be finite")
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    peak = np.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (level / 10.0))
    return float(peak) if peak.ndim == 0 else peak
