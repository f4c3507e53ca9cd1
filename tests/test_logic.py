import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = """\
sequencer_bench: 1390.0 ns: count 1: strobe high with activations 0000000000000000 and reset_column 0
sequencer_bench: 1820.0 ns: count 2: strobe high with activations 0000000000000000 and reset_column 0
failures = 2
benches/sequencer_bench.sv:256: $finish called at 8040000 (1ps)
"""

FATAL = """\
FATAL: benches/sequencer_bench.sv:227: sequencer_bench: done not seen within 2000 clocks
       Time: 19995000  Scope: sequencer_bench
"""


def test_known_good_output():
    assert logic.figure(GOOD, "failures") == 2
    assert logic.figure("unknowns = 0\n", "unknowns") == 0
    assert logic.failed_run(GOOD) is None


@pytest.mark.parametrize("line", ["failures = two", "failures=2", "failures = 2 of 17", "failures = -1", "failures ="])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.figure(GOOD.replace("failures = 2", line), "failures")


def test_missing_line_fails():
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        logic.figure(GOOD.replace("failures = 2\n", ""), "failures")
    with pytest.raises(logic.BenchError, match="no 'unknowns = N' line"):
        logic.figure(GOOD, "unknowns")


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError, match="2 lines give failures"):
        logic.figure(GOOD + "failures = 0\n", "failures")


def test_fatal_is_seen():
    assert logic.failed_run(FATAL).startswith("FATAL: benches/sequencer_bench.sv:227")
