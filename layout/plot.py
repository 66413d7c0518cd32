"""Draws a block's GDS as a small PNG for the README."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sink_array import PITCH_X, PITCH_Y, ROWS  # noqa: E402

# layer, colour, opacity, in drawing order
STYLE = [
    ((14, 0), "#e8c070", 0.5),
    ((1, 0), "#40a040", 0.6),
    ((5, 0), "#d03030", 0.7),
    ((8, 0), "#3050d0", 0.35),
    ((10, 0), "#a040c0", 0.35),
    ((30, 0), "#e08020", 0.5),
]


def main(gds_path, png_path):
    library = gdstk.read_gds(gds_path)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    # about 90 um of layout to 1 inch, with a floor for the small blocks
    width = max(4.0, min(12.0, (x1 - x0) / 11))
    height = max(2.5, width * (y1 - y0) / (x1 - x0) + 0.8)
    figure, axes = plt.subplots(figsize=(width, height), dpi=90)
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha))

    title = f"{top.name}: Activ, GatPoly, Metal1 to Metal3"
    if top.name == "sink_array":
        for row, cells in enumerate(ROWS):
            for column, token in enumerate(cells):
                axes.text(column * PITCH_X + 3.3, row * PITCH_Y + 3.0, token, fontsize=9,
                          ha="center", va="center", weight="bold",
                          color="darkred" if token == "rf" else "black")
        title += ", segment of each unit"

    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{title}, {(x1 - x0) * (y1 - y0):.0f} um2", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
