# ------------------------------------------------------------------------------
# test_raw.py    tests for the ngspice raw file reader
# ------------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from rapier.raw import RawFileError, read_plot, read_raw

FILES = ["divider_binary.rawfile", "divider_ascii.rawfile"]

# RC low-pass corner of R3 and C1 in divider.cir
F_CORNER = 1.0 / (2.0 * math.pi * 1e3 * 1e-9)


# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", FILES)
def test_divider_transient(cases, name):
    plots = read_raw(cases / name)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]

    tran = plots[0]
    assert tran.flags == "real"
    assert tran.names == ["time", "v(in)", "v(lp)", "v(out)", "i(v1)"]
    assert tran.vector("time").dtype == np.float64
    assert len(tran.vector("time")) == 75
    assert tran.vector("time")[-1] == pytest.approx(8e-6, rel=1e-12)

    v_in = tran.vector("V(IN)")
    assert v_in.max() == pytest.approx(1.0, abs=1e-12)
    np.testing.assert_allclose(tran.vector("v(out)"), 0.75 * v_in, atol=1e-12)

    # Source current flows out of the positive node, so it is negative
    i_source = -(v_in / 4e3 + (v_in - tran.vector("v(lp)")) / 1e3)
    np.testing.assert_allclose(tran.vector("i(v1)"), i_source, atol=1e-12)


@pytest.mark.parametrize("name", FILES)
def test_divider_ac(cases, name):
    ac = read_plot(cases / name, "ac")
    assert ac.flags == "complex"
    frequency = ac.vector("frequency")
    assert frequency.dtype == np.complex128
    np.testing.assert_allclose(frequency.real, [1e5, 2e5, 3e5], rtol=1e-12)

    expected = 1.0 / (1.0 + 1j * frequency.real / F_CORNER)
    np.testing.assert_allclose(ac.vector("v(lp)"), expected, rtol=1e-12)
    np.testing.assert_allclose(ac.vector("v(out)"), 0.75, rtol=1e-12)


def test_binary_and_ascii_agree(cases):
    for binary, ascii in zip(read_raw(cases / FILES[0]), read_raw(cases / FILES[1])):
        for name in binary.names:
            np.testing.assert_allclose(ascii.vector(name), binary.vector(name),
                                       rtol=1e-14, atol=1e-300)


def test_plot_selection(cases):
    path = cases / FILES[0]
    assert read_plot(path).plotname == "AC Analysis"
    assert read_plot(path, "TRAN").plotname == "Transient Analysis"
    with pytest.raises(RawFileError, match="noise"):
        read_plot(path, "noise")


def test_missing_vector_is_named(cases):
    plot = read_plot(cases / FILES[0], "tran")
    with pytest.raises(RawFileError, match=r"v\(rfout\)"):
        plot.vector("v(rfout)")


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("cut", [2, 8, 200, 2000])
def test_truncated_file(cases, tmp_path, name, cut):
    blob = (cases / name).read_bytes()
    broken = tmp_path / name
    broken.write_bytes(blob[:-cut])
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_truncated_inside_first_plot(cases, tmp_path):
    blob = (cases / FILES[0]).read_bytes()
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    broken = tmp_path / "short.rawfile"
    broken.write_bytes(blob[:start + 75 * 5 * 8 - 8])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(broken)


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("old, new", [
    ("No. Variables: 5", "No. Variables: five"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("No. Variables: 5", "No. Variables: 4"),
    ("No. Points: 75", "No. Points: 76"),
    ("No. Points: 75", "No. Pints: 75"),
    ("Flags: real", "Flags: rael"),
    ("\t3\tv(out)\tvoltage", "\t3\tv(out)"),
    ("Title:", "Tilte:"),
])
def test_garbled_header(cases, tmp_path, name, old, new):
    blob = (cases / name).read_bytes()
    assert old.encode() in blob
    broken = tmp_path / name
    broken.write_bytes(blob.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_non_numeric_ascii_value(cases, tmp_path):
    text = (cases / FILES[1]).read_text()
    lines = text.splitlines(keepends=True)
    row = lines.index("Values:\n") + 3
    lines[row] = "\tl.500000000000000e-03\n"
    broken = tmp_path / "garbled.rawfile"
    broken.write_text("".join(lines))
    with pytest.raises(RawFileError, match="non-numeric"):
        read_raw(broken)


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.rawfile")
    empty = tmp_path / "empty.rawfile"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(empty)


def test_copy_reads_back(cases, tmp_path):
    copy = tmp_path / "copy.rawfile"
    shutil.copy(cases / FILES[0], copy)
    assert len(read_raw(copy)) == 2
