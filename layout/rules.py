#!/usr/bin/env python3
"""Substrate-tie distance (LU.b) and wide-metal spacing, measured on flattened GDS layouts."""

import math
import os
import sys

import klayout.db as db

NANOMETRE = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
JUDGED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
THIN_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

TIE_REACH = 20.0

# figure, layers, width above, parallel run above, space at least (um)
SPACING_RULES = [
    ("metal1_wide_space_violations", ["Metal1"], 0.30, 1.0, 0.22),
    ("metal2_5_wide_space_violations", THIN_METALS[1:], 0.39, 1.0, 0.24),
    ("wide_10um_space_violations", THIN_METALS, 10.0, 10.0, 0.60),
    ("topmetal2_wide_space_violations", ["TopMetal2"], 5.0, 50.0, 5.0),
]
FIGURES = ["lu_b_violations"] + [rule[0] for rule in SPACING_RULES]


class LayoutError(Exception):
    pass


def nanometres(microns):
    return round(microns / NANOMETRE)


def read_layers(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells where one is needed")

    # Every region is moved onto a 1 nm grid, so the limits below hold whatever the file's unit.
    scale = db.ICplxTrans(layout.dbu / NANOMETRE)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(tops[0].begin_shapes_rec(index)).transformed(scale)

    if all(regions[name].is_empty() for name in JUDGED):
        raise LayoutError(f"{path}: no shapes on {', '.join(JUDGED)}")
    return regions


def disc(radius, sides=256):
    # Vertices are truncated toward the centre, so the disc never reaches past the radius.
    # Between vertices it falls short by under 2 nm.
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b_violations(regions):
    # LU.b: N+ Activ and substrate ties from the same layers as the kit's deck. We cut the
    # gates out of the N+ area, count only contacted ties, and count each part of N+ left
    # beyond the reach, where the deck flags whole N+ areas that no grown tie touches.
    substrate_active = regions["Activ"] - regions["NWell"] - regions["PWell_block"]
    nplus = substrate_active - regions["pSD"] - regions["nSD_block"] - regions["GatPoly"]
    ties = (substrate_active & regions["pSD"]).interacting(regions["Cont"])

    reach = ties.minkowski_sum(disc(nanometres(TIE_REACH))).merged()
    return (nplus - reach).count()


def wide_space_violations(metal, width, run, space, unchecked=None):
    # The wide part is what survives an opening by the width, so a line of exactly
    # the width vanishes. It is checked against the whole layer without shielding, because
    # the layer's own edges lie on the wide part's and would hide pairs between two wide
    # lines and across a notch.
    half = nanometres(width) // 2
    source = metal if unchecked is None else metal - unchecked
    wide = source.sized(-half).sized(half)
    pairs = metal.separation_check(wide, nanometres(space), False, db.Region.Projection, None,
                                   nanometres(run) + 1, None, False)
    return pairs.polygons().merged().count()


def measure(regions):
    counts = {"lu_b_violations": lu_b_violations(regions)}
    for figure, layers, width, run, space in SPACING_RULES:
        counts[figure] = 0
        for layer in layers:
            # TM2.bR is not checked within inductor regions
            unchecked = regions["IND"] if layer == "TopMetal2" else None
            counts[figure] += wide_space_violations(regions[layer], width, run, space, unchecked)
    return counts


def netlist_cells(netlist, gds_dir):
    # The sign-off bench names the cells through the netlist it simulates, so the figures
    # belong to the layouts that were extracted for this run.
    if not os.path.isfile(netlist):
        raise LayoutError(f"{netlist}: no such netlist")
    cells = []
    with open(netlist, errors="replace") as lines:
        for line in lines:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                cells.append(words[1])
    drawn = [os.path.join(gds_dir, f"{cell}.gds") for cell in cells
             if os.path.isfile(os.path.join(gds_dir, f"{cell}.gds"))]
    if not drawn:
        raise LayoutError(f"{netlist}: no subcircuit has a layout in {gds_dir}")
    return drawn


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--netlist":
        paths = None
    elif arguments and not arguments[0].startswith("-"):
        paths = arguments
    else:
        print("rules: usage: rules.py GDS [GDS ...] | rules.py --netlist NETLIST GDS_DIR", file=sys.stderr)
        return 2

    totals = dict.fromkeys(FIGURES, 0)
    details = []
    try:
        if paths is None:
            paths = netlist_cells(arguments[1], arguments[2])
        for path in paths:
            counts = measure(read_layers(path))
            details.append(f"{path}: " + ", ".join(f"{name.removesuffix('_violations')} {counts[name]}"
                                                     for name in FIGURES))
            for name in FIGURES:
                totals[name] += counts[name]
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line)
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
