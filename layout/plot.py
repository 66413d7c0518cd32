"""Generates doc/plots/sink_array.png from the sink_array GDS."""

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

    figure, axes = plt.subplots(figsize=(12, 5.8), dpi=90)
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha))

    # segment of each grid place
    for row, cells in enumerate(ROWS):
        for column, token in enumerate(cells):
            axes.text(column * PITCH_X + 3.3, row * PITCH_Y + 3.0, token, fontsize=9,
                      ha="center", va="center", weight="bold",
                      color="darkred" if token == "rf" else "black")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("sink_array: Activ, GatPoly, Metal1 to Metal3, segment of each unit")
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
