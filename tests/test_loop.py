# ------------------------------------------------------------------------------
# test_loop.py    loop-gain probe and phase margin of the held mirror
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.loop import broken_netlist, combined_gain, gain_at, phase_margin

FREQUENCY = np.logspace(2, 10, 4001)

NETLIST = """.subckt driver a b
xmp0 x gate z z sg13_lv_pmos w=1u l=1u
.ends driver
.subckt bias vcc gnd iref pd ref2 ref3
xmpush  gate  sense vcc   vcc  sg13_lv_pmos w=1600u l=0.5u ng=160
xmp0    held  gate  head  vcc  sg13_lv_pmos w=800u l=0.5u ng=80
xmp2    ref2  gate  head  vcc  sg13_lv_pmos w=4800u l=0.5u ng=480
xmp3    ref3  gate  head  vcc  sg13_lv_pmos w=7600u l=0.5u ng=760
xcgate  vcc   gate  vcc   vcc  sg13_lv_pmos w=4000u l=10u  ng=400
.ends bias
"""


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_one_pole_margin():
    crossover, margin = phase_margin(FREQUENCY, one_pole(100.0, 1e5))
    assert crossover == pytest.approx(1e5 * np.sqrt(100.0 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(180.0 - np.degrees(np.arctan(np.sqrt(100.0 ** 2 - 1))), abs=0.05)


def test_two_pole_margin():
    gain = one_pole(1000.0, 1e4) / (1 + 1j * FREQUENCY / 1e7)
    fine = np.logspace(6, 8, 200001)
    loop = 1000.0 / ((1 + 1j * fine / 1e4) * (1 + 1j * fine / 1e7))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    expected = 180.0 + np.degrees(np.angle(loop[index]))
    crossover, margin = phase_margin(FREQUENCY, gain)
    assert crossover == pytest.approx(fine[index], rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 45 < margin < 60


def test_inverted_loop_fails():
    gain = one_pole(1000.0, 1e4) / (1 + 1j * FREQUENCY / 1e7)
    with pytest.raises(SystemExit, match="phase"):
        phase_margin(FREQUENCY, -gain)


def test_loop_below_one_at_start_fails():
    with pytest.raises(SystemExit):
        phase_margin(FREQUENCY, one_pole(0.5, 1e5))


def test_loop_that_never_crosses_fails():
    with pytest.raises(SystemExit):
        phase_margin(FREQUENCY, one_pole(1e9, 1e5))


def test_loop_crossing_twice_fails():
    gain = one_pole(100.0, 1e5) * (1 + 1000 * np.exp(-((np.log10(FREQUENCY) - 9) ** 2) * 20))
    with pytest.raises(SystemExit):
        phase_margin(FREQUENCY, gain)


def test_gain_at_interpolates_and_refuses_outside():
    gain = one_pole(100.0, 1e5)
    assert gain_at(FREQUENCY, gain, 1e6) == pytest.approx(20 * np.log10(100 / np.sqrt(101)), abs=1e-3)
    with pytest.raises(SystemExit):
        gain_at(FREQUENCY, gain, 1e11)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
# A transconductance g from the driven node to the driving node, with Za on
# the driving side and Zb on the driven side, has the loop gain g (Za || Zb).

def injections(g, za, zb):
    forward = 1.0 / (1.0 + za * (g + 1.0 / zb))
    returned = forward - 1.0
    node = 1.0 / (1.0 / za + 1.0 / zb + g)
    through = node / zb
    return forward, returned, through


@pytest.mark.parametrize("g, za, zb", [
    (1e-3, 1e5, 1e3),
    (1e-3, 1e3, 1e5),
    (2e-2, 50.0 - 300.0j, 20.0 + 5.0j),
])
def test_double_injection_recovers_loop_gain(g, za, zb):
    forward, returned, through = injections(g, za, zb)
    expected = g * za * zb / (za + zb)
    assert combined_gain(forward, returned, through) == pytest.approx(expected, rel=1e-9)


def test_voltage_injection_alone_is_off_when_driven_side_is_low():
    forward, returned, _ = injections(1e-3, 1e5, 1e3)
    assert abs(-returned / forward) > 1.5 * abs(1e-3 * 1e5 * 1e3 / (1e5 + 1e3))


# ------------------------------------------------------------------------------
# Probe
# ------------------------------------------------------------------------------

def test_probe_cuts_every_driven_gate_in_bias_only():
    lines = broken_netlist(NETLIST).splitlines()
    assert "xmp0 x gate z z sg13_lv_pmos w=1u l=1u" in lines
    bias = lines[lines.index(".subckt bias vcc gnd iref pd ref2 ref3"):]
    for name in ("xmp0", "xmp2", "xmp3"):
        line = next(line for line in bias if line.split()[0] == name)
        assert line.split()[2] == "gate_load"
    assert any(line.startswith("xmpush  gate ") for line in lines)
    assert any(line.startswith("xcgate  vcc   gate ") for line in lines)
    ends = lines.index(".ends bias")
    assert lines[ends - 2] == "vloop gate_load gate dc 0 ac 0"
    assert lines[ends - 1] == "iloop 0 gate dc 0 ac 0"


def test_missing_driven_device_fails():
    with pytest.raises(SystemExit, match="xmp2"):
        broken_netlist(NETLIST.replace("xmp2    ref2", "xmp9    ref2"))


def test_driven_device_on_other_gate_fails():
    with pytest.raises(SystemExit):
        broken_netlist(NETLIST.replace("xmp3    ref3  gate", "xmp3    ref3  other"))


def test_driven_device_twice_fails():
    twice = NETLIST.replace(".ends bias", "xmp3    ref3  gate  head  vcc  sg13_lv_pmos w=1u l=1u\n.ends bias")
    with pytest.raises(SystemExit):
        broken_netlist(twice)
