#!/usr/bin/env python3
"""MIM rule capm.10 on a GDS: no edge of poly, li, metal 1, diffusion, tap or n-well under capm."""

import argparse
import sys

import klayout.db as db

CAPM = (89, 44)

# drawing and pin purposes, as the kit's full deck reads them (labels and vias left out)
LAYERS = {
    "nwell": [(64, 20)],
    "diff": [(65, 20)],
    "tap": [(65, 44)],
    "poly": [(66, 20), (66, 16)],
    "li": [(67, 20), (67, 16)],
    "m1": [(68, 20), (68, 16)],
}


def region(layout, cell, pairs):
    merged = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            merged += db.Region(cell.begin_shapes_rec(index))
    return merged.merged()


def markers(path, cell_name=None):
    layout = db.Layout()
    layout.read(path)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SystemExit(f"check_capm: no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"check_capm: {path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    capm = region(layout, cell, [CAPM])
    if capm.is_empty():
        raise SystemExit(f"check_capm: no capm in {cell.name}, nothing to check")

    found = {}
    for name, pairs in LAYERS.items():
        edges = (capm & region(layout, cell, pairs)).edges() - capm.edges()
        found[name] = [edge for edge in edges.each()]
    return cell.name, layout.dbu, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    cell, dbu, found = markers(args.gds, args.cell)
    total = 0
    for name, edges in found.items():
        for edge in edges[:5]:
            box = edge.bbox()
            print(f"capm.10 {name} edge under capm at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                  f" to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        total += len(edges)
    print(f"capm_10_markers = {total}")
    print(f"capm.10 on {cell}: {'clean' if total == 0 else 'FAILED'}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
