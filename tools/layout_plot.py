#!/usr/bin/env python3
"""PNG of a GDS cell in the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout_plot: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"layout_plot: no layer properties at {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--top", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="part of the cell to draw, in um")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"layout_plot: no GDS at {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_properties())
    layout = view.cellview(0).layout()
    if args.top:
        cell = layout.cell(args.top)
        if cell is None:
            print(f"layout_plot: {args.gds} has no cell {args.top}", file=sys.stderr)
            return 1
        view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if args.window:
        area = db.DBox(*args.window)
    else:
        area = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * area.height() / area.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, area, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
