# ------------------------------------------------------------------------------
# picture.py    PNG of the drawn core from its GDS
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# Drawn from the bottom up: layer, name, colour, opacity
LAYERS = [
    ((1, 0),   "Activ",   "#3cb043", 0.35),
    ((128, 0), "rsil",    "#c0392b", 0.60),
    ((5, 0),   "GatPoly", "#c0392b", 0.60),
    ((8, 0),   "Metal1",  "#2e6fd8", 0.45),
    ((10, 0),  "Metal2",  "#9b59b6", 0.35),
    ((30, 0),  "Metal3",  "#e67e22", 0.30),
    ((50, 0),  "Metal4",  "#16a085", 0.55),
]


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_stage.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/output_stage_layout.png")
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.5), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=9, weight="bold", ha="center",
                      bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.85})

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=10)
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4,
                fontsize=8, frameon=False)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main()
