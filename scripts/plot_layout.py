#!/usr/bin/env python3
"""Plot of a GDS cell's main layers, for the docs."""

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, datatype, colour, opacity, from bottom to top
LAYERS = [
    ("deep n-well", 64, 18, "#b0b0b0", 0.35),
    ("n-well", 64, 20, "#c8b46e", 0.45),
    ("diffusion", 65, 20, "#3c9a3c", 0.7),
    ("tap", 65, 44, "#7ac87a", 0.7),
    ("poly", 66, 20, "#c0392b", 0.8),
    ("local interconnect", 67, 20, "#8e6fd1", 0.45),
    ("metal 1", 68, 20, "#3a7bd5", 0.45),
    ("metal 2", 69, 20, "#e67e22", 0.45),
    ("metal 3", 70, 20, "#17a2b8", 0.4),
    ("MIM", 89, 44, "#222222", 0.5),
    ("metal 4", 71, 20, "#d35d9b", 0.35),
]


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    polygons = []
    for polygon in region.each():
        # a ring (a tap ring, say) would fill its hole if drawn by its hull alone
        hull = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.resolved_holes().each_point_hull()]
        polygons.append(hull)
    return polygons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {args.gds} has {len(tops)} top cells")
    cell = tops[0]
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(7, 7 * box.height() / box.width() + 0.6), dpi=110)
    drawn = 0
    for name, layer, datatype, colour, alpha in LAYERS:
        polygons = shapes(layout, cell, layer, datatype)
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
            drawn += len(polygons)
    if drawn == 0:
        raise SystemExit(f"plot_layout: nothing to draw in {cell.name}")

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or f"{cell.name}, {box.width():.0f} um by {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
