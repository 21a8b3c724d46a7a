# generates doc/layout_clock.png from build/gds/div2.gds and build/gds/skip_sel.gds (make layout first)
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "layout_clock.png"
CELLS = ("div2", "skip_sel")

# drawing order from the bottom, with colour and fill
STYLE = [
    ((64, 20), "#d9d9a0", 0.35),
    ((65, 20), "#4caf50", 0.55),
    ((65, 44), "#2e7d32", 0.55),
    ((66, 20), "#e53935", 0.6),
    ((67, 20), "#8e7cc3", 0.45),
    ((68, 20), "#1e88e5", 0.4),
    ((69, 20), "#f4a11d", 0.45),
]


def main():
    figure, axes = plt.subplots(2, 1, figsize=(9, 4.6), gridspec_kw={"height_ratios": [1, 1]})
    for axis, name in zip(axes, CELLS):
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"layout_clock: {path} is missing, run make layout")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        for (layer, datatype), colour, alpha in STYLE:
            for polygon in cell.get_polygons(layer=layer, datatype=datatype):
                axis.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("um", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
