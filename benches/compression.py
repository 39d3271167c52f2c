# ------------------------------------------------------------------------------
# compression.py    P1dB, PAE, AM-PM and peak collector voltage
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, load, note, waves
from rapier.compression import ampm, at_input, p1db, pae_percent, step_peaks, stepped_sweep
from rapier.phasor import fundamental

FIRST_DBM = -55.0
STEPS = 56
STEP_TIME = 4e-9
LEAD = 2e-9

# The peaks of an OFDM record 6 dB below P1dB reach about 3 dB above it
OVERDRIVE_DB = 3.0


def main():
    t, source, output, vcc, supply, collector2, collector3, base3 = waves(
        load("compression"), "v(src)", "v(rfout)", "v(vcc)", "i(vsup)",
        "v(xdut.c2)", "v(xdut.c3)", "v(xdut.b3)")
    supply = -supply

    # Vce is taken to ground, because the drawn core has no emitter net to
    # probe. The collector peaks where the finger current is least, so the
    # ballast lifts the emitter by under 10 mV there and the figure errs high.
    vce = collector3
    vcb = collector3 - base3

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

    # Peak stage-3 voltages at P1dB and at the overdrive above it
    vce_peaks = step_peaks(t, vce, starts, STEP_TIME)
    vcb_peaks = step_peaks(t, vcb, starts, STEP_TIME)
    overdrive = point["pin_dbm"] + OVERDRIVE_DB

    figure("p1db_dbm", point["pout_dbm"])
    figure("pae_pct", pae_percent(pout_w, pin_w, pdc_at))
    figure("ampm_deg", ampm(pin, pout, sweep["phase_deg"], point["pout_dbm"]))
    figure("vce_peak_v", at_input(pin, vce_peaks, point["pin_dbm"]))
    figure("vcb_peak_v", at_input(pin, vcb_peaks, point["pin_dbm"]))
    figure("vce_peak_3db_v", at_input(pin, vce_peaks, overdrive))
    figure("vcb_peak_3db_v", at_input(pin, vcb_peaks, overdrive))
    figure("vce_sweep_max_v", vce.max())
    figure("vcb_sweep_max_v", vcb.max())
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
