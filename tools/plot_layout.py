#!/usr/bin/env python3
"""Picture of the drawn channel from its GDS, for doc/plots/channel_layout.png."""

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
         ((69, 20), "#f9a825", 0.35),  # met2
         ((70, 20), "#8e24aa", 0.3),   # met3
         ((71, 20), "#00897b", 0.25)]  # met4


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


def placed(top, name):
    """Window of the first placement of a block in the top cell."""
    reference = next(item for item in top.references if item.cell.name == name)
    (x0, y0), (x1, y1) = reference.bounding_box()
    return x0 - 1, y0 - 1, x1 + 1, y1 + 1


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CENTROID.gds OUT.png")
    top = gdstk.read_gds(sys.argv[1]).top_level()[0]
    polygons = top.get_polygons()
    (bx0, by0), (bx1, by1) = top.bounding_box()

    figure = plt.figure(figsize=(11, 6.4), dpi=110)
    whole = figure.add_axes([0.04, 0.74, 0.94, 0.22])
    draw(whole, top, polygons, (bx0 - 2, by0 - 2, bx1 + 2, by1 + 2), labels=False)
    whole.set_title("channel, whole macro", fontsize=8)
    left = figure.add_axes([0.04, 0.06, 0.36, 0.6])
    x0, y0, x1, y1 = placed(top, "tia")
    core_y0 = placed(top, "core")[1]
    draw(left, top, polygons, (x0, core_y0, x1, y1))
    left.set_title("TIA 1 over pair 1", fontsize=8)
    right = figure.add_axes([0.45, 0.06, 0.53, 0.6])
    draw(right, top, polygons, placed(top, "trim_dac"))
    right.set_title("trim DAC", fontsize=8)
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
