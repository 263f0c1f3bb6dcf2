"""Plan view of a drawn cell from its GDS, for the documentation."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn from the bottom up: layer, colour, opacity, name
LAYERS = [
    ((64, 20), "#c8c8c8", 0.5, "nwell"),
    ((65, 20), "#3c9a3c", 0.6, "diffusion"),
    ((66, 20), "#c0392b", 0.7, "poly"),
    ((68, 20), "#1f4e9e", 0.35, "metal1"),
    ((69, 20), "#8e44ad", 0.35, "metal2"),
    ((70, 20), "#16a085", 0.35, "metal3"),
    ((89, 44), "#e67e22", 0.45, "capm"),
    ((71, 20), "#f1c40f", 0.30, "metal4"),
    ((72, 20), "#7f8c8d", 0.45, "metal5"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=7.0, help="figure width in inches")
    parser.add_argument("--caps", action="store_true", help="mark the units of halec_caps")
    parser.add_argument("--instances", action="store_true",
                        help="outline and name the top cell's instances instead of labelling the ports")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0) + 0.6
    figure, axes = plt.subplots(figsize=(args.width, height))
    handles = []
    for layer, colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    if args.caps:
        import halec_caps
        colours = {"P": "#b03030", "N": "#2040a0", "FP": "#b03030", "FN": "#2040a0", "d": "#606060"}
        for (x, y), name in halec_caps.unit_map().items():
            axes.annotate(name, (x, y), fontsize=7 if len(name) == 1 else 8, ha="center", va="center",
                          color=colours[name], weight="bold" if name.startswith("F") else "normal")
    if args.instances:
        for reference in top.references:
            (rx0, ry0), (rx1, ry1) = reference.bounding_box()
            axes.add_patch(plt.Rectangle((rx0, ry0), rx1 - rx0, ry1 - ry0, fill=False, edgecolor="black",
                                         linewidth=0.8, linestyle="--"))
            axes.annotate(reference.cell.name.removeprefix("halec_"), ((rx0 + rx1) / 2, (ry0 + ry1) / 2),
                          fontsize=11, ha="center", va="center", weight="bold",
                          bbox=dict(facecolor="white", alpha=0.7, edgecolor="none"))
    for text in [] if args.instances else flat.labels:
        if text.texttype == 5:
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center",
                          rotation=90 if text.text.startswith("cfb") else 0)
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
