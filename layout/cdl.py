# ------------------------------------------------------------------------------
# cdl.py    CDL of a block for the kit's KLayout LVS
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# The kit's deck reads npn13G2 as a four-terminal Q device of fixed emitter
# size, and rsil as an R device whose model name follows its three nets.
NPN_SIZE = "we=0.07u le=0.9u"


def convert(lines):
    cdl = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            cdl.append(" ".join(words))
        elif head.startswith("x") and len(words) >= 6 and words[5].lower() == "npn13g2":
            cdl.append(f"Q{words[0][1:]} {' '.join(words[1:5])} npn13G2 {NPN_SIZE} {' '.join(words[6:])}")
        elif head.startswith("x") and len(words) >= 5 and words[4].lower() == "rsil":
            cdl.append(f"R{words[0][1:]} {' '.join(words[1:4])} rsil {' '.join(words[5:])}")
        else:
            raise ValueError(f"line {number}: no CDL form for '{line.strip()}'")
    if not cdl or not cdl[0].lower().startswith(".subckt") or not cdl[-1].lower().startswith(".ends"):
        raise ValueError("no complete subcircuit")
    return cdl


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(convert(source.read_text().splitlines())) + "\n")


if __name__ == "__main__":
    main()
