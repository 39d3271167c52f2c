# ------------------------------------------------------------------------------
# test_wakeup.py    power-down time and hand-over of the wakeup bench
# ------------------------------------------------------------------------------

import math

import pytest

from benches.wakeup import (EDGE, HOLD, WAKE, bias_only, handover_error, initial_conditions,
                            initial_solution, node_voltages, power_cycle, pd_times,
                            slow_nodes)
from rapier.raw import read_plot
from rapier.spice import run_deck

# A slow node behind 1 Mohm and 1 nF in a subcircuit, with a fast divider beside it
HELD = """* held
.subckt slow in
r1   in   node 1meg
c1   node 0    1n
.ends slow
v1   in   0    dc 1
x1   in   slow
r2   in   mid  1k
r3   mid  0    3k
{conditions}
.control
save all
tran 1n 4n
write held.raw
.endc
.end
"""


def header(tmp_path, monkeypatch, *params):
    path = tmp_path / "header.spice"
    path.write_text("* slow_hot\n.temp 85\n.param vdd=1.08\n" + "".join(f"{p}\n" for p in params))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))


# ------------------------------------------------------------------------------
# Power-down time
# ------------------------------------------------------------------------------

def test_without_pd_time_both_cases_run(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, ".param ripple_period=1e-06")
    assert pd_times() == [None, pytest.approx(5e-7)]


def test_zero_pd_time_selects_the_dc_state(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, ".param pd_time=0")
    assert pd_times() == [None]


def test_pd_time_from_the_header(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, ".param pd_time=1e-05", ".PARAM pd_time = 2e-06")
    assert pd_times() == [pytest.approx(2e-6)]


@pytest.mark.parametrize("value", ["2u", "short", "-2e-06", "nan", "inf"])
def test_malformed_pd_time_fails(tmp_path, monkeypatch, value):
    header(tmp_path, monkeypatch, f".param pd_time={value}")
    with pytest.raises(SystemExit):
        pd_times()


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        pd_times()


# ------------------------------------------------------------------------------
# Cycle
# ------------------------------------------------------------------------------

def test_cycle_times():
    points, rise, handover, release = power_cycle(10e-6)
    times = [time for time, _ in points]
    assert times == sorted(times) and times[0] == 0.0
    assert [level for _, level in points] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert rise == pytest.approx(WAKE + EDGE + HOLD)
    assert release - rise == pytest.approx(10e-6)
    assert release - handover == pytest.approx(WAKE)


@pytest.mark.parametrize("seconds", [WAKE, WAKE + EDGE, 1e-9, 0.0, -1e-6, math.nan, math.inf])
def test_release_outside_the_cycle_is_refused(seconds):
    with pytest.raises(SystemExit):
        power_cycle(seconds)


# ------------------------------------------------------------------------------
# Hand-over
# ------------------------------------------------------------------------------

def test_slow_nodes_by_tolerance():
    state = {"head": 1.028, "gate": 1.08, "ref3": 2e-5}
    powered_down = {"head": 1.054, "gate": 1.08, "ref3": 0.0}
    assert slow_nodes(state, powered_down, tolerance=1e-4) == {"head": 1.028}
    assert slow_nodes(state, powered_down, tolerance=1e-5) == {"head": 1.028, "ref3": 2e-5}


def test_hand_over_holds_bias_nodes_only():
    nodes = {"xdut.xbias.head": 1.03, "xdut.xbias.sfoot": 0.01}
    assert bias_only(nodes) == nodes
    with pytest.raises(SystemExit, match="pd_direct"):
        bias_only({**nodes, "xdut.xdrv.base": 0.9, "xdut.xdrv.xlin.mid": 0.9})


def test_node_missing_from_the_dc_point_fails():
    with pytest.raises(SystemExit):
        slow_nodes({"head": 1.0, "held": 0.4}, {"head": 1.0})


def test_handover_error_over_common_nodes():
    start = {"head": 1.0281, "gate": 1.08, "sup": 1.08}
    state = {"head": 1.0280, "gate": 1.0797, "other": 0.0}
    assert handover_error(start, state) == pytest.approx(3e-4)
    with pytest.raises(SystemExit):
        handover_error({"a": 1.0}, {"b": 1.0})


def test_log_without_initial_solution_fails(tmp_path):
    log = tmp_path / "wakeup.log"
    log.write_text("Circuit: * wakeup\nDoing analysis at TEMP = 85\n")
    with pytest.raises(SystemExit):
        initial_solution(log)


def test_held_node_reaches_the_operating_point(tmp_path):
    # Without a condition the operating point charges x1.node to 1 V. Held at
    # 0.25 V it starts there, the divider settles around it and the log's table
    # agrees with the raw file.
    (tmp_path / "held.cir").write_text(HELD.format(conditions=""))
    run_deck(tmp_path, "held.cir", ["held.raw"])
    free = node_voltages(read_plot(tmp_path / "held.raw"), index=0)
    assert free["x1.node"] == pytest.approx(1.0, abs=1e-6)

    held = slow_nodes({"x1.node": 0.25, "mid": 0.75}, free)
    (tmp_path / "held.cir").write_text(HELD.format(conditions=initial_conditions(held)))
    run_deck(tmp_path, "held.cir", ["held.raw"])
    start = initial_solution(tmp_path / "held.log")
    assert set(start) >= {"in", "x1.node", "mid"}
    assert start["x1.node"] == pytest.approx(0.25, abs=1e-6)
    assert start["mid"] == pytest.approx(0.75, abs=1e-6)
    assert handover_error(start, node_voltages(read_plot(tmp_path / "held.raw"), index=0)) < 1e-6

