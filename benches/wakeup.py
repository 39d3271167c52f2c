# ------------------------------------------------------------------------------
# wakeup.py    wake-up settling from the DC power-down state
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, run_dir
from rapier.envelope import gain_envelope, settle_time
from rapier.spice import harness, run

PIN_DBM   = -45.0
REFERENCE = (20e-9, 60e-9)
WAKE      = 20e-9
EDGE      = 1e-9
AWAKE     = 1.1e-6

# A 30 ps step and reltol of 1e-3 keep both runs well inside 3 minutes. At tt
# they read the gain 0.28 dB low, which cancels against the reference run with
# the same settings, and the settling time 2.3 ns long (0.2806514 us against
# 0.2783822 us with a 10 ps step and reltol of 1e-4).
MAX_STEP = 30e-12
RELTOL   = 1e-3

FIXTURE = """
{harness}
.option method=trap reltol={reltol}
vsup    sup   0     {{vdd}}
vrf     src   0     sin(0 {emf:.6e} {carrier})
rsrc    src   rfin  50
rload   rfout 0     50
{pd}
.control
save v(src) v(rfout)
tran {step} {stop} 0 {step}
write {name}.raw v(src) v(rfout)
.endc
"""


def tone_run(folder, name, pd_source, stop):
    emf = 2 * np.sqrt(2 * 50 * 10 ** ((PIN_DBM - 30) / 10))
    body = FIXTURE.format(harness=harness(), reltol=RELTOL, emf=emf, carrier=CARRIER_HZ,
                          pd=pd_source, step=MAX_STEP, stop=stop, name=name)
    plot = run(folder, name, body)
    return plot.vector("time").real, plot.vector("v(src)").real, plot.vector("v(rfout)").real


def main():
    folder = run_dir()

    # Reference gain, powered on throughout
    t, source, output = tone_run(folder, "reference", "vpd     pdsrc 0     0", REFERENCE[1])
    _, gain = gain_envelope(t, source, output, CARRIER_HZ, *REFERENCE)
    reference = float(np.mean(gain))

    # PD high from the start, so the run begins at the DC power-down point
    stop = WAKE + AWAKE
    release = f"vpd     pdsrc 0     pwl(0 {{vdd}} {WAKE:.6e} {{vdd}} {WAKE + EDGE:.6e} 0)"
    t, source, output = tone_run(folder, "wakeup", release, stop)
    t_mid, gain = gain_envelope(t, source, output, CARRIER_HZ, 0.0, stop)
    settle = settle_time(t_mid, gain, WAKE, reference)
    asleep = (t_mid >= WAKE / 2) & (t_mid < WAKE)

    # gain_envelope divides by the source EMF, 6 dB above the available input
    figure("settle_us", settle * 1e6)
    figure("reference_gain_db", reference + AVAILABLE_OFFSET_DB)
    figure("final_gain_error_db", gain[-1] - reference)
    figure("off_gain_db", float(np.mean(gain[asleep])) + AVAILABLE_OFFSET_DB)


if __name__ == "__main__":
    main()
