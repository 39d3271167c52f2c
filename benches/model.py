# ------------------------------------------------------------------------------
# model.py    envelope model fitted to the transistors, and its EVM
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import figure, run_dir
from rapier.compression import p1db
from rapier.model import dbm_from_envelope, drive_for_average, envelope_from_dbm, fit
from rapier.ofdm import (demodulate, envelope_file, evm_percent, make_record, mask_margin_db,
                         scaled, spectrum)
from rapier.spice import compile_model, project_root, run
from rapier.sweep import power_sweep

SOURCE = project_root() / "model" / "rapier_driver.va"

# The fit runs up to 3 dB above the input P1dB. The OFDM record 6 dB below
# P1dB peaks 10.25 dB above its mean, so about 3e-5 of its samples lie higher.
FIT_ABOVE_DB = 3.0

# Input phase of the model sweep, so that both envelope inputs carry signal
SWEEP_TURN = np.radians(30.0)
HOLD       = 1e-9
RAMP       = 10e-12

# 1200 symbols of 64-QAM spread the EVM by a standard deviation of about
# 0.05 % point between seeds
RECORD_SEED = 2450
BACKOFF_DB  = 6.0


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def pwl(times, values):
    return " ".join(f"{t:.9e} {v:.9e}" for t, v in zip(times, values))


def model_sweep(folder, osdi, parameters, pin_dbm):
    """The compiled model stepped through the same input levels."""
    envelope = envelope_from_dbm(pin_dbm) * np.exp(1j * SWEEP_TURN)
    starts = HOLD * np.arange(len(envelope))
    times = np.ravel(np.column_stack([starts + RAMP, starts + HOLD]))
    held_i = np.repeat(envelope.real, 2)
    held_q = np.repeat(envelope.imag, 2)
    body = f"""
{parameters.card()}
vi      in_i  0     pwl(0 {envelope.real[0]:.9e} {pwl(times, held_i)})
vq      in_q  0     pwl(0 {envelope.imag[0]:.9e} {pwl(times, held_q)})
nmodel  in_i  in_q  out_i out_q envelope
* The default reltol leaves the Newton solution 0.1 % off at full drive
.option reltol=1e-6 vntol=1e-9
.control
tran {HOLD / 20} {starts[-1] + HOLD} 0 {HOLD / 20}
write model_sweep.raw v(in_i) v(in_q) v(out_i) v(out_q)
.endc
"""
    plot = run(folder, "model_sweep", body, circuit=False, osdi=[osdi])
    t = plot.vector("time").real
    middle = starts + HOLD / 2
    sampled = {}
    for name in ("v(in_i)", "v(in_q)", "v(out_i)", "v(out_q)"):
        sampled[name] = np.interp(middle, t, plot.vector(name).real)
    x = sampled["v(in_i)"] + 1j * sampled["v(in_q)"]
    y = sampled["v(out_i)"] + 1j * sampled["v(out_q)"]
    if np.max(np.abs(np.abs(x) - np.abs(envelope))) > 1e-6 * np.max(np.abs(envelope)):
        raise SystemExit("model sweep input differs from the planned levels")
    return dbm_from_envelope(np.abs(y)), np.degrees(np.unwrap(np.angle(y / x)))


def model_record(folder, osdi, parameters, record):
    """The record through the compiled model, read on the record's own grid."""
    (folder / "record.txt").write_text(envelope_file(record))
    period = 1.0 / record.sample_rate
    count = len(record.samples)

    # filesource sets no breakpoints, so the grid pulse puts a time point on
    # every sample and only there.
    body = f"""
{parameters.card()}
arecord %vd([in_i 0 in_q 0]) record
.model record filesource (file="record.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
vgrid   grid  0     pulse(0 1 0 {period:.9e} {period:.9e} {period:.9e} {4 * period:.9e})
rgrid   grid  0     1k
nmodel  in_i  in_q  out_i out_q envelope
.option reltol=1e-6 vntol=1e-9
.control
tran {period:.9e} {(count - 1) * period:.9e}
write model_record.raw v(in_i) v(in_q) v(out_i) v(out_q)
.endc
"""
    plot = run(folder, "model_record", body, circuit=False, osdi=[osdi])
    t = plot.vector("time").real
    index = np.rint(t * record.sample_rate).astype(np.int64)
    on_grid = np.abs(t - index * period) < 1e-6 * period
    first = {}
    for position in np.nonzero(on_grid)[0]:
        first.setdefault(int(index[position]), position)
    if sorted(first) != list(range(count)):
        raise SystemExit(f"model record run has {len(first)} of {count} grid points")
    rows = np.array([first[n] for n in range(count)])
    sent = plot.vector("v(in_i)").real[rows] + 1j * plot.vector("v(in_q)").real[rows]
    if np.max(np.abs(sent - record.samples)) > 1e-6 * np.max(np.abs(record.samples)):
        raise SystemExit("model record input differs from the record")
    return plot.vector("v(out_i)").real[rows] + 1j * plot.vector("v(out_q)").real[rows]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = run_dir()
    osdi = compile_model(SOURCE, folder)

    # Transistors
    levels = power_sweep(folder)
    pin, pout, phase = levels["pin_dbm"], levels["pout_dbm"], levels["phase_deg"]
    point = p1db(pin, pout)

    # Fit
    result = fit(pin, pout, phase, point["pin_dbm"] + FIT_ABOVE_DB)
    parameters = result.parameters

    # Compiled model over the same levels
    model_pout, model_phase = model_sweep(folder, osdi, parameters, pin)
    model_point = p1db(pin, model_pout)

    # OFDM record 6 dB below the transistors' P1dB
    record = make_record(seed=RECORD_SEED)
    target = point["pout_dbm"] - BACKOFF_DB
    drive = scaled(record, drive_for_average(parameters, record.samples, target))
    received = model_record(folder, osdi, parameters, drive)
    evm = evm_percent(drive, received)
    margin = mask_margin_db(drive, received)
    average = dbm_from_envelope(np.sqrt(np.mean(np.abs(received) ** 2)))

    figure("p1db_error_db", abs(model_point["pout_dbm"] - point["pout_dbm"]))
    figure("p1db_model_dbm", model_point["pout_dbm"])
    figure("p1db_transistor_dbm", point["pout_dbm"])
    figure("gain_db", 20 * np.log10(parameters.gain))
    figure("a_sat_v", parameters.a_sat)
    figure("rapp_p", parameters.p)
    figure("alpha_rad_per_v2", parameters.alpha)
    figure("beta_per_v2", parameters.beta)
    figure("fit_top_dbm", result.top_dbm)
    figure("fit_gain_error_db", result.gain_error_db)
    figure("fit_phase_error_deg", result.phase_error_deg)

    # Compiled model against the transistors over the whole sweep, which runs
    # 10 to 15 dB past P1dB, far beyond what the OFDM record reaches
    turn = phase - np.mean(phase[:3])
    model_turn = model_phase - np.mean(model_phase[:3])
    figure("sweep_gain_error_db", np.max(np.abs(model_pout - pout)))
    figure("sweep_phase_error_deg", np.max(np.abs(model_turn - turn)))
    figure("evm_pct", evm)
    figure("mask_margin_db", margin)
    figure("pout_avg_dbm", average)
    figure("backoff_db", point["pout_dbm"] - average)

    # Curves for the datasheet
    offsets, density = spectrum(drive, received)
    np.savez(folder / "model.npz", pin_dbm=pin, pout_dbm=pout, phase_deg=phase,
             model_pout_dbm=model_pout, model_phase_deg=model_phase,
             points=demodulate(drive, received), offsets_hz=offsets, density_dbr=density)


if __name__ == "__main__":
    main()
