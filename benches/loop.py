# ------------------------------------------------------------------------------
# loop.py    held-mirror loop gain, phase margin and start-up
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from rapier.bench import figure, note, run_dir
from rapier.envelope import settle_time
from rapier.spice import harness, run

# The gate line is the node that every path of the loop passes through. It is
# cut between its drivers (push, sink, bypass, lift, start-up) and the gates
# that it drives. A cut at one gate only leaves the other outputs closing a
# second, positive loop through the supply current, the package and the
# header node, which is the reference device's source.
DRIVEN   = ("xmp0", "xmp2", "xmp3")
GATE     = "gate"
BROKEN   = "gate_load"

# Neither side of the cut is ideal (the gate line is bypassed, the driven
# gates carry their overlap and the outputs' Cgs), so the loop gain comes from
# a voltage and a current injection at the same cut (Middlebrook).
SWEEP    = "dec 40 1e3 10e9"
PROBE_HZ = 1e6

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
    """The netlist with the gate line of bias cut ahead of the gates it drives.

    The driven gates move to a node of their own, a series source joins it to
    the gate line, and a current source can inject into the gate line.
    """
    lines = text.splitlines()
    inside = False
    found = {}
    ends = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1] == "bias"
        elif word == ".ends" and inside:
            inside = False
            ends = index
        elif inside and word in DRIVEN:
            if word in found:
                raise SystemExit(f"subcircuit bias holds {word} twice")
            if tokens[2] != GATE:
                raise SystemExit(f"{word} has its gate on {tokens[2]}, not on {GATE}")
            tokens[2] = BROKEN
            lines[index] = " ".join(tokens)
            found[word] = index
    missing = [name for name in DRIVEN if name not in found]
    if missing:
        raise SystemExit(f"subcircuit bias has no {', '.join(missing)}")
    lines[ends:ends] = [f"vloop {BROKEN} {GATE} dc 0 ac 0",
                        f"iloop 0 {GATE} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def combined_gain(forward, returned, through):
    """Loop gain from the two injections at one cut.

    FORWARD and RETURNED are the voltages on the driven and driving sides with
    the series source at 1, THROUGH the current from the driving side into the
    driven side with 1 A injected into the driving side.
    """
    voltage = -returned / forward
    current = (1.0 - through) / through
    return (voltage * current - 1.0) / (voltage + current + 2.0)


def loop_gain(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    probed = folder / "loop_cells.spice"
    probed.write_text(broken_netlist(Path(netlist).read_text()))
    source = "v.xdut.xbias.vloop"
    body = f""".include {header}
.include {probed}
{harness()}
{PORTS}
vpd     pdsrc 0     0
.control
alter @{source}[acmag] = 1
ac {SWEEP}
let forward = v(xdut.xbias.{BROKEN})
let returned = v(xdut.xbias.{GATE})
alter @{source}[acmag] = 0
alter @i.xdut.xbias.iloop[acmag] = 1
ac {SWEEP}
let through = -i({source})
let forward = ac1.forward
let returned = ac1.returned
write loop.raw forward returned through
.endc
"""
    plot = run(folder, "loop", body, circuit=False)
    frequency = plot.vector("frequency").real
    gain = combined_gain(plot.vector("v(forward)"), plot.vector("v(returned)"),
                         plot.vector("i(through)"))
    return frequency, gain


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin of a loop gain that falls through 1 once.

    A negative feedback loop has a loop gain near 0 degrees well below its
    poles. One whose phase at the lowest frequency lies beyond 90 degrees
    either way is a positive loop or a wrong probe, and is refused.
    """
    magnitude = np.abs(gain)
    start = np.degrees(np.angle(gain[0]))
    if abs(start) > 90.0:
        raise SystemExit(f"loop gain has a phase of {start:.4g} deg at {frequency[0]:.4g} Hz, "
                         "not that of a negative feedback loop")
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


def gain_at(frequency, gain, at):
    """Loop gain magnitude in dB at AT, interpolated on a log scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise SystemExit(f"{at:.4g} Hz lies outside the sweep")
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude_db))


# A vector made from a current is written as i(NAME) by the transient and
# the AC analysis, and as NAME by the operating point.
def startup(folder):
    """Time after PD falls for the ref3 mirror output to settle within the band.

    The band is centred on the current of the powered operating point, which
    the RF and AC benches start from, and the magnitude of the run's last
    current against it shows that the operating point is the state that a
    wake-up reaches.
    """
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
    return settle_time(t, level_db, RELEASE, 0.0, BAND_DB), powered, mirror[-1] / powered - 1.0


def main():
    folder = run_dir()
    frequency, gain = loop_gain(folder)
    crossover, margin = phase_margin(frequency, gain)
    settle, powered, final_error = startup(folder)

    figure("phase_margin_deg", margin)
    figure("crossover_mhz", crossover / 1e6)
    figure("dc_gain_db", 20.0 * np.log10(abs(gain[0])))
    figure("dc_phase_deg", np.degrees(np.angle(gain[0])))
    figure("gain_1mhz_db", gain_at(frequency, gain, PROBE_HZ))
    figure("startup_us", settle * 1e6)
    figure("startup_final_error_pct", 100.0 * abs(final_error))
    figure("mirror3_ma", powered * 1e3)
    note(f"loop gain at {frequency[0]:.4g} Hz for dc_gain_db and dc_phase_deg")
    note(f"start-up band {BAND_DB} dB of the powered-on ref3 mirror current")


if __name__ == "__main__":
    main()
