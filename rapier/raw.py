# ------------------------------------------------------------------------------
# raw.py    reader for ngspice binary and ASCII raw files
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, garbled or shorter than its header says."""


@dataclass
class Plot:
    title:    str
    plotname: str
    flags:    str
    names:    list = field(default_factory=list)
    data:     dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return self.flags == "complex"

    @property
    def points(self):
        return len(next(iter(self.data.values())))

    def vector(self, name):
        key = name.strip().lower()
        if key not in self.data:
            raise RawFileError(
                f"vector '{name}' is not in plot '{self.plotname}' "
                f"(has {', '.join(self.names)})")
        return self.data[key]


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")


def _next_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        end = len(blob)
    line = blob[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _parse_count(fields, key, path):
    text = fields[key].strip()
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: unparsable '{key}' field '{text}'") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}, the plot holds no data")
    return value


def _parse_flags(text, path):
    tokens = text.lower().split()
    if "complex" in tokens:
        return "complex"
    if "real" in tokens:
        return "real"
    raise RawFileError(f"{path}: unparsable 'flags' field '{text}'")


def _read_header(blob, position, path):
    fields = {}

    # Keyed lines up to the variable table
    line, position = _next_line(blob, position)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: plot does not start with 'Title:' "
                           f"(found '{line[:40]}')")
    while True:
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unparsable header line '{line[:60]}'")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{path}: data starts before the variable table")
        if key in fields:
            raise RawFileError(f"{path}: header field '{key}' appears twice")
        fields[key] = value.strip()
        if position >= len(blob):
            raise RawFileError(f"{path}: header ends before the variable table")
        line, position = _next_line(blob, position)

    for key in REQUIRED_FIELDS:
        if key not in fields:
            raise RawFileError(f"{path}: header field '{key}' is missing")
    count = _parse_count(fields, "no. variables", path)
    points = _parse_count(fields, "no. points", path)
    flags = _parse_flags(fields["flags"], path)

    # Variable table
    names = []
    for index in range(count):
        if position >= len(blob):
            raise RawFileError(f"{path}: variable table ends after {index} "
                               f"of {count} entries")
        line, position = _next_line(blob, position)
        tokens = line.split()
        if len(tokens) < 3 or tokens[0] != str(index):
            raise RawFileError(f"{path}: variable table entry {index} is "
                               f"'{line.strip()}', expected '<index> <name> <type>'")
        names.append(tokens[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: variable table repeats a name")

    line, position = _next_line(blob, position)
    marker = line.strip().lower()
    if marker not in ("binary:", "values:"):
        raise RawFileError(f"{path}: variable table holds more than {count} "
                           f"entries or lacks a data marker (found '{line[:40]}')")

    header = dict(title=fields["title"], plotname=fields["plotname"],
                  flags=flags, names=names, points=points)
    return header, marker == "binary:", position


# ------------------------------------------------------------------------------
# Data blocks
# ------------------------------------------------------------------------------

def _read_binary(blob, position, header, path):
    width = 2 if header["flags"] == "complex" else 1
    count = header["points"] * len(header["names"]) * width
    available = (len(blob) - position) // 8
    if available < count:
        raise RawFileError(f"{path}: plot '{header['plotname']}' is truncated, "
                           f"{available} of {count} values present")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    values = values.astype(np.float64).reshape(header["points"], -1)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + 8 * count


def _parse_value(token, is_complex):
    if is_complex:
        real, comma, imag = token.partition(",")
        if not comma:
            raise ValueError(token)
        return complex(float(real), float(imag))
    return float(token)


def _read_ascii(blob, position, header, path):
    names = header["names"]
    points = header["points"]
    is_complex = header["flags"] == "complex"
    needed = points * (len(names) + 1)

    # Tokens up to the next plot or the end of the file
    tokens = []
    while position < len(blob) and len(tokens) < needed:
        line, after = _next_line(blob, position)
        if line.startswith("Title:"):
            break
        tokens.extend(line.split())
        position = after
    if len(tokens) < needed:
        raise RawFileError(f"{path}: plot '{header['plotname']}' is truncated, "
                           f"{len(tokens)} of {needed} ASCII tokens present")

    # Every value line ends in a newline. Without one the last number may have
    # lost digits and would still parse.
    if position > len(blob):
        raise RawFileError(f"{path}: plot '{header['plotname']}' is truncated "
                           f"inside its last value")

    values = np.empty((points, len(names)),
                      dtype=np.complex128 if is_complex else np.float64)
    stride = len(names) + 1
    for point in range(points):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} of plot "
                               f"'{header['plotname']}' is numbered '{row[0]}'")
        try:
            values[point] = [_parse_value(token, is_complex) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: non-numeric value at point {point} of "
                               f"plot '{header['plotname']}'") from None
    return values, position


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_raw(path):
    """All plots of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        # Padding between plots
        while position < len(blob) and blob[position] in b" \t\r\n":
            position += 1
        if position >= len(blob):
            break

        header, is_binary, position = _read_header(blob, position, path)
        reader = _read_binary if is_binary else _read_ascii
        values, position = reader(blob, position, header, path)
        data = {name: np.ascontiguousarray(values[:, column])
                for column, name in enumerate(header["names"])}
        plots.append(Plot(title=header["title"], plotname=header["plotname"],
                          flags=header["flags"], names=header["names"], data=data))
    return plots


def read_plot(path, plotname=None):
    """The last plot, or the last one whose name contains `plotname`."""
    plots = read_raw(path)
    if plotname is not None:
        wanted = plotname.lower()
        plots = [plot for plot in plots if wanted in plot.plotname.lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot named like '{plotname}'")
    return plots[-1]
