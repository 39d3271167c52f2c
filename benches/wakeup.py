# ------------------------------------------------------------------------------
# wakeup.py    wake-up settling after a long or short power-down
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from rapier.bench import AVAILABLE_OFFSET_DB, CARRIER_HZ, figure, header_parameter, note, run_dir
from rapier.envelope import gain_envelope, settle_time
from rapier.raw import read_plot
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

# Short power-down. Power-downs of 0.4 to 0.5 us settle a few ns later than
# the DC power-down state at slow_hot and slow_cold, and 0.5 us is the
# shortest that the hand-over serves there. A long power-down once hid behind
# a short one, so the bench runs both unless pd_time picks one (0 for the DC
# power-down state) and judges the slower.
PD_TIME     = 5e-7
HOLD        = 2e-6
CYCLE_STEP  = 2e-9
SETTLED_DB  = 0.001
HELD_V      = 1e-4
HANDOVER_V  = 1e-3
MIRROR      = "@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]"
BIAS        = "xdut.xbias."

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

# The cycle runs twice to the end of the hold, once for the mirror current and
# once more with every node, so that only the last nanoseconds of the second
# run are written. It carries no tone, so it keeps the sign-off's gear and
# reltol of 1e-4 at a 2 ns step.
CYCLE = """
{harness}
vsup    sup   0     {{vdd}}
vrf     src   0     0
rsrc    src   rfin  50
rload   rfout 0     50
vpd     pdsrc 0     pwl({points})
.control
save {mirror}
tran 1n {hold_end:.6e} 0 {step:.6e}
let mirror = {mirror}
write hold.raw mirror
save all
tran 1n {stop:.6e} {start:.6e} {step:.6e}
write cycle.raw
.endc
"""


# ------------------------------------------------------------------------------
# Power-down time
# ------------------------------------------------------------------------------

def pd_times():
    """Power-down times to run, in seconds, None for the DC power-down state."""
    seconds = header_parameter("pd_time")
    if seconds is None:
        return [None, PD_TIME]
    if seconds == 0:
        return [None]
    if not (math.isfinite(seconds) and seconds > 0):
        raise SystemExit(f"pd_time {seconds:g} is not a positive number of seconds")
    return [seconds]


def power_cycle(seconds):
    """PWL points of PD over the cycle, and the times of its rise, hand-over and release.

    PD is high from t = 0, falls at WAKE, stays low for HOLD and rises for
    SECONDS. The release that is timed lies WAKE after the hand-over, where the
    tone run takes over.
    """
    rise = WAKE + EDGE + HOLD
    release = rise + seconds
    handover = release - WAKE
    points = [(0.0, "{vdd}"), (WAKE, "{vdd}"), (WAKE + EDGE, "0"), (rise, "0"),
              (rise + EDGE, "{vdd}")]
    if not (math.isfinite(release) and points[-1][0] < handover < release):
        raise SystemExit(f"a power-down of {seconds:g} s puts the release outside the "
                         f"cycle, it must last longer than {(WAKE + EDGE) * 1e9:g} ns")
    return points, rise, handover, release


def pwl(points):
    return " ".join(f"{time:.6e} {level}" for time, level in points)


# ------------------------------------------------------------------------------
# Hand-over of the slow nodes
# ------------------------------------------------------------------------------

def initial_solution(log):
    """Node voltages of the first 'Initial Transient Solution' table of an ngspice log."""
    lines = Path(log).read_text(errors="replace").splitlines()
    try:
        first = lines.index("Initial Transient Solution")
    except ValueError:
        raise SystemExit(f"{log} holds no initial transient solution") from None
    voltages = {}
    for line in lines[first + 2:]:
        fields = line.split()
        if not fields:
            if voltages:
                break
            continue
        if fields[0] in ("Node", "----") or "#" in fields[0]:
            continue
        if len(fields) != 2:
            break
        voltages[fields[0].lower()] = float(fields[1])
    if not voltages:
        raise SystemExit(f"{log} lists no node in its initial transient solution")
    return voltages


def node_voltages(plot, index=-1):
    """Voltage of every named node in PLOT at one point, internal device nodes left out."""
    voltages = {}
    for name in plot.names:
        if name.startswith("v(") and "#" not in name:
            voltages[name[2:-1].lower()] = float(plot.vector(name).real[index])
    return voltages


def slow_nodes(state, powered_down, tolerance=HELD_V):
    """Nodes of STATE that lie further than TOLERANCE from the DC power-down point."""
    missing = sorted(set(state) - set(powered_down))
    if missing:
        raise SystemExit(f"the DC power-down point lacks {', '.join(missing[:5])}")
    return {node: value for node, value in state.items()
            if abs(value - powered_down[node]) > tolerance}


def bias_only(nodes, prefix=BIAS):
    """NODES if every one lies in the bias, else an error.

    The hand-over sets node voltages only. Held nodes at both ends of a coil
    leave its current free, and the operating point then drives amperes
    through it, so a power-down short enough to leave the RF nodes unsettled
    (0.4 us or less at the slow corners) must run with pd_direct instead.
    """
    outside = sorted(node for node in nodes if not node.startswith(prefix))
    if outside:
        raise SystemExit(f"{len(outside)} nodes outside the bias have not reached the DC "
                         f"power-down point ({', '.join(outside[:4])}), so the power-down is "
                         "too short for a hand-over; run it with pd_direct=1")
    return nodes


def handover_error(start, state):
    """Largest difference between the tone run's first point and the cycle's last."""
    common = set(start) & set(state)
    if not common:
        raise SystemExit("the tone run and the cycle share no node")
    return max(abs(start[node] - state[node]) for node in common)


def initial_conditions(nodes):
    return "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(nodes.items()))


def cycle_run(folder, seconds):
    """Run the cycle without carrier, return the nodes to hold and the cycle's last state."""
    points, rise, handover, _ = power_cycle(seconds)
    hold = Path(folder) / "hold.raw"
    hold.unlink(missing_ok=True)
    body = CYCLE.format(harness=harness(), points=pwl(points), mirror=MIRROR, hold_end=rise,
                        stop=handover, start=handover - 5 * EDGE, step=CYCLE_STEP)
    state = node_voltages(run(folder, "cycle", body))

    # Mirror drift over the second half of the hold
    plot = read_plot(hold)
    t = plot.vector("time").real
    mirror = plot.vector("i(mirror)").real
    half = float(np.interp(rise - HOLD / 2, t, mirror))
    if not (half > 0 and mirror[-1] > 0):
        raise SystemExit(f"the ref3 mirror carries {mirror[-1]:.4g} A at the end of the hold")
    drift = 20.0 * np.log10(mirror[-1] / half)
    if abs(drift) > SETTLED_DB:
        raise SystemExit(f"the ref3 mirror still moves {drift:.4g} dB over the last "
                         f"{HOLD / 2 * 1e6:g} us of the hold")

    powered_down = initial_solution(Path(folder) / "cycle.log")
    return bias_only(slow_nodes(state, powered_down)), state, drift


# ------------------------------------------------------------------------------
# Tone runs
# ------------------------------------------------------------------------------

def tone_run(folder, name, pd_source, stop, carrier=CARRIER_HZ):
    emf = 2 * np.sqrt(2 * 50 * 10 ** ((PIN_DBM - 30) / 10))
    body = FIXTURE.format(harness=harness(), reltol=RELTOL, emf=emf, carrier=carrier,
                          pd=pd_source, step=MAX_STEP, stop=stop, name=name)
    plot = run(folder, name, body)
    return plot.vector("time").real, plot.vector("v(src)").real, plot.vector("v(rfout)").real


# A check on the hand-over, at three to eight times its CPU time
def direct_run(folder, seconds):
    """The whole cycle in one tone run at the RF step, the tone starting WAKE before the release."""
    points, _, handover, release = power_cycle(seconds)
    points += [(release, "{vdd}"), (release + EDGE, "0")]
    stop = release + AWAKE
    pd = f"vpd     pdsrc 0     pwl({pwl(points)})"
    t, source, output = tone_run(folder, "wakeup", pd, f"{stop:.6e}",
                                 carrier=f"{CARRIER_HZ} {handover:.6e}")
    t_mid, gain = gain_envelope(t, source, output, CARRIER_HZ, handover, stop)
    return t_mid, gain, release


def wake(folder, seconds, reference, direct, name):
    """Settling time, final gain error and gain while off, after one power-down."""
    notes = []

    # PD high from the start. After a short power-down the slow nodes are held
    # at the cycle's last state for the operating point, so the run begins
    # where the power-down left them.
    if direct:
        t_mid, gain, release = direct_run(folder, seconds)
        notes.append("whole cycle in one tone run at the RF step")
    else:
        held = ""
        if seconds is not None:
            nodes, state, drift = cycle_run(folder, seconds)
            held = "\n" + initial_conditions(nodes)
        stop = WAKE + AWAKE
        release = WAKE
        pd = f"vpd     pdsrc 0     pwl(0 {{vdd}} {WAKE:.6e} {{vdd}} {WAKE + EDGE:.6e} 0)"
        t, source, output = tone_run(folder, name, pd + held, stop)
        t_mid, gain = gain_envelope(t, source, output, CARRIER_HZ, 0.0, stop)
        if seconds is None:
            notes.append(f"{name}: from the DC power-down state")
        else:
            error = handover_error(initial_solution(Path(folder) / f"{name}.log"), state)
            if error > HANDOVER_V:
                raise SystemExit(f"the tone run starts {error * 1e3:.4g} mV away from the "
                                 f"cycle's last state, more than {HANDOVER_V * 1e3:g} mV")
            notes.append(f"{name}: hand-over error {error * 1e3:.4g} mV, mirror drift "
                         f"{drift:.3g} dB over the last {HOLD / 2 * 1e6:g} us of the hold")
            notes.append(f"{name}: held at the hand-over: {', '.join(sorted(nodes)) or 'no node'}")
    settle = settle_time(t_mid, gain, release, reference)
    asleep = (t_mid >= release - WAKE / 2) & (t_mid < release)
    return settle, gain[-1] - reference, float(np.mean(gain[asleep])), notes


def main():
    folder = run_dir()
    cases = pd_times()
    direct = bool(header_parameter("pd_direct"))
    if direct and (len(cases) != 1 or cases[0] is None):
        raise SystemExit("pd_direct needs one short power-down")

    # Reference gain, powered on throughout
    t, source, output = tone_run(folder, "reference", "vpd     pdsrc 0     0", REFERENCE[1])
    _, gain = gain_envelope(t, source, output, CARRIER_HZ, *REFERENCE)
    reference = float(np.mean(gain))

    # The last case writes wakeup.raw, which the datasheet plots
    results = {}
    for index, seconds in enumerate(cases):
        name = "wakeup" if index == len(cases) - 1 else "wakeup_dc"
        results[seconds] = wake(folder, seconds, reference, direct, name)
    worst = max(results, key=lambda seconds: results[seconds][0])
    settle, final_error, off_gain, _ = results[worst]

    # gain_envelope divides by the source EMF, 6 dB above the available input
    figure("settle_us", settle * 1e6)
    figure("reference_gain_db", reference + AVAILABLE_OFFSET_DB)
    figure("final_gain_error_db", final_error)
    figure("off_gain_db", off_gain + AVAILABLE_OFFSET_DB)
    figure("pd_time_us", 0.0 if cases[-1] is None else cases[-1] * 1e6)
    if len(cases) > 1:
        figure("settle_dc_us", results[None][0] * 1e6)
        figure("settle_short_us", results[PD_TIME][0] * 1e6)
        note(f"settle_us is the slower of the DC power-down state and {PD_TIME * 1e6:g} us "
             "of power-down")
    for seconds in cases:
        for line in results[seconds][3]:
            note(line)


if __name__ == "__main__":
    main()
