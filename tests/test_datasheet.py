# ------------------------------------------------------------------------------
# test_datasheet.py    tests for the datasheet tables
# ------------------------------------------------------------------------------

import json
import math

import pytest

from rapier.datasheet import (DatasheetError, Row, characteristics_table, number, read_figures,
                              read_rows, read_statuses, read_values, row_view, source, summarise)

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "gain,tt,24.35054,dB,schematic\n"
                 "gain,slow_hot,20.35723,dB,schematic\np1db,tt temp=85,8.5,dBm,schematic\n")
    values = read_values(path)
    assert values == {"gain": {"tt": 24.35054, "slow_hot": 20.35723},
                      "p1db": {"tt temp=85": 8.5}}


@pytest.mark.parametrize("text", [
    "row,where,value\ngain,tt,1\n",
    HEADER + "gain,tt,abc,dB,schematic\n",
    HEADER + "gain,tt,nan,dB,schematic\n",
    HEADER + "gain,tt,1,dB\n",
    HEADER,
    "",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

GAIN = Row(name="gain", figure="sparam.s21_db", unit="dB", about="gain", minimum=17.0)
RIPPLE = Row(name="ripple", figure="ripple.am_pp_db", unit="dB", about="ripple", maximum=0.2)
EVM = Row(name="evm", figure="model.evm_pct", unit="%", about="EVM", maximum=4.4, stretch=True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_row_in_both_orders(order):
    found = dict(list({"tt": 24.3, "slow_hot": 20.4, "fast_cold": 27.1}.items())[::order])
    summary = summarise(GAIN, {"gain": found})
    assert (summary.where, summary.worst, summary.typical) == ("slow_hot", 20.4, 24.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_row_in_both_orders(order):
    found = dict(list({"tt": 0.08, "slow_cold": 0.21, "fast_hot": 0.05}.items())[::order])
    summary = summarise(RIPPLE, {"ripple": found})
    assert (summary.where, summary.worst) == ("slow_cold", 0.21)


def test_row_without_tt_has_no_typical_value():
    summary = summarise(RIPPLE, {"ripple": {"fast_cold vdd=1.08": 0.17}})
    assert math.isnan(summary.typical)
    assert summary.where == "fast_cold vdd=1.08"


@pytest.mark.parametrize("order", [1, -1])
def test_reported_row_gives_its_largest_value(order):
    peak = Row(name="vce_peak", figure="compression.vce_peak_v", unit="V", about="peak")
    found = dict(list({"tt": 1.78, "fast_hot": 1.99, "slow_cold": 1.55}.items())[::order])
    summary = summarise(peak, {"vce_peak": found})
    assert (summary.where, summary.worst, peak.limit) == ("fast_hot", 1.99, "reported")


def test_row_held_at_one_condition_has_its_typical_value_there():
    found = {"tt temp=85": 0.9, "fast_hot temp=85": 3.3}
    summary = summarise(RIPPLE, {"ripple": found})
    assert (summary.typical, summary.worst, summary.where) == (0.9, 3.3, "fast_hot temp=85")
    samples = {"tt sample 1": 3.5, "tt sample 2": 3.9}
    assert math.isnan(summarise(RIPPLE, {"ripple": samples}).typical)


def test_corners_with_the_same_worst_figure_are_named_together():
    found = {"tt temp=85": 0.55, "fast_cold temp=85": 1.91, "fast_hot temp=85": 1.91}
    summary = summarise(RIPPLE, {"ripple": found})
    assert (summary.worst, summary.where) == (1.91, "fast_cold temp=85, fast_hot temp=85")


def test_a_figure_the_same_at_every_corner_is_named_once():
    found = {"tt": 0.29, "slow_hot": 0.29, "fast_cold": 0.29}
    assert summarise(RIPPLE, {"ripple": found}).where == "every corner"


def test_row_without_values_fails():
    with pytest.raises(DatasheetError):
        summarise(GAIN, {"ripple": {"tt": 0.1}})


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

EXTRACTED = "* The cells of bench {bench}\n* output_stage, extracted by Magic\n* bias\n"
SCHEMATIC = "* The cells of bench {bench}\n* output_stage\n* bias\n"


def runs(spec, bench, headings):
    for where, heading in headings.items():
        folder = spec / bench / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(heading.format(bench=bench))


def test_source_follows_the_netlist_heading(tmp_path):
    runs(tmp_path, "sparam", {"tt": EXTRACTED, "slow_hot": EXTRACTED})
    runs(tmp_path, "model", {"tt": SCHEMATIC, "fast_cold vdd=1.08": SCHEMATIC})
    values = {"gain": {"tt": 24.3, "slow_hot": 20.4}, "evm": {"tt": 3.1, "fast_cold vdd=1.08": 3.2}}
    assert source(GAIN, row_view(GAIN, tmp_path, values)) == "extracted core"
    assert source(EVM, row_view(EVM, tmp_path, values)) == "model, fitted to the schematic core"


def test_area_is_counted_from_the_netlist(tmp_path):
    area = Row(name="capacitor_area", figure="area.capacitor_area_mm2", unit="mm^2",
               about="area", maximum=0.3)
    runs(tmp_path, "area", {"tt": EXTRACTED})
    assert source(area, row_view(area, tmp_path, {"capacitor_area": {"tt": 0.29}})) == "netlist"


def test_unknown_model_figure_has_no_source():
    with pytest.raises(DatasheetError):
        source(Row(name="top", figure="model.fit_top_dbm", unit="dBm", about="top"),
               "extracted layout")


@pytest.mark.parametrize("headings", [
    {"tt": EXTRACTED, "slow_hot": SCHEMATIC},
    {"tt": EXTRACTED, "slow_hot": "* The cells of bench sparam\n* bias\n"},
    {"tt": EXTRACTED},
])
def test_row_without_one_core_view_fails(tmp_path, headings):
    runs(tmp_path, "sparam", headings)
    with pytest.raises(DatasheetError):
        row_view(GAIN, tmp_path, {"gain": {"tt": 24.3, "slow_hot": 20.4}})


# ------------------------------------------------------------------------------
# Status from signoff's report
# ------------------------------------------------------------------------------

def report(path, items, notes=()):
    path.write_text(json.dumps({"checks": {
        "spec": {"status": "pass", "items": items, "notes": list(notes)}}}))
    return path


def test_status_is_copied_from_the_report(tmp_path):
    path = report(tmp_path / "report.json",
                  [{"name": "gain", "status": "pass", "text": "20.4 dB"},
                   {"name": "ripple", "status": "fail", "text": "0.21 dB", "pending": "why"}],
                  ["stretch row evm, met: 3.1 % (at most 4.4) at tt", "mismatch was not simulated"])
    assert read_statuses(path) == {"gain": "pass", "ripple": "fail (open)", "evm": "met (stretch)"}


def test_row_missing_from_the_report_fails(tmp_path):
    runs(tmp_path, "sparam", {"tt": EXTRACTED})
    statuses = read_statuses(report(tmp_path / "report.json",
                                    [{"name": "stability", "status": "pass", "text": ""}]))
    with pytest.raises(DatasheetError, match="gain"):
        characteristics_table([GAIN], {"gain": {"tt": 24.3}}, statuses, tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"checks": {}}',
    '{"checks": {"spec": {"items": [{"status": "pass"}], "notes": []}}}',
])
def test_unreadable_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        read_statuses(tmp_path / "report.json")
    with pytest.raises(DatasheetError):
        read_statuses(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Printed figures and rows
# ------------------------------------------------------------------------------

def test_figures_from_run_logs(tmp_path):
    write(tmp_path / "run.log", "Index  time\ngain_db = 24.35054\nnoise = 3 bytes.\n")
    write(tmp_path / "post.log", "gain_db = 24.4\np1db_dbm = -1.5e+01\n")
    assert read_figures(tmp_path) == {"gain_db": 24.4, "p1db_dbm": -15.0}


def test_folder_without_figures_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_figures(tmp_path)
    write(tmp_path / "run.log", "nothing here\n")
    with pytest.raises(DatasheetError):
        read_figures(tmp_path)


def test_rows_from_configurations(tmp_path):
    config = write(tmp_path / "a.toml", '[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\n'
                   'min = 17\nunit = "dB"\n\n[[spec]]\nname = "evm"\nfigure = "model.evm_pct"\n'
                   'max = 4.4\nstretch = true\n')
    rows = read_rows(config)
    assert [(row.name, row.limit, row.stretch, row.bench) for row in rows] == [
        ("gain", ">= 17", False, "sparam"), ("evm", "<= 4.4", True, "model")]
    with pytest.raises(DatasheetError):
        read_rows(write(tmp_path / "b.toml", '[[spec]]\nname = "x"\nmin = 1\n'))
    with pytest.raises(DatasheetError):
        read_rows(tmp_path / "missing.toml")


def test_a_value_never_rounds_onto_its_limit():
    assert number(1.000000445, limits=(1.0, None)) == "1.0000004"
    assert number(0.99999996, limits=(None, 1.0)) == "0.99999996"
    assert number(24.350544, limits=(17.0, None)) == "24.35054"
    assert number(float("nan")) == "--"
