import subprocess

import numpy as np
import pytest

from cases.synthetic import write_raw
from measure import MeasureError
from measure.raw import read_vectors

RC_DECK = """\
rc step
V1 a 0 pwl(0 0 10n 0 10.001n 1)
R1 a b 1k
C1 b 0 10p
.control
set num_threads=1
tran 0.1n 80n
write rc.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture
def rc_raw(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / "rc.raw"


def test_real_ngspice_file(rc_raw):
    vectors = read_vectors(rc_raw, ["v(a)", "V(B)"])
    time, charged = vectors["time"], vectors["V(B)"]
    assert time[0] == 0 and time[-1] == pytest.approx(80e-9)
    for instant in (20e-9, 30e-9, 50e-9):
        expected = 1 - np.exp(-(instant - 10e-9) / 10e-9)
        assert np.interp(instant, time, charged) == pytest.approx(expected, abs=2e-3)


def test_synthetic_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    written = {"v(out)": np.sin(time * 1e7), "v(x0)": np.cos(time * 1e7)}
    vectors = read_vectors(write_raw(tmp_path / "sine.raw", time, written), ["v(out)", "v(x0)"])
    assert np.array_equal(vectors["time"], time)
    assert np.array_equal(vectors["v(out)"], written["v(out)"])


def failure(path, names=("v(a)",)):
    with pytest.raises(MeasureError) as caught:
        read_vectors(path, list(names))
    message = str(caught.value)
    assert str(path) in message and "\n" not in message
    return message


def test_missing_file(tmp_path):
    assert "no such raw file" in failure(tmp_path / "absent.raw")


def test_missing_vector(rc_raw):
    message = failure(rc_raw, ["v(a)", "v(held)"])
    assert "v(held)" in message and "v(b)" in message


@pytest.mark.parametrize("edit", [
    lambda data: b"\x00\x13garbage" * 40,
    lambda data: b"",
    lambda data: data.replace(b"No. Points:", b"No. Pointz:"),
    lambda data: data.replace(b"No. Variables: 3", b"No. Variables: x"),
    lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4"),
    lambda data: data.replace(b"\t2\tv(b)\tvoltage\n", b"\t2 v(b)\n"),
    lambda data: data[:data.index(b"Variables:\n") + 20],
], ids=["binary garbage", "empty", "points field", "variable count", "variable list", "variable line", "cut header"])
def test_garbled_header(rc_raw, edit):
    rc_raw.write_bytes(edit(rc_raw.read_bytes()))
    failure(rc_raw)


@pytest.mark.parametrize("end", [
    lambda data, start: (start + len(data)) // 2,
    lambda data, start: len(data) - 8,
    lambda data, start: len(data) - 1,
], ids=["middle of the data", "one value short", "one byte short"])
def test_truncated_data(rc_raw, end):
    data = rc_raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    rc_raw.write_bytes(data[:end(data, start)])
    assert "truncated" in failure(rc_raw)


def test_more_points_declared_than_written(rc_raw):
    data = rc_raw.read_bytes()
    header, _, _ = data.partition(b"Binary:\n")
    points = int(header.split(b"No. Points:")[1].split()[0])
    rc_raw.write_bytes(data.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 1)))
    assert "truncated" in failure(rc_raw)
