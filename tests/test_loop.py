# ------------------------------------------------------------------------------
# test_loop.py    loop-gain probe and phase margin of the held mirror
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.loop import broken_netlist, phase_margin

FREQUENCY = np.logspace(2, 10, 4001)

NETLIST = """.subckt driver a b
xmp0 x y z z sg13_lv_pmos w=1u l=1u
.ends driver
.subckt bias vcc gnd iref pd ref2 ref3
xmp0    held  gate  head  vcc  sg13_lv_pmos w=800u l=0.5u ng=80
xmp2    ref2  gate  head  vcc  sg13_lv_pmos w=4800u l=0.5u ng=480
.ends bias
"""


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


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


def test_probe_in_bias_only():
    text = broken_netlist(NETLIST)
    lines = text.splitlines()
    assert "xmp0 x y z z sg13_lv_pmos w=1u l=1u" in lines
    index = lines.index("xmp0 held gate_loop head vcc sg13_lv_pmos w=800u l=0.5u ng=80")
    assert lines[index + 1] == "vloop gate_loop gate dc 0 ac 1"
    assert any(line.startswith("xmp2    ref2  gate ") for line in lines)


def test_missing_reference_device_fails():
    with pytest.raises(SystemExit):
        broken_netlist(NETLIST.replace("xmp0    held", "xmp9    held"))


def test_reference_on_other_gate_fails():
    with pytest.raises(SystemExit):
        broken_netlist(NETLIST.replace("xmp0    held  gate", "xmp0    held  other"))
