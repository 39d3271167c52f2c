# ------------------------------------------------------------------------------
# steps.py    plot of the mirror and stage-3 currents after a supply step
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from rapier.datasheet import _axes, _save
from rapier.raw import read_plot


def plot_supply_step(folder, path, title):
    """Mirror and stage-3 current changes of one supply_step run against time."""
    run = read_plot(Path(folder) / "supply_step.raw")
    after = run.vector("after").real * 1e9
    shown = after >= -5
    plt, figure, axis = _axes(size=(6.4, 3.0))
    axis.plot(after[shown], run.vector("mirror3_pct").real[shown], label="ref3 mirror output")
    axis.plot(after[shown], run.vector("stage3_pct").real[shown], label="stage-3 collector")
    axis.set_xlabel("Time after the supply step (ns)")
    axis.set_ylabel("Current change (%)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    _save(plt, figure, path)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python -m rapier.steps RUN_FOLDER PNG TITLE")
    plot_supply_step(*arguments)


if __name__ == "__main__":
    main(sys.argv[1:])
