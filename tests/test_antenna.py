"""The antenna bench's marker count and its failures on missing input."""

import klayout.rdb as rdb
import pytest

from layout import antenna


def report(path, items):
    database = rdb.ReportDatabase("antenna")
    cell = database.create_cell("column")
    for name, count in items.items():
        category = database.create_category(name)
        for _ in range(count):
            database.create_item(cell.rdb_id(), category.rdb_id())
    database.save(str(path))
    return path


def test_markers_counted_by_rule(tmp_path):
    path = report(tmp_path / "column_antenna.lyrdb", {"Ant.b_TopMetal1": 2, "Ant.b_TopMetal2": 1})
    assert antenna.markers(path) == {"Ant.b_TopMetal1": 2, "Ant.b_TopMetal2": 1}


def test_clean_report_counts_nothing(tmp_path):
    path = report(tmp_path / "column_antenna.lyrdb", {"Ant.b_TopMetal1": 0})
    assert antenna.markers(path) == {}


def test_missing_gds_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "nothing.gds"), "--work", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_netlist_without_drawn_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lonely A B\n.ends\n")
    with pytest.raises(antenna.AntennaError, match="no subcircuit has a layout"):
        antenna.drawn_cells(netlist, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no such netlist"):
        antenna.drawn_cells(tmp_path / "absent.spice", tmp_path)
