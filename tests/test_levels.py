import subprocess
import sys

import pytest

from conftest import ROOT
from measure import MeasureError, levels
from measure.__main__ import main

LSB = 0.0375
IDEAL = [0.85 - count * LSB for count in range(17)]


def write_log(path, values, extra=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["errors = 0", *extra] + [f"level_{count:02d} = {value:.6g}" for count, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def write_run(root, corner, column, tester):
    write_log(root / "spec" / "column" / corner / "post.log", column)
    write_log(root / "spec" / "tester" / corner / "post.log", tester)


def test_known_difference_per_corner(tmp_path):
    shifted = [level + 0.02 * LSB * count for count, level in enumerate(IDEAL)]
    write_run(tmp_path, "typical", IDEAL, IDEAL)
    write_run(tmp_path, "slow_hot", IDEAL, shifted)
    table = levels.compare_run(tmp_path)
    assert sorted(table) == ["slow_hot", "typical"]
    assert table["typical"] == pytest.approx([0.0] * 17, abs=1e-4)
    assert table["slow_hot"][16] == pytest.approx(0.32, abs=1e-3)
    assert table["slow_hot"][1] == pytest.approx(0.02, abs=1e-3)


def test_sign_is_tester_minus_column(tmp_path):
    high = [level + 0.03 for level in IDEAL]
    write_run(tmp_path, "typical", IDEAL, high)
    assert levels.compare_run(tmp_path)["typical"][0] == pytest.approx(0.8, abs=1e-3)


def test_level_beyond_the_bound_fails(tmp_path, capsys):
    beyond = list(IDEAL)
    beyond[5] -= 0.06 * LSB
    write_run(tmp_path, "fast_cold", IDEAL, beyond)
    write_run(tmp_path, "typical", IDEAL, IDEAL)
    assert main(["levels", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "fast_cold" in captured.out and "count 5" in captured.out and "beyond" in captured.out
    assert "typical" in captured.out and "within" in captured.out
    assert "1 corner(s)" in captured.err


def test_slow_hot_of_the_last_run_fails(tmp_path):
    # count 16 read 0.0538 LSB high at slow_hot
    high = list(IDEAL)
    high[16] += 0.0538 * LSB
    write_run(tmp_path, "slow_hot", IDEAL, high)
    assert main(["levels", str(tmp_path)]) == 1


def test_levels_within_the_bound_pass(tmp_path, capsys):
    close = [level + 0.049 * LSB for level in IDEAL]
    write_run(tmp_path, "typical", IDEAL, close)
    assert main(["levels", str(tmp_path)]) == 0
    assert "within" in capsys.readouterr().out


def test_missing_tester_log_fails(tmp_path):
    write_log(tmp_path / "spec" / "column" / "typical" / "post.log", IDEAL)
    with pytest.raises(MeasureError, match="no such log"):
        levels.compare_run(tmp_path)


def test_missing_level_fails(tmp_path):
    write_run(tmp_path, "typical", IDEAL, IDEAL[:16])
    with pytest.raises(MeasureError, match="16 of 17"):
        levels.compare_run(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_run(tmp_path, "typical", IDEAL, IDEAL)
    log = tmp_path / "spec" / "tester" / "typical" / "post.log"
    log.write_text(log.read_text().replace("level_03 = ", "level_03 = x"))
    with pytest.raises(MeasureError):
        levels.compare_run(tmp_path)


def test_empty_run_fails(tmp_path, capsys):
    assert main(["levels", str(tmp_path)]) == 1
    assert "no corner folders" in capsys.readouterr().err


def test_make_levels_exit_status(tmp_path):
    high = list(IDEAL)
    high[16] += 0.0538 * LSB
    write_run(tmp_path, "slow_hot", IDEAL, high)
    done = subprocess.run([sys.executable, "-m", "measure", "levels", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "beyond" in done.stdout
