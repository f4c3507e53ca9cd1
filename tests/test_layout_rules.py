import random
import subprocess
import sys

import pytest

from cases import rule_layouts
from conftest import ROOT

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
           "wide_10um_space_violations", "topmetal2_wide_space_violations"]


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    results = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, equals, value = line.partition(" = ")
            assert equals, line
            results[name] = int(value)
    return results


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return rule_layouts.write_all(tmp_path_factory.mktemp("layouts"))


# layouts and the counts they must give, zero where not listed
EXPECTED = {
    "metal1_space_021": {"metal1_wide_space_violations": 1},
    "metal1_space_022": {},
    "metal1_width_030": {},
    "metal1_run_100": {},
    "metal1_run_101": {"metal1_wide_space_violations": 1},
    "metal1_notch": {"metal1_wide_space_violations": 1},
    "metal1_wide_pair": {"metal1_wide_space_violations": 1},
    "metal1_space_023": {},
    "metal1_space_021_subcell": {"metal1_wide_space_violations": 1},
    "metal2_space_023": {"metal2_5_wide_space_violations": 1},
    "metal3_space_024": {},
    "metal5_width_039": {},
    "metal4_run_100": {},
    "metal1_10um_space_059": {"wide_10um_space_violations": 1},
    "metal1_10um_space_060": {},
    "metal1_10um_width_1000": {},
    "metal1_10um_run_1000": {},
    "metal3_10um_space_059": {"wide_10um_space_violations": 1},
    "metal5_10um_space_023": {"metal2_5_wide_space_violations": 1, "wide_10um_space_violations": 1},
    "topmetal2_space_499": {"topmetal2_wide_space_violations": 1},
    "topmetal2_space_500": {},
    "topmetal2_width_500": {},
    "topmetal2_run_5000": {},
    "topmetal2_inductor": {},
    "tie_far_edge_199": {},
    "tie_far_edge_200": {},
    "tie_far_edge_201": {"lu_b_violations": 1},
    "tie_diagonal_198": {},
    "tie_diagonal_202": {"lu_b_violations": 1},
    "tie_without_contact": {"lu_b_violations": 1},
    "tie_in_nwell": {"lu_b_violations": 1},
    "nplus_in_nwell": {},
    "gate_splits_nplus": {"lu_b_violations": 2},
}


@pytest.mark.parametrize("name", EXPECTED)
def test_counts(layouts, name):
    done = run(layouts[name])
    assert done.returncode == 0 and done.stderr == "", done.stderr
    results = figures(done.stdout)
    assert list(results) == FIGURES
    assert results == {figure: EXPECTED[name].get(figure, 0) for figure in FIGURES}


def test_counts_add_up_over_files(layouts):
    names = ["tie_far_edge_201", "gate_splits_nplus", "metal1_notch", "metal5_10um_space_023", "topmetal2_space_499"]
    done = run(*(layouts[name] for name in names))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == dict(zip(FIGURES, [3, 1, 1, 1, 1]))
    assert sum(str(layouts[name]) in done.stdout for name in names) == len(names)


@pytest.mark.parametrize("case", ["missing", "random bytes", "truncated", "two top cells", "no judged shapes",
                                  "one bad file among good"])
def test_failure_prints_no_figure(layouts, tmp_path, case):
    good = layouts["metal1_space_021"]
    garbled = tmp_path / "garbled.gds"
    if case == "random bytes":
        garbled.write_bytes(random.Random(7).randbytes(4096))
    elif case == "truncated":
        data = good.read_bytes()
        garbled.write_bytes(data[:len(data) * 2 // 3])
    paths = {
        "missing": [tmp_path / "absent.gds"],
        "random bytes": [garbled],
        "truncated": [garbled],
        "two top cells": [layouts["two_tops"]],
        "no judged shapes": [layouts["unjudged"]],
        "one bad file among good": [good, tmp_path / "absent.gds", layouts["tie_far_edge_201"]],
    }[case]
    done = run(*paths)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("rules: ")


def test_netlist_names_the_layouts(layouts, tmp_path):
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    (gds_dir / "amp.gds").write_bytes(layouts["tie_far_edge_201"].read_bytes())
    (gds_dir / "spare.gds").write_bytes(layouts["gate_splits_nplus"].read_bytes())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt amp A B\nX0 A B n1 0 sg13_lv_nmos\n.ends amp\n"
                       ".SUBCKT other C\n.ends other\n")
    done = run("--netlist", netlist, gds_dir)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lu_b_violations"] == 1
    assert "amp.gds" in done.stdout and "spare.gds" not in done.stdout


@pytest.mark.parametrize("case", ["missing netlist", "no drawn subcircuit"])
def test_netlist_without_layouts_fails(tmp_path, case):
    netlist = tmp_path / "cells.spice"
    if case == "no drawn subcircuit":
        netlist.write_text(".subckt amp A B\n.ends amp\n")
    done = run("--netlist", netlist, tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("rules: ")
