# ------------------------------------------------------------------------------
# area.py    MIM and MOS gate area of the netlist as simulated
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from rapier.area import block_areas
from rapier.bench import figure

BLOCKS = ("driver", "interstage", "output_stage", "bias", "output_network")


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    blocks = block_areas(Path(netlist).read_text())
    missing = [name for name in BLOCKS if name not in blocks]
    if missing:
        raise SystemExit(f"the netlist has no subcircuit {', '.join(missing)}")

    mim = sum(blocks[name]["mim_um2"] for name in BLOCKS)
    mos = sum(blocks[name]["mos_um2"] for name in BLOCKS)
    figure("capacitor_area_mm2", (mim + mos) * 1e-6)
    figure("mim_area_mm2", mim * 1e-6)
    figure("mos_area_mm2", mos * 1e-6)
    for name in BLOCKS:
        figure(f"{name}_area_mm2", (blocks[name]["mim_um2"] + blocks[name]["mos_um2"]) * 1e-6)


if __name__ == "__main__":
    main()
