# ==============================================================================
# compression.py
# P1dB, PAE, AM-PM and peak collector voltage from the sweep
# ==============================================================================

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, load, note, waves
from rapier.compression import ampm, p1db, pae_percent, stepped_sweep
from rapier.phasor import fundamental

FIRST_DBM = -55.0
STEPS = 56
STEP_TIME = 8e-9
LEAD = 2e-9


def main():
    t, source, output, vcc, supply, collector2, collector3 = waves(
        load("compression"), "v(src)", "v(rfout)", "v(vcc)", "i(vsup)",
        "v(xdut.c2)", "v(xdut.c3)")
    supply = -supply

    starts = LEAD + STEP_TIME * np.arange(STEPS)
    sweep = stepped_sweep(t, source, output, CARRIER_HZ, starts, STEP_TIME)
    pin = sweep["pin_dbm"] - AVAILABLE_OFFSET_DB
    pout = sweep["pout_dbm"]
    expected = FIRST_DBM + np.arange(STEPS)
    if np.max(np.abs(pin - expected)) > 0.05:
        raise SystemExit("source levels differ from the planned sweep")

    # Supply power into the VCC pin over each step's measuring window
    pdc = []
    for start in starts:
        inside = (t >= start + STEP_TIME / 2) & (t <= start + STEP_TIME)
        power = np.trapezoid(vcc[inside] * supply[inside], t[inside])
        pdc.append(power / (t[inside][-1] - t[inside][0]))
    pdc = np.array(pdc)

    point = p1db(pin, pout)
    index = point["index"]
    fraction = (point["pin_dbm"] - pin[index - 1]) / (pin[index] - pin[index - 1])
    pdc_at = pdc[index - 1] + fraction * (pdc[index] - pdc[index - 1])
    pout_w = 1e-3 * 10 ** (point["pout_dbm"] / 10)
    pin_w = 1e-3 * 10 ** (point["pin_dbm"] / 10)

    # Driver collector level against the driver's own compression
    driver = sweep_level(t, collector2, starts)
    driver_gain = driver - pin
    driver_ref = np.mean(driver_gain[:3])
    driver_at_p1db = np.interp(point["pin_dbm"], pin, driver)
    squeezed = np.nonzero(driver_gain <= driver_ref - 1.0)[0]

    # Peak collector voltage in the step that brackets P1dB, and over the sweep
    step = (t >= starts[index]) & (t <= starts[index] + STEP_TIME)
    vce_at_p1db = collector3[step].max()

    figure("p1db_dbm", point["pout_dbm"])
    figure("pae_pct", pae_percent(pout_w, pin_w, pdc_at))
    figure("ampm_deg", ampm(pin, pout, sweep["phase_deg"], point["pout_dbm"]))
    figure("vce_peak_v", vce_at_p1db)
    figure("vce_sweep_max_v", collector3.max())
    figure("gain_small_db", point["small_signal_gain_db"])
    figure("pin_p1db_dbm", point["pin_dbm"])
    figure("pdc_p1db_mw", 1e3 * pdc_at)
    figure("pdc_quiet_mw", 1e3 * pdc[0])
    figure("driver_swing_p1db_dbv", driver_at_p1db)
    if len(squeezed):
        own = driver[squeezed[0]]
        figure("driver_swing_1db_dbv", own)
        figure("driver_margin_db", own - driver_at_p1db)
    else:
        note("driver does not compress by 1 dB within the sweep")
        figure("driver_margin_db", driver[-1] - driver_at_p1db)
        note("driver_margin_db is a lower bound, taken at the top of the sweep")


def sweep_level(t, node, starts):
    """Peak level of NODE in dBV for each step."""
    level = []
    for start in starts:
        phasor = fundamental(t, node, CARRIER_HZ, start + STEP_TIME / 2, start + STEP_TIME)
        level.append(20 * np.log10(abs(phasor)))
    return np.array(level)


if __name__ == "__main__":
    main()
