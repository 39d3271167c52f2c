# ------------------------------------------------------------------------------
# ruggedness.py    stage-3 peaks under a 3:1 load, 3 dB above P1dB
# ------------------------------------------------------------------------------

import sys

import numpy as np

from rapier.bench import CARRIER_HZ, figure, note, run_dir
from rapier.compression import p1db
from rapier.phasor import dbm_from_peak, fundamental
from rapier.ruggedness import (angle_error_deg, finger_current_ua, line_degrees,
                               reflection, settled, window_figures, worst)
from rapier.spice import SimulationError, harness, run
from rapier.sweep import power_sweep

FIRST_DBM        = -40.0
STEPS            = 36
REFERENCE_POINTS = 3
HEADROOM_DB      = 20.0

OVERDRIVE_DB = 3.0
PHASES       = [45 * k for k in range(8)]
GAMMA        = 0.5
LINE_OHM     = 50.0
FAR_OHM      = LINE_OHM * (1 + GAMMA) / (1 - GAMMA)

STOP    = 160e-9
WINDOW  = 20e-9
SENSE_V = 0.1

# A 10 ps step reads peak Vcb tens of millivolts high, so the step is 5 ps.
# The drive rises over the first 10 ns, since a full tone from t = 0 stopped
# more runs on a time step too small, and the figures are read long after.
# Deep in saturation (c3 near 0.1 V, Vbc near 0.85 V) some runs stop on a time
# step too small. A run that stops is repeated with a larger gmin, then with
# reltol 1e-3 as well, and last with gear integration in place of trap.
MAX_STEP = 5e-12
RAMP     = 10e-9
RETRIES  = (("trap", ""), ("trap", "gmin=1e-10"), ("trap", "gmin=1e-10 reltol=1e-3"),
            ("gear", "gmin=1e-10 reltol=1e-3"))

# Largest change between the two windows that still counts as settled
TOLERANCE = {"vce_peak_v": 2e-3, "vcb_peak_v": 2e-3, "ib_finger_mean_ua": 0.05}

GAMMA_ANGLE_TOLERANCE_DEG = 0.5
GAMMA_SIZE_TOLERANCE      = 1e-3

FIXTURE = """
{harness}
.option method={method}
vsup    sup   0     {{vdd}}
vpd     pdsrc 0     0
rsrc    src   rfin  50
"""

# One copy of a stage-3 base resistor gives the rsil value of the corner
SENSE = f"""
vsense  sense 0     {SENSE_V}
xrsense sense 0     0 rsil w=1u l=6.5u
"""


# ------------------------------------------------------------------------------
# Mismatched load
# ------------------------------------------------------------------------------
# A lossless 50 ohm line ending in 150 ohm gives |Gamma| = 0.5 at every
# frequency, so the harmonics see the line too (Gamma at 2f turns by twice the
# angle at f), as they would on a real mismatched cable.

def load_line(phase, near, far="far"):
    delay = line_degrees(phase) / 360.0 / CARRIER_HZ
    return (f"tline   {near} 0 {far} 0 z0={LINE_OHM} td={delay:.9e}\n"
            f"rfar    {far} 0 {FAR_OHM}\n")


def check_lines(folder):
    """Gamma at the input of every load line from a one-point AC run."""
    lines = []
    for phase in PHASES:
        delay = line_degrees(phase) / 360.0 / CARRIER_HZ
        lines.append(f"iac{phase} 0 in{phase} dc 0 ac 1\n"
                     f"t{phase} in{phase} 0 far{phase} 0 z0={LINE_OHM} td={delay:.9e}\n"
                     f"rfar{phase} far{phase} 0 {FAR_OHM}")
    probes = " ".join(f"v(in{phase})" for phase in PHASES)
    body = "\n".join(lines) + f"""
.control
ac lin 1 {CARRIER_HZ} {CARRIER_HZ}
write lines.raw {probes}
.endc
"""
    plot = run(folder, "lines", body)
    for phase in PHASES:
        gamma = reflection(plot.vector(f"v(in{phase})")[0])
        error = angle_error_deg(np.degrees(np.angle(gamma)), phase)
        if abs(error) > GAMMA_ANGLE_TOLERANCE_DEG or abs(abs(gamma) - GAMMA) > GAMMA_SIZE_TOLERANCE:
            raise SystemExit(f"load line for {phase} deg gives Gamma {abs(gamma):.4f} "
                             f"at {np.degrees(np.angle(gamma)):.2f} deg")
        figure(f"gamma_deg_ph{phase}", phase + error)


# ------------------------------------------------------------------------------
# Overdriven run at one phase
# ------------------------------------------------------------------------------

def overdriven(folder, phase, pin_dbm):
    emf = 2 * np.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
    for method, options in RETRIES:
        extra = f".option {options}\n" if options else ""
        body = FIXTURE.format(harness=harness(), method=method) + load_line(phase, "rfout") + SENSE + extra + f"""
brf     src   0     v = {emf:.6e}*min(1, time/{RAMP})*sin(2*pi*{CARRIER_HZ}*time)
.control
save v(far) v(xdut.c3) v(xdut.b3) v(xdut.ref3) i(vsense)
tran {MAX_STEP} {STOP} 0 {MAX_STEP}
write phase{phase}.raw v(far) v(xdut.c3) v(xdut.b3) v(xdut.ref3) i(vsense)
.endc
"""
        try:
            plot = run(folder, f"phase{phase}", body)
            break
        except SimulationError:
            log = (folder / f"phase{phase}.log").read_text(errors="replace").lower()
            if "timestep too small" not in log or (method, options) == RETRIES[-1]:
                raise
            note(f"{phase} deg stopped on a time step too small with {method} "
                 f"and '{options or 'the project options'}'")
    note(f"{phase} deg ran with {method} and '{options or 'the project options'}'")

    # Vce is taken to ground, because the drawn core has no emitter net to probe
    t = plot.vector("time").real
    collector = plot.vector("v(xdut.c3)").real
    base = plot.vector("v(xdut.b3)").real
    ref = plot.vector("v(xdut.ref3)").real
    resistor = SENSE_V / -plot.vector("i(vsense)").real[-1]

    windows = []
    for start in (STOP - 2 * WINDOW, STOP - WINDOW):
        values = window_figures(t, collector, base, ref, CARRIER_HZ, start, start + WINDOW)
        values["ib_finger_mean_ua"] = finger_current_ua(values.pop("drop_v"), resistor)
        windows.append(values)
    result = {name: settled(f"{name} at {phase} deg", windows[0][name], windows[1][name], limit)
              for name, limit in TOLERANCE.items()}
    note(f"{phase} deg, change between windows: "
         + ", ".join(f"{name} {windows[1][name] - windows[0][name]:+.3g}" for name in TOLERANCE))

    far = fundamental(t, plot.vector("v(far)").real, CARRIER_HZ, STOP - WINDOW, STOP)
    result["pout_dbm"] = dbm_from_peak(abs(far), FAR_OHM)
    return result


def main():
    folder = run_dir()
    check_lines(folder)

    # Input P1dB into 50 ohm
    levels = power_sweep(folder, first_dbm=FIRST_DBM, steps=STEPS)
    pin = levels["pin_dbm"]
    point = p1db(pin, levels["pout_dbm"], REFERENCE_POINTS)
    if point["pin_dbm"] - pin[REFERENCE_POINTS - 1] < HEADROOM_DB:
        raise SystemExit(f"reference levels end {point['pin_dbm'] - pin[REFERENCE_POINTS - 1]:.2f} dB "
                         f"below the input P1dB, less than {HEADROOM_DB} dB")
    drive = point["pin_dbm"] + OVERDRIVE_DB
    figure("pin_p1db_dbm", point["pin_dbm"])
    figure("pout_p1db_dbm", point["pout_dbm"])
    figure("pin_drive_dbm", drive)

    results = {}
    for phase in PHASES:
        results[phase] = overdriven(folder, phase, drive)
        for name, value in results[phase].items():
            figure(f"{name}_ph{phase}", value)

    vce, vce_phase = worst({phase: r["vce_peak_v"] for phase, r in results.items()})
    vcb, vcb_phase = worst({phase: r["vcb_peak_v"] for phase, r in results.items()})
    ib, ib_phase = worst({phase: r["ib_finger_mean_ua"] for phase, r in results.items()},
                         largest=False)
    figure("vce_peak_v", vce)
    figure("vcb_peak_v", vcb)
    figure("ib_finger_min_ua", ib)
    note(f"worst Vce at {vce_phase} deg, Vcb at {vcb_phase} deg, base current at {ib_phase} deg")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"simulation failed: {error}")
