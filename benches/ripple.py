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

# The sweep only has to reach past the highest input P1dB of every corner
# (-13.5 dBm at slow_hot), and its first levels set the small-signal gain.
SWEEP_FIRST_DBM = -40.0
SWEEP_STEPS     = 31

RIPPLE_PP     = 0.030
RIPPLE_PERIOD = 50e-9
RIPPLE_EDGE   = 1e-9
SETTLE        = 20e-9
PERIODS       = 2

CARRIER_STEP  = 10e-12
BASELINE_STEP = 100e-12


def header_value(name, default):
    """A value that the run sets with --at, or its default."""
    value = header_parameter(name)
    return default if value is None else value


def ripple_source(period, stop):
    """Square ripple about the supply, starting from the supply itself.

    The first edge is half a step, so the ripple's mean is VDD from the start
    and the loop's slow response to a shift of the mean does not count as AM.
    """
    low = f"{{vdd - {RIPPLE_PP / 2}}}"
    high = f"{{vdd + {RIPPLE_PP / 2}}}"
    points = ["0 {vdd}"]
    edges = int(np.ceil(stop / (period / 2)))
    for k in range(edges):
        start = k * period / 2
        level = high if k % 2 == 0 else low
        points.append(f"{start + RIPPLE_EDGE:.6e} {level}")
        points.append(f"{start + period / 2:.6e} {level}")
    return f"vsup    sup   0     pwl({' '.join(points)})"


def rising_source(period):
    """The ripple as the bench had it before: from its low level, rising at t = 0."""
    low = f"{{vdd - {RIPPLE_PP / 2}}}"
    high = f"{{vdd + {RIPPLE_PP / 2}}}"
    width = period / 2 - RIPPLE_EDGE
    return f"vsup    sup   0     pulse({low} {high} 0 {RIPPLE_EDGE} {RIPPLE_EDGE} {width} {period})"


def supplied(folder, name, pin_dbm, period, periods, supply="ripple"):
    """Time and v(rfout) with the supply rippled, held at VDD or rising from low."""
    stop = SETTLE + periods * period
    if supply == "steady":
        supply = "vsup    sup   0     {vdd}"
    elif supply == "rising":
        supply = rising_source(period)
    else:
        supply = ripple_source(period, stop)

    # The run without carrier needs no carrier step, only the ripple's edges
    if pin_dbm is None:
        source = "vrf     src   0     0"
        step = BASELINE_STEP
    else:
        emf = 2 * np.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
        source = f"vrf     src   0     sin(0 {emf:.6e} {CARRIER_HZ})"
        step = CARRIER_STEP
    body = FIXTURE.format(harness=harness()) + f"""
{supply}
{source}
.control
save v(rfout)
tran {step} {stop} 0 {step}
write {name}.raw v(rfout)
.endc
"""
    plot = run(folder, name, body)
    return plot.vector("time").real, plot.vector("v(rfout)").real


def main():
    folder = run_dir()
    levels = power_sweep(folder, first_dbm=SWEEP_FIRST_DBM, steps=SWEEP_STEPS)
    pin, pout = levels["pin_dbm"], levels["pout_dbm"]
    point = p1db(pin, pout)
    target = point["pout_dbm"] - BACKOFF_DB
    drive = level_below(pin, pout, target)

    period = header_value("ripple_period", RIPPLE_PERIOD)
    periods = header_value("ripple_periods", PERIODS)
    t, v = supplied(folder, "ripple", drive, period, periods)
    t_steady, v_steady = supplied(folder, "steady", drive, period, periods, "steady")
    t_base, v_base = supplied(folder, "baseline", None, period, periods)
    window = (SETTLE, SETTLE + periods * period)

    # Against the steady run only the ripple's AM remains. The same run over
    # the window alone also counts the envelope settling after the carrier
    # starts.
    am = ripple_am_pp_db(t, v, CARRIER_HZ, *window, t_base, v_base, t_steady, v_steady)
    am_window = ripple_am_pp_db(t, v, CARRIER_HZ, *window, t_base, v_base)

    figure("am_pp_db", am)
    figure("am_window_db", am_window)

    # The earlier figure, a ripple rising from its low level at t = 0 over the
    # window alone, also counts the loop's response to the mean's step. Slow
    # ripples leave it out with ripple_rising = 0, as it adds a long run.
    if header_value("ripple_rising", 1):
        t_rising, v_rising = supplied(folder, "rising", drive, period, periods, "rising")
        t_rising_base, v_rising_base = supplied(folder, "rising_baseline", None, period,
                                                periods, "rising")
        figure("am_rising_db", ripple_am_pp_db(t_rising, v_rising, CARRIER_HZ, *window,
                                               t_rising_base, v_rising_base))
    figure("p1db_dbm", point["pout_dbm"])
    figure("pin_dbm", drive)
    figure("pout_target_dbm", target)
    figure("ripple_period_ns", period * 1e9)
    figure("ripple_periods", periods)


if __name__ == "__main__":
    main()
