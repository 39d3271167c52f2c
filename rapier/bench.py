# ------------------------------------------------------------------------------
# bench.py    shared plumbing of the testbench post scripts
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from rapier.raw import read_plot, read_raw

CARRIER_HZ = 2.45e9

# An EMF of peak E behind 50 ohm makes E^2 / 400 available, 6.02 dB below the
# power of the same peak across 50 ohm.
AVAILABLE_OFFSET_DB = 20.0 * math.log10(2.0)


def run_dir():
    """Folder of the current run, as signoff sets it."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise SystemExit(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def header_parameter(name):
    """The last .param NAME of the signoff header as a float, or None.

    This is how a command bench reads a value that the run sets with --at.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("SIGNOFF_HEADER is not set")
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$",
                        Path(header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not values:
        return None
    try:
        return float(values[-1])
    except ValueError:
        raise SystemExit(f"{name} {values[-1]} is not a number") from None


def load(name, plotname=None):
    """The plot that the deck wrote as NAME.raw in the run folder."""
    return read_plot(run_dir() / f"{name}.raw", plotname)


def load_all(name):
    """Every plot that the deck wrote into NAME.raw, in file order."""
    return read_raw(run_dir() / f"{name}.raw")


def waves(plot, *names):
    """Time and the named real vectors of a transient plot."""
    return (plot.vector("time").real,) + tuple(plot.vector(name).real for name in names)


def figure(name, value, digits=7):
    """Print one figure in the form signoff reads, to DIGITS significant digits."""
    if digits < 7:
        raise ValueError(f"figure {name} asks for {digits} digits, fewer than seven")
    if value is None or not math.isfinite(value):
        raise SystemExit(f"figure {name} has no finite value ({value})")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def note(text):
    """A line of context that is not a figure."""
    print(f"# {text}")
