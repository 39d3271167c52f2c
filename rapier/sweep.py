# ------------------------------------------------------------------------------
# sweep.py    stepped power sweep of the whole IP
# ------------------------------------------------------------------------------

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ
from rapier.compression import stepped_sweep
from rapier.spice import harness, run

FIRST_DBM = -55.0
STEP_DB   = 1.0
STEPS     = 56
STEP_TIME = 4e-9
LEAD      = 2e-9

FIXTURE = """
{harness}
.option method=trap
rsrc    src   rfin  50
rload   rfout 0     50
vpd     pdsrc 0     0
"""


def power_sweep(folder, name="sweep", first_dbm=FIRST_DBM, steps=STEPS):
    """Available input, delivered output and phase of each 1 dB step.

    The level is held for LEAD, then rises STEP_DB every STEP_TIME, and each
    step is measured over its second half.
    """
    stop = LEAD + steps * STEP_TIME
    body = FIXTURE.format(harness=harness()) + f"""
vsup    sup   0     {{vdd}}
brf     src   0     v = 2*sqrt(2*50*pow(10, ({first_dbm} + {STEP_DB}*max(0, floor((time - {LEAD})/{STEP_TIME})) - 30)/10)) * sin(2*pi*{CARRIER_HZ}*time)
.control
save v(src) v(rfout)
tran 10p {stop} 0 10p
write {name}.raw v(src) v(rfout)
.endc
"""
    plot = run(folder, name, body)
    starts = LEAD + STEP_TIME * np.arange(steps)
    levels = stepped_sweep(plot.vector("time").real, plot.vector("v(src)").real,
                           plot.vector("v(rfout)").real, CARRIER_HZ, starts, STEP_TIME)
    levels["pin_dbm"] = levels["pin_dbm"] - AVAILABLE_OFFSET_DB
    expected = first_dbm + STEP_DB * np.arange(steps)
    if np.max(np.abs(levels["pin_dbm"] - expected)) > 0.05:
        raise ValueError("source levels differ from the planned sweep")
    return levels
