import subprocess
import sys

import numpy as np
import pytest

from cases import synthetic
from cases.synthetic import LSB, VCM, Step, column_samples, column_waves, settle_waves
from conftest import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parsed(stdout):
    results = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        results[name] = float(value)
    return results


def test_column_prints_every_figure(raw_of):
    levels = VCM - np.arange(17) * LSB
    levels[9] -= 0.6 * LSB
    done = run("column", raw_of(column_waves(column_samples(0x00F0, levels=levels))), "--pattern", "00F0")
    assert done.returncode == 0 and done.stderr == ""
    results = parsed(done.stdout)
    assert list(results)[:4] == ["read_errors", "count_errors", "errors", "inl_lsb"]
    assert {"history_lsb", "step_mv", "offset_mv"} <= set(results)
    assert [name for name in results if name.startswith("level_")] == [f"level_{n:02d}" for n in range(17)]
    assert results["count_errors"] == 2 and results["errors"] == 2
    assert results["inl_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert results["level_09"] == pytest.approx(VCM - 9.6 * LSB, abs=1e-6)


def test_settle_prints_the_worse_edge(raw_of):
    done = run("settle", raw_of(settle_waves([Step(True, 1e-9), Step(False, 2e-9)])))
    assert done.returncode == 0
    results = parsed(done.stdout)
    assert list(results)[:3] == ["settle_rise_ns", "settle_fall_ns", "settle_ns"]
    assert "tail_lsb" in results
    assert results["settle_ns"] == results["settle_fall_ns"] > results["settle_rise_ns"]


def test_tester_options(raw_of):
    levels = 0.80 - np.arange(17) * 0.030
    path = raw_of(synthetic.tester_waves(levels))
    assert parsed(run("tester", path).stdout)["miscoded"] > 0
    done = run("tester", path, "--vcm", "0.80", "--lsb", "0.030")
    assert done.returncode == 0
    assert parsed(done.stdout)["miscoded"] == 0


@pytest.mark.parametrize("arguments", [
    ["column", "{missing}", "--pattern", "FFFF"],
    ["column", "{truncated}", "--pattern", "FFFF"],
    ["column", "{garbled}", "--pattern", "FFFF"],
    ["column", "{tester}", "--pattern", "FFFF"],
    ["column", "{column}", "--pattern", "1FFFF"],
    ["column", "{column}", "--pattern", "xyz"],
    ["column", "{column}"],
    ["settle", "{column}"],
    ["tester", "{column}"],
    ["scope", "{column}"],
    [],
], ids=["missing file", "truncated file", "garbled file", "wrong vectors", "wide pattern", "bad pattern", "no pattern",
        "settle vectors", "tester vectors", "unknown command", "no command"])
def test_failure_is_one_line_and_no_figures(raw_of, tmp_path, arguments):
    paths = {
        "missing": tmp_path / "absent.raw",
        "column": raw_of(column_waves(column_samples(0)), "column.raw"),
        "tester": raw_of(synthetic.tester_waves(VCM - np.arange(17) * LSB), "tester.raw"),
        "truncated": tmp_path / "truncated.raw",
        "garbled": tmp_path / "garbled.raw",
    }
    data = paths["column"].read_bytes()
    paths["truncated"].write_bytes(data[:len(data) * 2 // 3])
    paths["garbled"].write_bytes(data.replace(b"Variables:\n", b"Variables\n"))
    done = run(*(argument.format(**paths) for argument in arguments))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("measure: ")


def test_unsettled_step_prints_nothing(raw_of):
    done = run("settle", raw_of(settle_waves([Step(True, 1e-9), Step(False, 200e-9, hold=200e-9)])))
    assert done.returncode != 0 and done.stdout == ""
    assert "still moves" in done.stderr


SETTLE_DECK = """\
settle of an rc step
Vx x0 0 pwl(0 0 20n 0 20.1n 1.2 1120n 1.2 1120.1n 0)
Vd drive 0 pwl(0 0.85 20n 0.85 20.1n 0.25 1120n 0.25 1120.1n 0.85)
R1 drive out 1k
C1 out 0 2p
.control
set num_threads=1
tran 10p 1320n
write settle.raw v(out) v(x0)
.endc
.end
"""


def test_settle_on_a_real_ngspice_file(tmp_path):
    (tmp_path / "settle.sp").write_text(SETTLE_DECK)
    simulated = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=60)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr

    done = run("settle", tmp_path / "settle.raw")
    assert done.returncode == 0, done.stderr
    expected = 2 * np.log(0.6 / (0.25 * LSB))
    results = parsed(done.stdout)
    assert results["settle_rise_ns"] == pytest.approx(expected, rel=5e-3)
    assert results["settle_fall_ns"] == pytest.approx(expected, rel=5e-3)
    assert results["tail_lsb"] == pytest.approx(0, abs=1e-4)
