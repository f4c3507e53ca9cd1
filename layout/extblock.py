"""Add EXTBlock over every rppd body in a GDS written by Magic, in place."""

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

HEAD_ENCLOSURE_UM = 0.18


def fail(message):
    print(f"extblock: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# EXTBlock as the kit's rppd PCell draws it: the SalBlock over the body,
# plus each contact head grown by the pSD enclosure
def missing_extblock(layout, cell):
    body = (region(layout, cell, POLYRES) & region(layout, cell, PSD)
            & region(layout, cell, SALBLOCK))
    body -= region(layout, cell, NSD) + region(layout, cell, NSD_BLOCK)
    if body.is_empty():
        return body

    # Heads only abut the body, so test against a body grown by one grid step
    touch = body.sized(1)
    heads = region(layout, cell, GATPOLY).interacting(touch)
    salblock = region(layout, cell, SALBLOCK).interacting(touch)
    grow = round(HEAD_ENCLOSURE_UM / layout.dbu)
    wanted = (salblock + heads.sized(grow)).merged()
    return wanted - region(layout, cell, EXTBLOCK)


def main():
    if len(sys.argv) != 2:
        fail("usage: extblock.py CELL.gds")
    path = sys.argv[1]
    if not os.path.exists(path):
        fail(f"{path} does not exist")
    if not os.path.isfile(path):
        fail(f"{path} is not a file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        fail(f"{path} holds no cell")

    target = layout.layer(*EXTBLOCK)
    added = 0
    cells = 0
    for cell in layout.each_cell():
        extra = missing_extblock(layout, cell)
        if extra.is_empty():
            continue
        cell.shapes(target).insert(extra)
        added += extra.count()
        cells += 1

    if added:
        layout.write(path)
    print(f"extblock: {added} shapes added in {cells} cells of {path}")


if __name__ == "__main__":
    main()
