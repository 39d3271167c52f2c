# ------------------------------------------------------------------------------
# output_stage.py    drawn core of stage 3 and replica QR3
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import gdstk

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
RES      = (24, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
HEATRES  = (52, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
TEXT     = {METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Eleven npn13G2 a row share their substrate-tie rings at a 5.8 um pitch
# (npnG2.f). Columns 0 and 10 are dummies, column 5 is the replica and the rest
# are fingers. Each row sits above its own strip of ballast resistors.
ROWS          = 8
COLUMNS       = 11
PITCH_X       = 5.8
PITCH_Y       = 15.6
DUMMIES       = (0, COLUMNS - 1)
REPLICA       = 5

BALLAST_L     = 6.7
REPLICA_L     = 6.2
BASE_L        = 6.5
RESISTOR_TOP  = -4.2     # body top below the device centre, EXTB.c clear of pSD

# Current densities at 105 C from the SG13G2 Process Specification, section
# 2.15: JMAXM2 and JMAXM3 are 2 mA/um, JMAXVIA1 to JMAXVIA3 0.4 mA a via. The
# stage draws 36 mA at 85 C under drive (0.56 mA a finger) and QR3 4.5 mA.
EMITTER_W     = 0.96     # M2, 0.56 mA a finger needs 0.3 um by IMAXM2, two vias by JMAXVIA1
ROW_BUS_W     = 2.8      # M3 collector, 4.5 mA a row needs 2.25 um by JMAXM3
SPINE_W       = 20.0     # M3 collector, 36 mA needs 18 um by JMAXM3
GROUND_W      = 3.3      # M2 ground, 5.1 mA a row needs 2.55 um by JMAXM2
GROUND_SPINE  = 21.0     # M2 ground, 40.5 mA needs 20.25 um by JMAXM2

VIA           = 0.19
VIA_PITCH     = 0.41


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def vias(cell, layer, positions, y):
    for x in positions:
        rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(cell, x, y, top):
    """Vias and landing pads from Metal1 up to Metal(top) at one point."""
    layers = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)][: top - 1]
    for via, metal in layers:
        vias(cell, via, (x - 0.205, x + 0.205), y)
        rect(cell, metal, x - 0.35, y - 0.2, x + 0.35, y + 0.2)


def rsil(cell, x, top, length):
    """A w = 1 um rsil as the kit's PCell draws it; returns its head centres."""
    left, right, bottom = x - 0.5, x + 0.5, top - length
    rect(cell, GATPOLY, left, top, right, top + 0.35)
    rect(cell, GATPOLY, left, bottom - 0.35, right, bottom)
    rect(cell, CONT, left + 0.07, top + 0.12, right - 0.07, top + 0.28)
    rect(cell, CONT, left + 0.07, bottom - 0.28, right - 0.07, bottom - 0.12)
    rect(cell, METAL1, left + 0.02, top + 0.07, right - 0.02, top + 0.33)
    rect(cell, METAL1, left + 0.02, bottom - 0.33, right - 0.02, bottom - 0.07)
    rect(cell, EXTBLOCK, left - 0.18, bottom - 0.53, right + 0.18, top + 0.53)
    for layer in (POLYRES, RES, HEATRES):
        rect(cell, layer, left, bottom, right, top)
    return top + 0.2, bottom - 0.2


def head_vias(cell, x, y):
    vias(cell, VIA1, (x - 0.205, x + 0.205), y)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def build():
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS)).cells}
    npn = kit["npn13G2"]
    library = gdstk.Library()
    library.add(npn, *npn.dependencies(True))
    core = library.new_cell("output_stage")

    centres = [column * PITCH_X for column in range(COLUMNS)]
    left, right = centres[0], centres[-1]
    fingers = [column for column in range(COLUMNS) if column not in DUMMIES + (REPLICA,)]
    top_row = (ROWS - 1) * PITCH_Y

    for row in range(ROWS):
        y = row * PITCH_Y

        # --------------------------------------------------------------------
        # Transistors
        # --------------------------------------------------------------------
        for x in centres:
            core.add(gdstk.Reference(npn, (x, y)))

        # Collector landings, three vias a level (JMAXVIA1, JMAXVIA2)
        for column in fingers:
            x = centres[column]
            vias(core, VIA1, (x - VIA_PITCH, x, x + VIA_PITCH), y + 1.14)
            rect(core, METAL2, x - 0.925, y + 1.04, x + 0.925, y + 1.9)
            vias(core, VIA2, (x - VIA_PITCH, x, x + VIA_PITCH), y + 1.645)

        # Dummies tied to ground on every terminal
        for column in DUMMIES:
            x = centres[column]
            vias(core, VIA1, (x - VIA_PITCH, x, x + VIA_PITCH), y + 1.14)
            vias(core, VIA1, (x - VIA_PITCH, x, x + VIA_PITCH), y - 1.13)
            rect(core, METAL2, x - 0.925, y - 1.25, x + 0.925, y + 3.1)

        # Replica diode link, base strip to collector strip. It carries the
        # replica's 0.48 mA, so Metal1 is 0.6 um (JMAXM1) with two vias.
        x = centres[REPLICA]
        rect(core, METAL1, x + 0.5, y - 1.25, x + 1.8, y - 1.01)
        rect(core, METAL1, x + 0.5, y + 1.02, x + 1.8, y + 1.62)
        rect(core, METAL1, x + 1.2, y - 1.25, x + 1.8, y + 1.62)
        vias(core, VIA1, (x + 1.4,), y - 0.2)
        vias(core, VIA1, (x + 1.4,), y - 0.62)
        rect(core, METAL2, x + 1.2, y - 0.8, x + 1.6, y + 0.05)
        vias(core, VIA2, (x + 1.4,), y - 0.18)
        vias(core, VIA2, (x + 1.4,), y - 0.62)
        rect(core, METAL3, x + 1.2, y - 2.3, x + 1.6, y + 0.05)

        # --------------------------------------------------------------------
        # Base line
        # --------------------------------------------------------------------
        # The line dips under the replica, whose base is ref3.
        dip_left, dip_right = centres[REPLICA - 1] + 1.3, centres[REPLICA + 1] - 1.3
        rect(core, METAL1, left + 2.2, y - 1.25, dip_left + 0.3, y - 1.01)
        rect(core, METAL1, dip_right - 0.3, y - 1.25, centres[fingers[-1]] + 0.925, y - 1.01)
        rect(core, METAL1, dip_left, y - 1.9, dip_left + 0.3, y - 1.01)
        rect(core, METAL1, dip_right - 0.3, y - 1.9, dip_right, y - 1.01)
        rect(core, METAL1, dip_left, y - 1.9, dip_right, y - 1.66)

        # --------------------------------------------------------------------
        # Ballast and replica resistors
        # --------------------------------------------------------------------
        for column in fingers + [REPLICA]:
            x = centres[column]
            length = REPLICA_L if column == REPLICA else BALLAST_L
            emitter, ground = rsil(core, x, y + RESISTOR_TOP, length)
            head_vias(core, x, emitter)
            rect(core, METAL2, x - EMITTER_W / 2, emitter - 0.15, x + EMITTER_W / 2, y - 0.5)
            head_vias(core, x, ground)

        # --------------------------------------------------------------------
        # Base resistor under the left dummy
        # --------------------------------------------------------------------
        base, reference = rsil(core, left, y + RESISTOR_TOP, BASE_L)
        head_vias(core, left, base)
        rect(core, METAL2, left - 3.4, base - 0.2, left + 2.6, base + 0.2)
        rect(core, METAL2, left + 2.2, base - 0.2, left + 2.6, y - 0.98)
        vias(core, VIA1, (left + 2.345,), y - 1.13)
        rect(core, METAL1, left - 5.5, reference - 0.2, left + 0.48, reference + 0.2)
        stack(core, left - 5.0, reference, 4)

        # ref3 from the replica to the left trunk
        rect(core, METAL3, left - 5.5, y - 2.3, centres[REPLICA] + 1.6, y - 1.5)
        vias(core, VIA3, (left - 5.205, left - 4.795), y - 1.9)

        # c3 row bus into the spine
        rect(core, METAL3, left - 7.0, y + 1.0, centres[fingers[-1]] + 0.975, y + 1.0 + ROW_BUS_W)

    # --------------------------------------------------------------------------
    # Ground lines and substrate ties
    # --------------------------------------------------------------------------
    # Line k lies under the resistor strip of row k and over the top ring of
    # row k - 1, whose contacts tie the substrate to ground.
    for k in range(ROWS + 1):
        y = k * PITCH_Y
        rect(core, METAL2, left - 1.0, y - 12.6, right + 4.0, y - 12.6 + GROUND_W)
        if k == 0:
            continue
        ring = y - PITCH_Y + 3.08
        rect(core, METAL1, left - 3.1, ring + 0.02, right + 3.1, ring + 0.32)
        for i in range(int((right - left + 5.6) / 0.5)):
            x = left - 2.9 + 0.5 * i
            rect(core, CONT, x, ring + 0.07, x + 0.16, ring + 0.23)
        vias(core, VIA1, [left - 0.6 + i for i in range(int(right - left + 3))], ring + 0.17)

    # --------------------------------------------------------------------------
    # Spines, trunks and ports
    # --------------------------------------------------------------------------
    bottom, top = -12.6, top_row + 3.0 + GROUND_W
    rect(core, METAL2, right + 4.0, bottom, right + 4.0 + GROUND_SPINE, top)
    rect(core, METAL3, left - 7.0 - SPINE_W, 1.0, left - 7.0, top_row + 1.0 + ROW_BUS_W)
    rect(core, METAL2, left - 3.4, RESISTOR_TOP, left - 2.8, top)
    # ref3 trunk, 3.9 mA at fast_hot needs 1.95 um by JMAXM4
    rect(core, METAL4, left - 6.0, -11.4, left - 4.0, top)

    label(core, METAL3, "c3", left - 7.0 - SPINE_W / 2, top_row / 2)
    label(core, METAL2, "b3", left - 3.1, top_row / 2)
    label(core, METAL4, "ref3", left - 5.0, top - 0.5)
    label(core, METAL2, "gnd", right + 4.0 + GROUND_SPINE / 2, top_row / 2)
    return library


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_stage.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(target))


if __name__ == "__main__":
    main()
