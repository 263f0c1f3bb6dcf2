"""Draws a GDS cell as a small PNG for the documents: wells, diffusion, poly, metals and MIM plates, no cuts."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity; drawn in this order
LAYERS = [
    ((64, 20), "#d9d2a6", 0.35),
    ((65, 20), "#3a9d3a", 0.6),
    ((65, 44), "#6fbf6f", 0.6),
    ((66, 20), "#c0392b", 0.6),
    ((67, 20), "#9b59b6", 0.35),
    ((68, 20), "#2e86c1", 0.45),
    ((69, 20), "#e67e22", 0.45),
    ((70, 20), "#16a085", 0.35),
    ((71, 20), "#7f8c8d", 0.35),
    ((89, 44), "#34495e", 0.3),
]


def plot(gds, cell_name, out, width_inches):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.top_level() if c.name == cell_name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    height_inches = width_inches * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(width_inches, height_inches + 0.4))
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            collection = PolyCollection([p.points for p in polygons], facecolors=colour,
                                        edgecolors="none", alpha=alpha)
            axes.add_collection(collection)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell_name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--width", type=float, default=6.0)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.cell, arguments.out, arguments.width)
