# ------------------------------------------------------------------------------
# datasheet.py    datasheet tables and plots from the sign-off runs
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rapier.corners import worst, worst_margin
from rapier.spice import core_view

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
GENERATOR = "make datasheet (python3 -m rapier.datasheet)"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DatasheetError(ValueError):
    """A sign-off result that the datasheet needs is missing or garbled."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    unit:    str
    about:   str
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        if self.maximum is not None:
            return f"<= {self.maximum:g}"
        return "reported"


def read_rows(*configs):
    """Specification rows of the sign-off configurations, in file order."""
    rows = []
    for config in configs:
        path = Path(config)
        if not path.is_file():
            raise DatasheetError(f"missing configuration {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for entry in data.get("spec", []):
            if "figure" not in entry:
                raise DatasheetError(f"row {entry.get('name')} of {path} has no figure")
            rows.append(Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                            about=entry.get("about", entry["name"]), minimum=entry.get("min"),
                            maximum=entry.get("max"), stretch=bool(entry.get("stretch", False))))
    if not rows:
        raise DatasheetError("no specification rows found")
    return rows


def read_values(path):
    """{row: {where: value}} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the header {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise DatasheetError(f"{path} line {number} has {len(line)} fields")
            try:
                value = float(line[2])
            except ValueError:
                raise DatasheetError(f"{path} line {number} has no number: {line[2]!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number} holds {line[2]}")
            values.setdefault(line[0], {})[line[1]] = value
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_figures(folder):
    """{name: value} of the figure lines that a run printed, the last of each."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log")]
    logs = [log for log in logs if log.is_file()]
    if not logs:
        raise DatasheetError(f"no run log in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1].lower()] = float(match[2])
    if not figures:
        raise DatasheetError(f"no figures in {folder}")
    return figures


def corner_figures(spec, bench, names, corners=CORNERS, suffix=""):
    """{corner: {name: value}} of one bench's printed figures.

    SUFFIX follows the corner in the run folder's name, such as _temp_85 for
    a row held at 85 C.
    """
    table = {}
    for corner in corners:
        figures = read_figures(Path(spec) / bench / f"{corner}{suffix}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{bench} at {corner} printed no {', '.join(missing)}")
        table[corner] = {name: figures[name] for name in names}
    return table


def read_statuses(path):
    """{row: status} in signoff's own words, from the spec check of its report.json.

    A binding row is an item of the check. A stretch row gates nothing, so
    signoff gives its status only in a note of the form 'stretch row NAME,
    STATUS: ...'.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    statuses = {}
    try:
        check = json.loads(path.read_text())["checks"]["spec"]
        for item in check["items"]:
            statuses[item["name"]] = item["status"] + (" (open)" if "pending" in item else "")
        for note in check["notes"]:
            if note.startswith("stretch row ") and ": " in note:
                name, _, status = note[len("stretch row "):].split(": ", 1)[0].partition(", ")
                if status:
                    statuses[name] = f"{status} (stretch)"
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} holds no readable spec check ({error!r})") from None
    return statuses


def row_status(row, statuses):
    if row.name not in statuses:
        raise DatasheetError(f"signoff's report gives no status for row {row.name}")
    return statuses[row.name]


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
# A row's source is the core view that every run of it read. Figures that the
# model bench prints are the model's own, its error against the core, or the
# core's own, and a figure not listed here fails.

CORE_SOURCE = {"extracted layout": "extracted core", "schematic": "schematic core"}

MODEL_FIGURES = {
    "p1db_model_dbm":        "model, fitted to the {core}",
    "evm_pct":               "model, fitted to the {core}",
    "mask_margin_db":        "model, fitted to the {core}",
    "pout_avg_dbm":          "model, fitted to the {core}",
    "p1db_error_db":         "model against the {core}",
    "fit_gain_error_db":     "model against the {core}",
    "fit_phase_error_deg":   "model against the {core}",
    "sweep_gain_error_db":   "model against the {core}",
    "sweep_phase_error_deg": "model against the {core}",
    "p1db_transistor_dbm":   "{core}",
}


def run_folder(spec, bench, where):
    """Run folder of one point, named as signoff names it."""
    return Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where)


def row_view(row, spec, values):
    """Core view of every run of a row, which must be one."""
    found = values.get(row.name)
    if not found:
        raise DatasheetError(f"row {row.name} has no values")
    views = {}
    for where in found:
        netlist = run_folder(spec, row.bench, where) / "cells.spice"
        if not netlist.is_file():
            raise DatasheetError(f"row {row.name} has no netlist at {where}: missing {netlist}")
        try:
            views.setdefault(core_view(netlist), []).append(where)
        except ValueError as error:
            raise DatasheetError(str(error)) from None
    if len(views) != 1:
        raise DatasheetError(f"row {row.name} ran on more than one core view: {views}")
    return next(iter(views))


# Benches that count from the simulated netlist and run no simulation
NETLIST_BENCHES = {"area"}


def source(row, view):
    core = CORE_SOURCE[view]
    if row.bench in NETLIST_BENCHES:
        return "netlist"
    if row.bench != "model":
        return core
    name = row.figure.split(".", 1)[1]
    if name not in MODEL_FIGURES:
        raise DatasheetError(f"row {row.name} takes {row.figure}, which has no known source")
    return MODEL_FIGURES[name].format(core=core)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    row:      Row
    typical:  float
    worst:    float
    where:    str


def summarise(row, values):
    """Typical value, worst value and where, for one row."""
    found = values.get(row.name)
    if not found:
        raise DatasheetError(f"row {row.name} has no values")
    if row.minimum is not None and row.maximum is not None:
        low = worst_margin(found, minimum=row.minimum)
        high = worst_margin(found, maximum=row.maximum)
        where = low[0] if low[1] <= high[1] else high[0]
    elif row.minimum is not None:
        where, _ = worst_margin(found, minimum=row.minimum)
    elif row.maximum is not None:
        where, _ = worst_margin(found, maximum=row.maximum)
    else:
        # A row with no limit reports a peak, so its worst is its largest value
        where, _ = worst(found, "max")
    value = found[where]
    # Corners that give the same figure, such as the two fast corners held at
    # 85 C, are named together
    tied = [key for key, other in found.items() if other == value]
    where = "every corner" if len(tied) == len(found) > 2 else ", ".join(tied)
    # A row held at one condition, such as 85 C, has its typical value there
    held = [where for where in found if where.startswith("tt ") and "sample" not in where]
    typical = found.get("tt", found[held[0]] if len(held) == 1 else math.nan)
    return Summary(row=row, typical=typical, worst=value, where=where)


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def number(value, digits=7, limits=()):
    """VALUE to DIGITS significant digits, more where it would read as a limit."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "--"
    for limit in limits:
        while (limit is not None and value != limit and digits < 15
               and float(f"{value:.{digits}g}") == float(limit)):
            digits += 1
    return f"{value:.{digits}g}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for line in [header] + rows:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def characteristics_table(rows, values, statuses, spec):
    lines = []
    for row in rows:
        summary = summarise(row, values)
        limits = (row.minimum, row.maximum)
        lines.append([row.about, row.limit, number(summary.typical, limits=limits),
                      number(summary.worst, limits=limits), summary.where, row.unit,
                      source(row, row_view(row, spec, values)), row_status(row, statuses)])
    return list_table("Electrical characteristics",
                      ["Parameter", "Limit", "tt", "Worst", "Worst at", "Unit", "Source", "Status"],
                      lines, [30, 8, 10, 10, 12, 5, 15, 10])


def corner_table(title, spec, bench, columns, corners=CORNERS, suffix=""):
    """One line a corner of a bench's printed figures, COLUMNS mapping name to heading."""
    table = corner_figures(spec, bench, list(columns), corners, suffix)
    lines = [[corner] + [number(table[corner][name]) for name in columns] for corner in corners]
    return list_table(title, ["Corner"] + list(columns.values()), lines)


def write_block(folder, name, block):
    banner = [
        ".. " + "-" * 78,
        f".. {name}.rst    generated table of the datasheet",
        ".. " + "-" * 78,
        f".. Generated by {GENERATOR} from the sign-off run's report.json,",
        ".. values.csv and run folders. Worst cases are picked by rapier.corners.",
        "",
    ]
    (Path(folder) / f"{name}.rst").write_text("\n".join(banner) + "\n" + block)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def _axes(rows=1, columns=1, size=(6.4, 3.6)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=size, dpi=100)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_compression(spec, path, corners=("tt", "slow_hot", "slow_cold", "fast_cold")):
    plt, figure, (gain_axis, phase_axis) = _axes(1, 2, (9.0, 3.6))
    for corner, colour in zip(corners, ("C0", "C1", "C2", "C3")):
        data = _npz(Path(spec) / "model" / corner / "model.npz")
        pout, pin = data["pout_dbm"], data["pin_dbm"]
        shown = pin >= pin[0] + 25
        phase = data["phase_deg"] - np.mean(data["phase_deg"][:3])
        model_phase = data["model_phase_deg"] - np.mean(data["model_phase_deg"][:3])
        gain_axis.plot(pout[shown], (pout - pin)[shown], colour, label=f"{corner}")
        gain_axis.plot(data["model_pout_dbm"][shown], (data["model_pout_dbm"] - pin)[shown],
                       colour, linestyle="--")
        phase_axis.plot(pout[shown], phase[shown], colour, label=f"{corner}")
        phase_axis.plot(data["model_pout_dbm"][shown], model_phase[shown], colour, linestyle="--")
    gain_axis.set_xlabel("Output power (dBm)")
    gain_axis.set_ylabel("Transducer gain (dB)")
    phase_axis.set_xlabel("Output power (dBm)")
    phase_axis.set_ylabel("AM-PM (deg)")
    gain_axis.legend(fontsize=8, title="solid: extracted, dashed: model", title_fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_sparameters(touchstone, path):
    import skrf
    plt, figure, axis = _axes()
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2", "C3", "C4")):
        file = Path(touchstone) / f"rapier_driver_{corner}.s2p"
        if not file.is_file():
            raise DatasheetError(f"missing {file}")
        network = skrf.Network(str(file))
        band = (network.f >= 0.5e9) & (network.f <= 6e9)
        frequency = network.f[band] / 1e9
        axis.plot(frequency, network.s_db[band, 1, 0], colour, label=f"S21 {corner}")
        axis.plot(frequency, network.s_db[band, 0, 0], colour, linestyle="--")
        axis.plot(frequency, network.s_db[band, 1, 1], colour, linestyle=":")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S21 solid, S11 dashed, S22 dotted", fontsize=9)
    axis.axvline(2.45, color="grey", linewidth=0.8)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_ripple(spec, corner, path, frequency=2.45e9):
    from rapier.phasor import cycle_amplitudes
    from rapier.raw import read_plot
    folder = Path(spec) / "ripple" / corner
    runs = {name: read_plot(folder / f"{name}.raw") for name in ("ripple", "steady", "baseline")}
    t = runs["ripple"].vector("time").real
    v = runs["ripple"].vector("v(rfout)").real
    v = v - np.interp(t, runs["baseline"].vector("time").real,
                      runs["baseline"].vector("v(rfout)").real)
    middle, amplitude = cycle_amplitudes(t, v, frequency, 20e-9, t[-1])
    _, steady = cycle_amplitudes(runs["steady"].vector("time").real,
                                 runs["steady"].vector("v(rfout)").real, frequency, 20e-9, t[-1])
    level = 20 * np.log10(amplitude / steady)
    plt, figure, axis = _axes(size=(6.4, 3.0))
    axis.plot(middle * 1e9, level - np.mean(level))
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Output envelope (dB)")
    axis.set_title(f"30 mV, 20 MHz supply ripple at {corner}, 6 dB below P1dB, "
                   "against a steady supply", fontsize=9)
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_wakeup(spec, corner, path, frequency=2.45e9):
    from rapier.envelope import gain_envelope
    from rapier.raw import read_plot
    run = read_plot(Path(spec) / "wakeup" / corner / "wakeup.raw")
    reference = read_plot(Path(spec) / "wakeup" / corner / "reference.raw")
    t = run.vector("time").real
    middle, gain = gain_envelope(t, run.vector("v(src)").real, run.vector("v(rfout)").real,
                                 frequency, 0.0, t[-1])
    t_ref = reference.vector("time").real
    _, settled = gain_envelope(t_ref, reference.vector("v(src)").real,
                               reference.vector("v(rfout)").real, frequency, 20e-9, t_ref[-1])
    plt, figure, axis = _axes(size=(6.4, 3.0))
    axis.plot(middle * 1e6, gain - np.mean(settled))
    axis.axhspan(-0.2, 0.2, color="grey", alpha=0.2)
    axis.set_ylim(-3, 1)
    axis.set_xlabel("Time (us), PD released at 0.02 us")
    axis.set_ylabel("Gain from final (dB)")
    pd_time = read_figures(Path(spec) / "wakeup" / corner).get("pd_time_us")
    if pd_time is None:
        raise DatasheetError(f"the wakeup run at {corner} printed no pd_time_us")
    case = f"after {pd_time:g} us of power-down" if pd_time > 0 else "from the DC power-down state"
    axis.set_title(f"Wake-up {case} at {corner}", fontsize=9)
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def plot_ofdm(spec, corner, path):
    from rapier.ofdm import QAM64_POINTS, mask_dbr
    data = _npz(Path(spec) / "model" / corner / "model.npz")
    plt, figure, (constellation, spectrum) = _axes(1, 2, (9.0, 3.8))
    points = data["points"].ravel()
    constellation.plot(points.real, points.imag, ".", markersize=1, alpha=0.3)
    constellation.plot(QAM64_POINTS.real, QAM64_POINTS.imag, "k+", markersize=5)
    constellation.set_aspect("equal")
    constellation.set_title(f"64-QAM on the model at {corner}", fontsize=9)
    offsets = data["offsets_hz"]
    order = np.argsort(offsets)
    spectrum.plot(offsets[order] / 1e6, data["density_dbr"][order], label="output")
    grid = np.linspace(offsets.min(), offsets.max(), 801)
    spectrum.plot(grid / 1e6, mask_dbr(grid), "k--", label="802.11g mask")
    spectrum.set_xlabel("Offset (MHz)")
    spectrum.set_ylabel("dBr")
    spectrum.set_ylim(-70, 5)
    spectrum.legend(fontsize=8)
    spectrum.grid(True, alpha=0.3)
    _save(plt, figure, path)


def _npz(path):
    if not Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    return np.load(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, such as build/signoff/rapier")
    parser.add_argument("touchstone", help="folder of the Touchstone views")
    parser.add_argument("pins", help="signoff sim folder of the pins bench")
    parser.add_argument("doc", help="folder of the datasheet")
    parser.add_argument("configs", nargs="+", help="sign-off configurations with the rows")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    spec = run / "spec"
    doc = Path(arguments.doc)
    pictures = doc / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)

    rows = read_rows(*arguments.configs)
    values = read_values(spec / "values.csv")
    statuses = read_statuses(run / "report.json")
    worst_ripple, _ = worst(values["ripple_am"], "max")
    worst_wakeup, _ = worst(values["wakeup"], "max")

    blocks = {
        "characteristics": characteristics_table(rows, values, statuses, spec),
        "supply": corner_table("Supply and bias", spec, "bias",
                               {"power_mw": "Power (mW)", "iref_pin_v": "IREF pin (V)",
                                "ratio_error_pct": "Mirror error (%)"}),
        "sparam": corner_table("Small-signal parameters at 2.45 GHz", spec, "sparam",
                               {"s21_db": "S21 (dB)", "s11_db": "S11 (dB)", "s22_db": "S22 (dB)",
                                "mu_band_min": "mu in band"}),
        "compression": corner_table("Large-signal figures", spec, "compression",
                                    {"p1db_dbm": "P1dB (dBm)", "pae_pct": "PAE (%)",
                                     "ampm_deg": "AM-PM (deg)", "vce_peak_v": "Vce peak (V)",
                                     "vcb_peak_v": "Vcb peak (V)",
                                     "vcb_peak_3db_v": "Vcb at +3 dB (V)"}),
        "model": corner_table("Fitted model parameters", spec, "model",
                              {"gain_db": "G (dB)", "a_sat_v": "A_sat (V)", "rapp_p": "p",
                               "alpha_rad_per_v2": "alpha (rad/V^2)",
                               "beta_per_v2": "beta (1/V^2)"}),
        "agreement": corner_table("Model against transistors", spec, "model",
                                  {"p1db_transistor_dbm": "P1dB extracted (dBm)",
                                   "p1db_model_dbm": "P1dB model (dBm)",
                                   "p1db_error_db": "Error (dB)",
                                   "fit_gain_error_db": "Fit gain error (dB)",
                                   "fit_phase_error_deg": "Fit phase error (deg)",
                                   "sweep_gain_error_db": "Sweep gain error (dB)",
                                   "sweep_phase_error_deg": "Sweep phase error (deg)"}),
        "evm": corner_table("EVM and transmit mask on the model", spec, "model",
                            {"pout_avg_dbm": "Average output (dBm)", "evm_pct": "EVM (%)",
                             "mask_margin_db": "Mask margin (dB)"}),
        "powerdown": corner_table("Power-down at 85 C", spec, "powerdown",
                                  {"idd_ua": "Supply (uA)", "iref_pin_ua": "IREF pin (uA)"},
                                  suffix="_temp_85"),
        "pins": corner_table("PD pin capacitance", Path(arguments.pins) / "spec", "pins",
                             {"pd_cin_on_pf": "PD low (pF)", "pd_cin_off_pf": "PD high (pF)"}),
    }
    for name, block in blocks.items():
        write_block(pictures, name, block)

    plot_compression(spec, pictures / "compression.png")
    plot_sparameters(arguments.touchstone, pictures / "sparameters.png")
    plot_ripple(spec, worst_ripple, pictures / "ripple.png")
    plot_wakeup(spec, worst_wakeup, pictures / "wakeup.png")
    plot_ofdm(spec, "tt", pictures / "ofdm.png")
    print(f"datasheet tables and plots written to {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
