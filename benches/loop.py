# ------------------------------------------------------------------------------
# loop.py    held-mirror loop gain, phase margin and start-up
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from rapier.bench import figure, note, run_dir
from rapier.envelope import settle_time
from rapier.spice import harness, run

# The loop is broken at the gate of the reference device xmp0, a gate, so a
# series source there sees a high impedance on one side and the bypassed gate
# line on the other, and voltage injection gives the loop gain directly.
DEVICE   = "xmp0"
GATE     = "gate"
BROKEN   = "gate_loop"

RELEASE  = 20e-9
EDGE     = 1e-9
RUN      = 2e-6
BAND_DB  = 0.1

PORTS = """
vsup    sup   0     {vdd}
rsrc    rfin  0     50
rload   rfout 0     50
"""


def broken_netlist(text):
    """The netlist with a loop-gain probe in series with the gate of xmp0 in bias."""
    lines = text.splitlines()
    inside = False
    hits = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == "bias"
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0].lower() == DEVICE:
            hits.append(index)
    if len(hits) != 1:
        raise SystemExit(f"found {len(hits)} instances {DEVICE} in subcircuit bias, not one")
    tokens = lines[hits[0]].split()
    if tokens[2] != GATE:
        raise SystemExit(f"{DEVICE} has its gate on {tokens[2]}, not on {GATE}")
    tokens[2] = BROKEN
    lines[hits[0]] = " ".join(tokens)
    lines.insert(hits[0] + 1, f"vloop {BROKEN} {GATE} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def loop_gain(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    probed = folder / "loop_cells.spice"
    probed.write_text(broken_netlist(Path(netlist).read_text()))
    body = f""".include {header}
.include {probed}
{harness()}
{PORTS}
vpd     pdsrc 0     0
.control
ac dec 40 1e3 10e9
let returned = v(xdut.xbias.{GATE})
let injected = v(xdut.xbias.{BROKEN})
write loop.raw returned injected
.endc
"""
    plot = run(folder, "loop", body, circuit=False)
    frequency = plot.vector("frequency").real
    return frequency, -plot.vector("v(returned)") / plot.vector("v(injected)")


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin of a loop gain that falls through 1 once."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise SystemExit(f"loop gain {magnitude[0]:.4g} at {frequency[0]:.4g} Hz is not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise SystemExit("loop gain stays above 1 over the whole sweep")
    index = below[0]
    if np.any(magnitude[index:] > 1):
        raise SystemExit("loop gain crosses 1 more than once")
    low, high = index - 1, index
    fraction = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossover = np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low]))
    phase = np.unwrap(np.angle(gain))
    at_crossover = phase[low] + fraction * (phase[high] - phase[low])
    return crossover, 180.0 + np.degrees(at_crossover)


# The transient writes the vector made from a device current as i(mirror),
# the operating point as mirror.
def startup(folder):
    """Time after PD falls for the ref3 mirror output to settle within the band."""
    probe = "@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]"
    body = f"""{harness()}
{PORTS}
vpd     pdsrc 0     0
.control
op
let mirror = {probe}
write powered.raw mirror
.endc
"""
    powered = float(run(folder, "powered", body).vector("mirror").real[0])
    if not powered > 0:
        raise SystemExit(f"the powered-on mirror output carries {powered:.4g} A")

    release = f"vpd     pdsrc 0     pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + EDGE:.6e} 0)"
    body = f"""{harness()}
{PORTS}
{release}
.control
save {probe}
tran 1n {RELEASE + RUN:.6e} 0 2n
let mirror = {probe}
write startup.raw mirror
.endc
"""
    plot = run(folder, "startup", body)
    t = plot.vector("time").real
    mirror = plot.vector("i(mirror)").real
    level_db = 20.0 * np.log10(np.maximum(mirror, 1e-12) / powered)
    return settle_time(t, level_db, RELEASE, 0.0, BAND_DB), powered


def main():
    folder = run_dir()
    frequency, gain = loop_gain(folder)
    crossover, margin = phase_margin(frequency, gain)
    settle, powered = startup(folder)

    figure("phase_margin_deg", margin)
    figure("crossover_mhz", crossover / 1e6)
    figure("dc_gain_db", 20.0 * np.log10(abs(gain[0])))
    figure("startup_us", settle * 1e6)
    figure("mirror3_ma", powered * 1e3)
    note(f"start-up band {BAND_DB} dB of the powered-on ref3 mirror current")


if __name__ == "__main__":
    main()
