# ==============================================================================
# test_spice.py
# Harness include of the command benches
# ==============================================================================

import pytest

from rapier.spice import SimulationError, harness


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
