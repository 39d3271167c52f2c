# ------------------------------------------------------------------------------
# test_area.py    MIM and MOS gate area count
# ------------------------------------------------------------------------------

import pytest

from rapier.area import NetlistError, block_areas, length_m

NETLIST = """
* two blocks
.subckt first a b
xc1   a b cap_cmim w=75u l=75u
xm1   a b b b sg13_lv_pmos w=7.48m l=0.25u ng=748
+ ad=1p as=1p
xr1   a b b rsil w=1u l=6.5u
.ends first
.subckt second a
xm2   a a 0 0 sg13_lv_nmos
+ w=100u l=2u ; gate area 200 um^2
.ends second
"""


def test_known_areas():
    blocks = block_areas(NETLIST)
    assert blocks["first"]["mim_um2"] == pytest.approx(5625.0, rel=1e-12)
    assert blocks["first"]["mos_um2"] == pytest.approx(1870.0, rel=1e-12)
    assert blocks["second"] == {"mim_um2": 0.0, "mos_um2": pytest.approx(200.0, rel=1e-12)}


def test_lengths():
    assert length_m("10u") == pytest.approx(1e-5)
    assert length_m("2e-6") == pytest.approx(2e-6)
    assert length_m("7.48m") == pytest.approx(7.48e-3)


@pytest.mark.parametrize("text", ["10x", "u", "", "1..5u"])
def test_garbled_length_fails(text):
    with pytest.raises(NetlistError):
        length_m(text)


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        block_areas(".subckt first a b\nxc1 a b cap_cmim l=75u\n.ends first\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        block_areas(".subckt first a b\nxc1 a b cap_cmim w=75u l=75u\n")
