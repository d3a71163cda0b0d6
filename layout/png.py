"""PNG of the ifc_gmc layout for the design notes."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top
STYLE = [
    ((64, 20), "#b8d8b8", "nwell"),
    ((65, 20), "#2e8b57", "diff"),
    ((65, 44), "#6b8e23", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((67, 20), "#9370db", "li"),
    ((68, 20), "#4169e1", "met1"),
    ((69, 20), "#e08020", "met2"),
    ((70, 20), "#20b2aa", "met3"),
    ((89, 44), "#808080", "capm"),
    ((71, 20), "#c0a000", "met4"),
    ((72, 20), "#a0522d", "met5"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=10.0, help="figure width in inches")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(args.width, max(height, 2.0) + 0.6))
    by_layer = {}
    for polygon in top.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for layer, colour, name in STYLE:
        shapes = by_layer.get(layer, [])
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(STYLE), fontsize=7,
                frameon=False)
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um (axes in um)", fontsize=9)
    figure.savefig(args.png, dpi=160, bbox_inches="tight")


if __name__ == "__main__":
    main()
