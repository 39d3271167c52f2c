# ------------------------------------------------------------------------------
# ripple.py    output AM under supply ripple, 6 dB below P1dB
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, run_dir
from rapier.compression import level_below, p1db, stepped_sweep
from rapier.envelope import ripple_am_pp_db
from rapier.spice import harness, run

FIRST_DBM = -55.0
STEP_DB = 1.0
STEPS = 56
STEP_TIME = 8e-9
LEAD = 2e-9
BACKOFF_DB = 6.0

RIPPLE_PP = 0.030
RIPPLE_PERIOD = 50e-9
RIPPLE_EDGE = 1e-9
SETTLE = 20e-9
PERIODS = 2

FIXTURE = """
{harness}
.option method=trap
rsrc    src   rfin  50
rload   rfout 0     50
vpd     pdsrc 0     0
"""


def sweep(folder):
    stop = LEAD + STEPS * STEP_TIME
    body = FIXTURE.format(harness=harness()) + f"""
vsup    sup   0     {{vdd}}
brf     src   0     v = 2*sqrt(2*50*pow(10, ({FIRST_DBM} + {STEP_DB}*max(0, floor((time - {LEAD})/{STEP_TIME})) - 30)/10)) * sin(2*pi*{CARRIER_HZ}*time)
.control
save v(src) v(rfout)
tran 10p {stop} 0 10p
write sweep.raw v(src) v(rfout)
.endc
"""
    plot = run(folder, "sweep", body)
    starts = LEAD + STEP_TIME * np.arange(STEPS)
    levels = stepped_sweep(plot.vector("time").real, plot.vector("v(src)").real,
                           plot.vector("v(rfout)").real, CARRIER_HZ, starts, STEP_TIME)
    pin = levels["pin_dbm"] - AVAILABLE_OFFSET_DB
    return pin, levels["pout_dbm"]


def rippled(folder, name, pin_dbm):
    stop = SETTLE + PERIODS * RIPPLE_PERIOD
    low = f"{{vdd - {RIPPLE_PP / 2}}}"
    high = f"{{vdd + {RIPPLE_PP / 2}}}"
    width = RIPPLE_PERIOD / 2 - RIPPLE_EDGE
    if pin_dbm is None:
        source = "vrf     src   0     0"
    else:
        emf = 2 * np.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
        source = f"vrf     src   0     sin(0 {emf:.6e} {CARRIER_HZ})"
    body = FIXTURE.format(harness=harness()) + f"""
vsup    sup   0     pulse({low} {high} 0 {RIPPLE_EDGE} {RIPPLE_EDGE} {width} {RIPPLE_PERIOD})
{source}
.control
save v(rfout)
tran 10p {stop} 0 10p
write {name}.raw v(rfout)
.endc
"""
    plot = run(folder, name, body)
    return plot.vector("time").real, plot.vector("v(rfout)").real


def main():
    folder = run_dir()
    pin, pout = sweep(folder)
    point = p1db(pin, pout)
    target = point["pout_dbm"] - BACKOFF_DB
    drive = level_below(pin, pout, target)

    t, v = rippled(folder, "ripple", drive)
    t_base, v_base = rippled(folder, "baseline", None)
    start = SETTLE
    stop = SETTLE + PERIODS * RIPPLE_PERIOD
    am = ripple_am_pp_db(t, v, CARRIER_HZ, start, stop, t_base, v_base)

    figure("am_pp_db", am)
    figure("p1db_dbm", point["pout_dbm"])
    figure("pin_dbm", drive)
    figure("pout_target_dbm", target)


if __name__ == "__main__":
    main()
