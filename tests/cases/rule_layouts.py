"""Small GDS layouts on either side of each limit that layout/rules.py measures."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "unused": (63, 0),
}


def line_pair(layer, width, space, run, neighbour=0.2):
    """A line along x, with a narrower neighbour above it that faces it over the run."""
    return [(layer, 0, 0, run + 4, width),
            (layer, 2, width + space, 2 + run, width + space + neighbour)]


def tie(x=0, y=0):
    return [("Activ", x, y, x + 2, y + 2),
            ("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2),
            ("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08)]


def nplus_beside_tie(far_edge):
    """An N+ area to the right of a tie, whose far edge lies far_edge um from the tie."""
    return tie() + [("Activ", 2 + far_edge - 1, 0, 2 + far_edge, 2)]


def nplus_diagonal(offset):
    """An N+ square off the tie's corner, its far corner offset um from it along x and y."""
    return tie() + [("Activ", 2 + offset - 0.5, 2 + offset - 0.5, 2 + offset, 2 + offset)]


# notch between a wide arm and a narrow arm of one polygon
NOTCH = [("Metal1", 0, 0, 0.31, 3), ("Metal1", 0, 0, 1, 0.2), ("Metal1", 0.52, 0, 0.72, 2)]

LAYOUTS = {
    "metal1_space_021": line_pair("Metal1", 0.31, 0.21, 1.1),
    "metal1_space_022": line_pair("Metal1", 0.31, 0.22, 1.1),
    "metal1_width_030": line_pair("Metal1", 0.30, 0.21, 1.1),
    "metal1_run_100": line_pair("Metal1", 0.31, 0.21, 1.0),
    "metal1_run_101": line_pair("Metal1", 0.31, 0.21, 1.01),
    "metal1_notch": NOTCH,
    "metal1_wide_pair": line_pair("Metal1", 0.31, 0.21, 1.1, neighbour=0.31),
    "metal1_space_023": line_pair("Metal1", 0.40, 0.23, 1.1),
    "metal2_space_023": line_pair("Metal2", 0.40, 0.23, 1.1),
    "metal3_space_024": line_pair("Metal3", 0.40, 0.24, 1.1),
    "metal5_width_039": line_pair("Metal5", 0.39, 0.23, 1.1),
    "metal4_run_100": line_pair("Metal4", 0.40, 0.23, 1.0),
    "metal1_10um_space_059": line_pair("Metal1", 10.01, 0.59, 10.1),
    "metal1_10um_space_060": line_pair("Metal1", 10.01, 0.60, 10.1),
    "metal1_10um_width_1000": line_pair("Metal1", 10.0, 0.59, 10.1),
    "metal1_10um_run_1000": line_pair("Metal1", 10.01, 0.59, 10.0),
    "metal3_10um_space_059": line_pair("Metal3", 10.01, 0.59, 10.1),
    "metal5_10um_space_023": line_pair("Metal5", 10.01, 0.23, 10.1),
    "topmetal2_space_499": line_pair("TopMetal2", 5.01, 4.99, 50.1, neighbour=2),
    "topmetal2_space_500": line_pair("TopMetal2", 5.01, 5.0, 50.1, neighbour=2),
    "topmetal2_width_500": line_pair("TopMetal2", 5.0, 4.99, 50.1, neighbour=2),
    "topmetal2_run_5000": line_pair("TopMetal2", 5.01, 4.99, 50.0, neighbour=2),
    "topmetal2_inductor": line_pair("TopMetal2", 5.01, 4.99, 50.1, neighbour=2) + [("IND", -1, -1, 56, 1)],
    "tie_far_edge_199": nplus_beside_tie(19.9),
    "tie_far_edge_200": nplus_beside_tie(20.0),
    "tie_far_edge_201": nplus_beside_tie(20.1),
    "tie_diagonal_198": nplus_diagonal(14.0),
    "tie_diagonal_202": nplus_diagonal(14.3),
    "tie_without_contact": [shape for shape in nplus_beside_tie(10) if shape[0] != "Cont"],
    "tie_in_nwell": nplus_beside_tie(10) + [("NWell", -1, -1, 3, 3)],
    "nplus_in_nwell": nplus_beside_tie(30) + [("NWell", 30, -1, 33, 3)],
    "gate_splits_nplus": nplus_beside_tie(32) + [("GatPoly", 33.4, -0.5, 33.6, 2.5)],
    "unjudged": [("GatPoly", 0, 0, 1, 1), ("unused", 0, 0, 1, 1)],
}

# The neighbour sits in a child cell placed twice, once beside the wide line and once far off.
SUBCELLS = {
    "metal1_space_021_subcell": ([("Metal1", 0, 0, 5.1, 0.31)],
                                 [("Metal1", 0, 0, 1.1, 0.2)], [(2, 0.52), (2, 30)]),
}


def write_gds(path, shapes, child_shapes=(), placements=(), tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    indexes = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}

    def draw(cell, boxes):
        for layer, x1, y1, x2, y2 in boxes:
            cell.shapes(indexes[layer]).insert(db.DBox(x1, y1, x2, y2))

    top = layout.create_cell("TOP")
    draw(top, shapes)
    if child_shapes:
        child = layout.create_cell("NEIGHBOUR")
        draw(child, child_shapes)
        for x, y in placements:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    for number in range(1, tops):
        draw(layout.create_cell(f"TOP{number}"), shapes)
    layout.write(str(path))
    return Path(path)


def write_all(folder):
    """Write every layout into folder and return the paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {name: write_gds(folder / f"{name}.gds", shapes) for name, shapes in LAYOUTS.items()}
    for name, (shapes, child_shapes, placements) in SUBCELLS.items():
        paths[name] = write_gds(folder / f"{name}.gds", shapes, child_shapes, placements)
    paths["two_tops"] = write_gds(folder / "two_tops.gds", LAYOUTS["metal1_space_021"], tops=2)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
