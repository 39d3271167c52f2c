# ------------------------------------------------------------------------------
# ripple.py    output AM under supply ripple, 6 dB below P1dB
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import CARRIER_HZ, figure, header_parameter, run_dir
from rapier.compression import level_below, p1db
from rapier.envelope import ripple_am_pp_db
from rapier.spice import harness, run
from rapier.sweep import FIXTURE, power_sweep

BACKOFF_DB    = 6.0

RIPPLE_PP     = 0.030
RIPPLE_PERIOD = 50e-9
RIPPLE_EDGE   = 1e-9
SETTLE        = 20e-9
PERIODS       = 2


def ripple_period():
    """The ripple period, 50 ns unless the run sets ripple_period (seconds) with --at."""
    period = header_parameter("ripple_period")
    return RIPPLE_PERIOD if period is None else period


def rippled(folder, name, pin_dbm, period):
    stop = SETTLE + PERIODS * period
    low = f"{{vdd - {RIPPLE_PP / 2}}}"
    high = f"{{vdd + {RIPPLE_PP / 2}}}"
    width = period / 2 - RIPPLE_EDGE
    if pin_dbm is None:
        source = "vrf     src   0     0"
    else:
        emf = 2 * np.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
        source = f"vrf     src   0     sin(0 {emf:.6e} {CARRIER_HZ})"
    body = FIXTURE.format(harness=harness()) + f"""
vsup    sup   0     pulse({low} {high} 0 {RIPPLE_EDGE} {RIPPLE_EDGE} {width} {period})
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
    levels = power_sweep(folder)
    pin, pout = levels["pin_dbm"], levels["pout_dbm"]
    point = p1db(pin, pout)
    target = point["pout_dbm"] - BACKOFF_DB
    drive = level_below(pin, pout, target)

    period = ripple_period()
    t, v = rippled(folder, "ripple", drive, period)
    t_base, v_base = rippled(folder, "baseline", None, period)
    start = SETTLE
    stop = SETTLE + PERIODS * period
    am = ripple_am_pp_db(t, v, CARRIER_HZ, start, stop, t_base, v_base)

    figure("am_pp_db", am)
    figure("p1db_dbm", point["pout_dbm"])
    figure("pin_dbm", drive)
    figure("pout_target_dbm", target)
    figure("ripple_period_ns", period * 1e9)


if __name__ == "__main__":
    main()
