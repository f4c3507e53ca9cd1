"""Tester levels at PAD against the column bench's levels, from one sign-off run's folders."""

import re
from pathlib import Path

from . import MeasureError
from .figures import COUNTS, LSB

AGREEMENT_LSB = 0.05
LEVEL = re.compile(r"^level_(\d\d) = (\S+)$")


def read_levels(path):
    """The 17 levels that a bench's post step printed, by count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    levels = {}
    for line in path.read_text().splitlines():
        match = LEVEL.match(line.strip())
        if match:
            try:
                levels[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unreadable level line {line.strip()!r}") from None
    if sorted(levels) != list(range(COUNTS)):
        raise MeasureError(f"{path}: holds {len(levels)} of {COUNTS} levels")
    return [levels[count] for count in range(COUNTS)]


def compare(column_levels, tester_levels, lsb=LSB):
    """Tester minus column at each count, in LSB."""
    if len(column_levels) != COUNTS or len(tester_levels) != COUNTS:
        raise MeasureError(f"expected {COUNTS} levels from each bench")
    return [(tester - column) / lsb for column, tester in zip(column_levels, tester_levels)]


def compare_run(run, lsb=LSB):
    """Each corner that both benches ran in the run folder, with its differences in LSB."""
    spec = Path(run) / "spec"
    corners = sorted(path.name for path in (spec / "column").glob("*") if path.is_dir())
    if not corners:
        raise MeasureError(f"{spec / 'column'}: no corner folders")
    table = {}
    for corner in corners:
        column_levels = read_levels(spec / "column" / corner / "post.log")
        tester_levels = read_levels(spec / "tester" / corner / "post.log")
        table[corner] = compare(column_levels, tester_levels, lsb)
    return table
