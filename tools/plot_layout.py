#!/usr/bin/env python3
"""Picture of the drawn core from its GDS, for doc/plots/core_layout.png."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYER COLOURS
STYLE = [((64, 20), "#c8e6c9", 1.0),   # nwell
         ((65, 20), "#7cb342", 1.0),   # diff
         ((65, 44), "#558b2f", 1.0),   # tap
         ((66, 20), "#e53935", 0.8),   # poly
         ((66, 13), "#6a1b9a", 0.6),   # resistor body
         ((67, 20), "#8d6e63", 0.45),  # li
         ((68, 20), "#1e88e5", 0.35),  # met1
         ((69, 20), "#f9a825", 0.35)]  # met2


def draw(axes, top, polygons, window, labels=True):
    x0, y0, x1, y1 = window
    for layer, colour, alpha in STYLE:
        shapes = [polygon.points for polygon in polygons
                  if (polygon.layer, polygon.datatype) == layer
                  and polygon.bounding_box()[1][0] >= x0 and polygon.bounding_box()[0][0] <= x1]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
    for label in top.labels if labels else []:
        x, y = label.origin
        if x0 <= x <= x1 and y0 <= y <= y1:
            axes.text(x, y, label.text, fontsize=6, ha="left", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.set_xlabel("um", fontsize=7)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUT.png")
    top = gdstk.read_gds(sys.argv[1]).top_level()[0]
    polygons = top.get_polygons()
    (bx0, by0), (bx1, by1) = top.bounding_box()

    figure = plt.figure(figsize=(11, 5.2), dpi=110)
    whole = figure.add_axes([0.04, 0.72, 0.94, 0.25])
    draw(whole, top, polygons, (bx0 - 2, by0 - 2, bx1 + 2, by1 + 2), labels=False)
    whole.set_title("core, whole cell", fontsize=8)
    left = figure.add_axes([0.04, 0.06, 0.44, 0.56])
    draw(left, top, polygons, (-3, by0 - 1, 31, by1 + 1))
    left.set_title("pair 1 over the ladder's first junction", fontsize=8)
    right = figure.add_axes([0.53, 0.06, 0.45, 0.56])
    draw(right, top, polygons, (bx1 - 46, by0 - 1, bx1 + 1, by1 + 1))
    right.set_title("summer, D A B B A D", fontsize=8)
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
