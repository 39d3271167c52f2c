# ------------------------------------------------------------------------------
# test_bench.py    tests for the figure lines of the post scripts
# ------------------------------------------------------------------------------

import math

import pytest

from rapier.bench import figure, header_parameter


def printed(capsys, name, value, **options):
    figure(name, value, **options)
    line = capsys.readouterr().out.strip()
    key, equals, number = line.partition(" = ")
    assert key == name and equals
    return number


# ------------------------------------------------------------------------------
# Digits
# ------------------------------------------------------------------------------

def test_value_under_a_round_limit_stays_under(capsys):
    # 6.99996 dBm against a 7 dBm limit must not print as 7
    number = printed(capsys, "p1db_dbm", 6.99996)
    assert float(number) < 7.0
    assert number == "6.99996"


def test_seven_significant_digits(capsys):
    assert printed(capsys, "idd_ua", 0.9999996) == "0.9999996"
    assert printed(capsys, "settle_us", 1.23456789e-1) == "0.1234568"
    assert printed(capsys, "mu_band_min", 1.0000000123, digits=10) == "1.000000012"


def test_fewer_digits_refused():
    with pytest.raises(ValueError):
        figure("gain_db", 17.2, digits=4)


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_missing_value_fails(value):
    with pytest.raises(SystemExit):
        figure("gain_db", value)


# ------------------------------------------------------------------------------
# Header parameters
# ------------------------------------------------------------------------------

def test_header_parameter_takes_the_last_value(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param ripple_period=1e-06\n.PARAM ripple_period = 2e-06\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert header_parameter("ripple_period") == pytest.approx(2e-6)
    assert header_parameter("pd_time") is None


def test_header_parameter_that_is_no_number_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param ripple_period=1u\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(SystemExit):
        header_parameter("ripple_period")
