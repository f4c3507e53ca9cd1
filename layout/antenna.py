#!/usr/bin/env python3
"""Antenna markers of the kit's KLayout deck on each drawn GDS."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import LayoutError, netlist_cells  # noqa: E402

# the deck takes about 4 s on the charge amplifier; a hung run fails the bench
TIME_LIMIT = 900


class AntennaError(Exception):
    pass


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not path.is_file():
        raise AntennaError(f"{path}: the kit's DRC runner is missing")
    return path


def markers(report):
    database = rdb.ReportDatabase("")
    database.load(str(report))
    counts = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def run(gds, work, python):
    cell = gds.stem
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such file")
    folder = work / cell
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()

    command = [python, str(deck()), f"--path={gds}", f"--topcell={cell}", "--antenna_only",
               "--mp=1", f"--run_dir={folder}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"{cell}: the antenna deck ran past {TIME_LIMIT} s") from None
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AntennaError(f"{cell}: the antenna deck exited with {result.returncode}, see {folder}/deck.log")

    reports = list(folder.glob("*antenna*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{cell}: expected one antenna report in {folder}, found {len(reports)}")
    return markers(reports[0])


def drawn_cells(netlist, gds_dir):
    """Every cell with its own GDS in gds_dir inside the hierarchy of the netlist's drawn subcircuits."""
    try:
        tops = netlist_cells(str(netlist), str(gds_dir))
    except LayoutError as error:
        raise AntennaError(str(error)) from None
    found = []
    for top in tops:
        layout = db.Layout()
        layout.read(top)
        names = [layout.cell(index).name for index in layout.top_cell().called_cells()] + [Path(top).stem]
        found += [gds_dir / f"{name}.gds" for name in names if (gds_dir / f"{name}.gds").is_file()]
    return sorted(set(found))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, or the folder of GDS files with --netlist")
    parser.add_argument("--netlist", type=Path, help="the simulated netlist, whose drawn subcircuits name the cells")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/antenna")))
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", sys.executable))
    args = parser.parse_args(argv)

    total = 0
    try:
        paths = args.gds
        if args.netlist:
            if len(args.gds) != 1 or not args.gds[0].is_dir():
                raise AntennaError("with --netlist, give the one folder that holds the GDS files")
            paths = drawn_cells(args.netlist, args.gds[0])
        for gds in paths:
            counts = run(gds, args.work, args.python)
            found = sum(counts.values())
            total += found
            detail = ", ".join(f"{name} {count}" for name, count in sorted(counts.items()))
            print(f"{gds.stem}: {found} markers" + (f" ({detail})" if detail else ""))
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    print(f"antenna_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
