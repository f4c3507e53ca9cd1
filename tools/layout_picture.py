#!/usr/bin/env python3
"""Writes a PNG of a drawn GDS, all levels shown, for the README."""

import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("layout_picture: usage: layout_picture.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = arguments
    view = lay.LayoutView()
    try:
        view.load_layout(gds)
    except RuntimeError as error:
        print(f"layout_picture: {gds}: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = 1200
    height = max(200, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"layout_picture: {png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
