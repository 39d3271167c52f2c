# ------------------------------------------------------------------------------
# area.py    MIM and MOS gate area of netlisted blocks
# ------------------------------------------------------------------------------

import re

MIM_MODELS = ("cap_cmim",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that the area count cannot read."""


def length_m(text):
    """A SPICE length such as 7.48m, 10u or 2e-6, in metres."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def block_areas(text):
    """MIM and MOS gate area in um^2 of every subcircuit in TEXT."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            blocks[current] = {"mim_um2": 0.0, "mos_um2": 0.0}
            continue
        if keyword == ".ends":
            current = None
            continue
        if current is None or not keyword.startswith("x"):
            continue

        names = [token for token in tokens[1:] if "=" not in token]
        model = names[-1].lower() if names else ""
        if model in MIM_MODELS:
            kind = "mim_um2"
        elif model in MOS_MODELS:
            kind = "mos_um2"
        else:
            continue
        values = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{tokens[0]} in {current} has no w or no l")
        blocks[current][kind] += length_m(values["w"]) * length_m(values["l"]) * 1e12
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return blocks
