# ------------------------------------------------------------------------------
# test_model.py    tests for the envelope model and its fit
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rapier.model import (FitError, Parameters, am_am, am_pm, apply, dbm_from_envelope,
                          drive_for_average, envelope_from_dbm, fit)
from rapier.spice import compile_model, project_root, run

KNOWN = Parameters(gain=16.0, a_sat=1.5, p=1.4, alpha=-4.0, beta=2.0)


def synthetic_sweep(parameters, first=-55.0, last=0.0):
    pin = np.arange(first, last + 0.5, 1.0)
    x = envelope_from_dbm(pin)
    pout = dbm_from_envelope(am_am(x, parameters.gain, parameters.a_sat, parameters.p))
    phase = 37.0 + np.degrees(am_pm(x, parameters.alpha, parameters.beta))
    return pin, pout, phase


# ------------------------------------------------------------------------------
# Units and equations
# ------------------------------------------------------------------------------

def test_envelope_of_ten_dbm_is_one_volt():
    assert envelope_from_dbm(10.0) == pytest.approx(1.0, rel=1e-12)
    assert dbm_from_envelope(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm_from_envelope(envelope_from_dbm(-23.4)) == pytest.approx(-23.4, abs=1e-12)


def test_rapp_and_saleh_known_points():
    assert am_am(0.1, 10.0, 1.0, 2.0) == pytest.approx(2.0 ** -0.25, rel=1e-12)
    assert am_am(1e-6, 10.0, 1.0, 2.0) == pytest.approx(1e-5, rel=1e-9)
    assert am_am(100.0, 10.0, 1.0, 2.0) == pytest.approx(1.0, rel=1e-6)
    assert am_pm(0.1, 0.5, 1.0) == pytest.approx(0.5 * 0.01 / 1.01, rel=1e-12)
    assert am_pm(0.1, -0.5, 1.0) == pytest.approx(-0.5 * 0.01 / 1.01, rel=1e-12)


def test_apply_scales_and_turns_the_input():
    small = 1e-4 * np.exp(1j * 0.7)
    assert apply(KNOWN, small) == pytest.approx(KNOWN.gain * small, rel=1e-6)
    large = 0.3 * np.exp(1j * 0.7)
    turn = np.angle(apply(KNOWN, large) / large)
    assert turn == pytest.approx(am_pm(0.3, KNOWN.alpha, KNOWN.beta), rel=1e-9)
    assert apply(KNOWN, 0.0) == 0.0


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    pin, pout, phase = synthetic_sweep(KNOWN)
    result = fit(pin, pout, phase, top_dbm=0.0).parameters
    assert result.gain == pytest.approx(KNOWN.gain, rel=1e-4)
    assert result.a_sat == pytest.approx(KNOWN.a_sat, rel=1e-3)
    assert result.p == pytest.approx(KNOWN.p, rel=1e-3)
    assert result.alpha == pytest.approx(KNOWN.alpha, rel=1e-3)
    assert result.beta == pytest.approx(KNOWN.beta, rel=1e-2)


def test_fit_keeps_the_sign_of_am_pm():
    rising = Parameters(gain=8.0, a_sat=0.9, p=2.5, alpha=3.0, beta=0.5)
    pin, pout, phase = synthetic_sweep(rising)
    result = fit(pin, pout, phase, top_dbm=-5.0)
    assert result.parameters.alpha == pytest.approx(3.0, rel=1e-2)
    assert result.gain_error_db < 1e-3
    assert result.phase_error_deg < 1e-2


def test_fit_window_ends_at_its_top():
    pin, pout, phase = synthetic_sweep(KNOWN)
    pout = pout.copy()
    pout[pin > -10.0] -= 5.0
    assert fit(pin, pout, phase, top_dbm=-10.0).gain_error_db < 1e-3
    assert fit(pin, pout, phase, top_dbm=-9.0).gain_error_db > 0.1


@pytest.mark.parametrize("change", ["top_high", "top_low", "nan", "order", "short"])
def test_fit_rejects_bad_sweeps(change):
    pin, pout, phase = synthetic_sweep(KNOWN)
    top = -5.0
    if change == "top_high":
        top = 3.0
    elif change == "top_low":
        top = -60.0
    elif change == "nan":
        pout = pout.copy()
        pout[20] = np.nan
    elif change == "order":
        pin = pin[::-1].copy()
    elif change == "short":
        pin, pout, phase = pin[:6], pout[:6], phase[:6]
        top = pin[-1]
    with pytest.raises(FitError):
        fit(pin, pout, phase, top)


# ------------------------------------------------------------------------------
# Drive level
# ------------------------------------------------------------------------------

def test_drive_for_average_on_a_linear_model():
    linear = Parameters(gain=10.0, a_sat=1e6, p=2.0, alpha=0.0, beta=0.0)
    record = np.exp(1j * np.linspace(0, 20, 1000)) * (1 + 0.5 * np.sin(np.arange(1000)))
    scale = drive_for_average(linear, record, 10.0)
    assert scale == pytest.approx(0.1, rel=1e-9)


def test_drive_for_average_compensates_compression():
    record = np.exp(1j * np.linspace(0, 20, 1000))
    scale = drive_for_average(KNOWN, record, 5.0)
    out = np.abs(apply(KNOWN, scale * record))
    assert dbm_from_envelope(math.sqrt(np.mean(out ** 2))) == pytest.approx(5.0, abs=1e-9)
    assert scale > envelope_from_dbm(5.0) / KNOWN.gain


def test_drive_for_average_refuses_what_the_model_cannot_give():
    with pytest.raises(ValueError):
        drive_for_average(KNOWN, np.ones(100), 30.0)
    with pytest.raises(ValueError):
        drive_for_average(KNOWN, np.zeros(100), 0.0)
    with pytest.raises(ValueError):
        drive_for_average(KNOWN, np.array([]), 0.0)


# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------

def test_compiled_model_follows_its_equations(tmp_path):
    osdi = compile_model(project_root() / "model" / "rapier_driver.va", tmp_path)
    body = f"""
{KNOWN.card()}
vi      in_i  0     0
vq      in_q  0     0.1
nmodel  in_i  in_q  out_i out_q envelope
.option reltol=1e-9 vntol=1e-12
.control
dc vi -0.49 0.49 0.01
write dc_sweep.raw v(in_i) v(in_q) v(out_i) v(out_q)
.endc
"""
    plot = run(tmp_path, "dc_sweep", body, circuit=False, osdi=[osdi])
    x = plot.vector("v(in_i)").real + 1j * plot.vector("v(in_q)").real
    y = plot.vector("v(out_i)").real + 1j * plot.vector("v(out_q)").real
    assert len(x) == 99
    assert y == pytest.approx(apply(KNOWN, x), rel=1e-9, abs=1e-12)
