# ------------------------------------------------------------------------------
# model.py    Rapp and Saleh envelope model and its fit
# ------------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

# Envelopes are peak voltages of a 50 ohm wave, so a power of P watts is an
# envelope of sqrt(100 P) volts at either port.
WAVE_OHMS = 50.0

# Bounds of the Rapp smoothness and the Saleh terms
P_BOUNDS     = (0.3, 30.0)
ALPHA_BOUNDS = (-100.0, 100.0)
BETA_BOUNDS  = (0.0, 1e4)


class FitError(ValueError):
    """The sweep cannot give the model's parameters."""


@dataclass(frozen=True)
class Parameters:
    gain:  float          # small-signal voltage gain
    a_sat: float          # output saturation envelope, V
    p:     float          # Rapp smoothness
    alpha: float          # AM-PM, rad/V^2
    beta:  float          # AM-PM roll-off, 1/V^2

    def card(self, name="envelope"):
        """ngspice .model card of the compiled model."""
        values = " ".join(f"{key}={value:.10g}" for key, value in asdict(self).items())
        return f".model {name} rapier_driver {values}"


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def envelope_from_dbm(p_dbm):
    return np.sqrt(2.0 * WAVE_OHMS * 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=np.float64) / 10.0))


def dbm_from_envelope(amplitude):
    amplitude = np.asarray(amplitude, dtype=np.float64)
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * WAVE_OHMS) / 1e-3)


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------

def am_am(x, gain, a_sat, p):
    """Rapp output envelope for input envelope X."""
    x = np.abs(np.asarray(x, dtype=np.float64))
    return gain * x / (1.0 + (gain * x / a_sat) ** (2.0 * p)) ** (1.0 / (2.0 * p))


def am_pm(x, alpha, beta):
    """Saleh phase shift in radians for input envelope X."""
    x2 = np.abs(np.asarray(x, dtype=np.float64)) ** 2
    return alpha * x2 / (1.0 + beta * x2)


def apply(parameters, envelope):
    """Complex output envelope of the model for a complex input envelope."""
    envelope = np.asarray(envelope, dtype=np.complex128)
    magnitude = np.abs(envelope)
    out = am_am(magnitude, parameters.gain, parameters.a_sat, parameters.p)
    turn = am_pm(magnitude, parameters.alpha, parameters.beta)
    with np.errstate(invalid="ignore", divide="ignore"):
        unit = np.where(magnitude > 0, envelope / np.where(magnitude > 0, magnitude, 1.0), 0.0)
    return out * unit * np.exp(1j * turn)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    parameters:     Parameters
    top_dbm:        float        # highest input level of the fit window
    points:         int
    gain_error_db:  float        # worst over the window
    phase_error_deg: float


def fit(pin_dbm, pout_dbm, phase_deg, top_dbm, reference_points=3):
    """Rapp and Saleh parameters from a power sweep up to input level TOP_DBM.

    PIN_DBM is the available input power and POUT_DBM the delivered output
    power of each step, PHASE_DEG the phase of output against input.
    """
    pin, pout, phase = (np.asarray(a, dtype=np.float64) for a in (pin_dbm, pout_dbm, phase_deg))
    if not (pin.ndim == pout.ndim == phase.ndim == 1 and pin.shape == pout.shape == phase.shape):
        raise FitError("sweep arrays must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout)) and np.all(np.isfinite(phase))):
        raise FitError("sweep holds a non-finite value")
    if np.any(np.diff(pin) <= 0):
        raise FitError("input levels are not strictly increasing")
    if not pin[0] < top_dbm <= pin[-1]:
        raise FitError(f"fit window top {top_dbm:.3f} dBm lies outside the sweep "
                       f"[{pin[0]:.3f}, {pin[-1]:.3f}] dBm")

    inside = pin <= top_dbm + 1e-9
    if np.count_nonzero(inside) < reference_points + 5:
        raise FitError(f"only {np.count_nonzero(inside)} levels in the fit window")
    x = envelope_from_dbm(pin[inside])
    y = envelope_from_dbm(pout[inside])
    turn = np.radians(phase[inside] - np.mean(phase[:reference_points]))

    # AM-AM on the gain in dB, so that every level weighs the same
    gain0 = float(np.mean(y[:reference_points] / x[:reference_points]))

    def gain_residual(v):
        return 20.0 * np.log10(am_am(x, v[0], v[1], v[2]) / y)

    start = [gain0, 1.2 * y.max(), 2.0]
    lower = [0.5 * gain0, 0.3 * y.max(), P_BOUNDS[0]]
    upper = [2.0 * gain0, 100.0 * y.max(), P_BOUNDS[1]]
    amplitude = least_squares(gain_residual, start, bounds=(lower, upper), x_scale="jac")
    if not amplitude.success:
        raise FitError(f"AM-AM fit did not converge: {amplitude.message}")

    # AM-PM in radians
    def phase_residual(v):
        return am_pm(x, v[0], v[1]) - turn

    scale = 1.0 / float(np.max(x) ** 2)
    start = [turn[-1] * scale, scale]
    start[0] = min(max(start[0], ALPHA_BOUNDS[0]), ALPHA_BOUNDS[1])
    rotation = least_squares(phase_residual, start,
                             bounds=([ALPHA_BOUNDS[0], BETA_BOUNDS[0]], [ALPHA_BOUNDS[1], BETA_BOUNDS[1]]),
                             x_scale="jac")
    if not rotation.success:
        raise FitError(f"AM-PM fit did not converge: {rotation.message}")

    parameters = Parameters(gain=float(amplitude.x[0]), a_sat=float(amplitude.x[1]),
                            p=float(amplitude.x[2]), alpha=float(rotation.x[0]),
                            beta=float(rotation.x[1]))
    return Fit(parameters=parameters, top_dbm=float(top_dbm), points=int(np.count_nonzero(inside)),
               gain_error_db=float(np.max(np.abs(gain_residual(amplitude.x)))),
               phase_error_deg=float(np.degrees(np.max(np.abs(phase_residual(rotation.x))))))


# ------------------------------------------------------------------------------
# Drive level
# ------------------------------------------------------------------------------

def drive_for_average(parameters, unit_record, target_dbm):
    """Scale of a unit-RMS input record whose mean output power is TARGET_DBM."""
    record = np.asarray(unit_record, dtype=np.complex128)
    if len(record) == 0:
        raise ValueError("empty record")
    rms = math.sqrt(float(np.mean(np.abs(record) ** 2)))
    if not rms > 0:
        raise ValueError("record has no power")
    record = record / rms
    target = float(envelope_from_dbm(target_dbm)) ** 2

    def excess(scale):
        return float(np.mean(np.abs(apply(parameters, scale * record)) ** 2)) - target

    low = 1e-6 * math.sqrt(target) / parameters.gain
    high = 100.0 * math.sqrt(target) / parameters.gain
    if excess(high) < 0:
        raise ValueError(f"the model cannot deliver an average of {target_dbm:.3f} dBm")
    return brentq(excess, low, high, xtol=1e-12, rtol=1e-12)
