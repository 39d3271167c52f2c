# ------------------------------------------------------------------------------
# test_spice.py    tests for the bench harness and deck runs
# ------------------------------------------------------------------------------

import pytest

from rapier.raw import read_plot
from rapier.spice import SimulationError, core_view, harness, run_deck

DIVIDER = """* divider
v1   in   0    dc 1
r1   in   out  1k
r2   out  0    3k
.control
op
write {output} v(out)
.endc
.end
"""


def divider(folder, output="divider.raw"):
    (folder / "divider.cir").write_text(DIVIDER.format(output=output))
    return "divider.cir"


def test_header_parameters_follow_harness(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.param vdd=1.08\n.PARAM ciref=5p\n.temp -20\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = harness().splitlines()
    assert lines[0].startswith(".include ") and lines[0].endswith("benches/harness.inc")
    assert lines[1:] == [".param vdd=1.08", ".PARAM ciref=5p"]


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        harness()


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def test_deck_runs_and_writes_raw(tmp_path):
    run_deck(tmp_path, divider(tmp_path), ["divider.raw"])
    assert (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "divider.log").is_file()
    plot = read_plot(tmp_path / "divider.raw")
    assert plot.vector("v(out)")[0] == pytest.approx(0.75, abs=1e-9)


def test_stale_output_does_not_pass(tmp_path):
    (tmp_path / "divider.raw").write_text("left by an earlier run")
    with pytest.raises(SimulationError, match="wrote no divider.raw"):
        run_deck(tmp_path, divider(tmp_path, output="other.raw"), ["divider.raw"])
    assert not (tmp_path / "divider.raw").exists()


def test_error_in_log_fails(tmp_path):
    (tmp_path / "divider.cir").write_text(DIVIDER.format(output="divider.raw")
                                          .replace("v(out)", "v(absent)"))
    with pytest.raises(SimulationError, match="error"):
        run_deck(tmp_path, "divider.cir", ["divider.raw"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        run_deck(tmp_path, "absent.cir", ["absent.raw"])


# ------------------------------------------------------------------------------
# Netlist headings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("heading, view", [
    ("* output_stage, extracted by Magic", "extracted layout"),
    ("* output_stage", "schematic"),
])
def test_core_view_from_heading(tmp_path, heading, view):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of bench bias\n{heading}\n.subckt output_stage c3 b3\n"
                       ".ends\n* bias\n.subckt bias ref\n.ends\n")
    assert core_view(netlist) == view


def test_netlist_without_core_heading_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench bias\n* output_stage_copy\n* bias\n")
    with pytest.raises(ValueError, match="output_stage"):
        core_view(netlist)
