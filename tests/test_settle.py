import pytest

from cases.synthetic import EDGE, LSB, NS, Step, settle_waves, settling, tail
from measure import MeasureError
from measure.figures import settle
from measure.raw import read_vectors


def measured(raw_of, steps, **options):
    path = raw_of(settle_waves(steps))
    return settle(read_vectors(path, ["v(out)", "v(x0)"]), **options)


@pytest.mark.parametrize("rise_tau, fall_tau", [(3 * NS, 1 * NS), (1 * NS, 3 * NS)], ids=["slow rise", "slow fall"])
@pytest.mark.parametrize("rising_first", [True, False], ids=["rise first", "fall first"])
def test_rise_and_fall_are_told_apart(raw_of, rising_first, rise_tau, fall_tau):
    rise, fall = Step(True, rise_tau), Step(False, fall_tau)
    result = measured(raw_of, [rise, fall] if rising_first else [fall, rise])
    assert result["settle_rise_ns"] == pytest.approx(settling(rise) / NS, rel=2e-3)
    assert result["settle_fall_ns"] == pytest.approx(settling(fall) / NS, rel=2e-3)
    assert result["settle_ns"] == pytest.approx(settling(Step(True, 3 * NS)) / NS, rel=2e-3)


def test_worst_edge_of_each_direction(raw_of):
    steps = [Step(True, 1 * NS), Step(False, 1.5 * NS), Step(True, 2.5 * NS), Step(False, 0.5 * NS)]
    result = measured(raw_of, steps)
    assert result["settle_rise_ns"] == pytest.approx(settling(steps[2]) / NS, rel=2e-3)
    assert result["settle_fall_ns"] == pytest.approx(settling(steps[1]) / NS, rel=2e-3)


def test_band_option(raw_of):
    steps = [Step(True, 2 * NS), Step(False, 1 * NS)]
    result = measured(raw_of, steps, band_lsb=0.5)
    assert result["settle_rise_ns"] == pytest.approx(settling(steps[0], band=0.5 * LSB) / NS, rel=2e-3)


@pytest.mark.parametrize("steps", [
    [Step(True, 1 * NS), Step(False, 200 * NS, hold=200 * NS)],
    [Step(True, 1 * NS, ring=0.005), Step(False, 1 * NS)],
    [Step(False, 1 * NS), Step(True, 1 * NS, ring=0.004)],
], ids=["slow tail", "ringing rise", "ringing last step"])
def test_step_that_never_settles(raw_of, steps):
    with pytest.raises(MeasureError, match="still moves"):
        measured(raw_of, steps)


@pytest.mark.parametrize("steps", [
    [Step(True, 1 * NS, hold=60 * NS), Step(False, 1 * NS)],
    [Step(True, 1 * NS), Step(False, 1 * NS, hold=90 * NS)],
], ids=["short step", "data ends early"])
def test_step_too_short(raw_of, steps):
    with pytest.raises(MeasureError, match="under 100 ns"):
        measured(raw_of, steps)


@pytest.mark.parametrize("rising", [True, False])
def test_one_direction_only(raw_of, rising):
    with pytest.raises(MeasureError, match="at least one of each"):
        measured(raw_of, [Step(rising, 1 * NS)])


@pytest.mark.parametrize("slow", [2e-3, -2e-3], ids=["tail below", "tail above"])
def test_tail_against_the_settled_level(raw_of, slow):
    rise = Step(True, 1 * NS, slow=slow)
    result = measured(raw_of, [rise, Step(False, 1 * NS)])
    assert result["tail_lsb"] == pytest.approx(tail(rise) / LSB, rel=1e-2)
    assert result["step_sampled_mv"] - result["step_settled_mv"] == pytest.approx(
        1e3 * slow * (0.0 - 1.0) * (tail(rise) / abs(slow)), rel=1e-2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worse first", "worse last"])
def test_worst_tail_of_two_rising_steps(raw_of, order):
    rises = [Step(True, 1 * NS, slow=3e-3), Step(True, 1 * NS, slow=1e-3)]
    steps = [rises[order[0]], Step(False, 1 * NS), rises[order[1]], Step(False, 1 * NS)]
    result = measured(raw_of, steps)
    assert result["tail_lsb"] == pytest.approx(tail(rises[0]) / LSB, rel=1e-2)


def test_tail_needs_a_long_rising_step(raw_of):
    with pytest.raises(MeasureError, match="holds for 1000 ns"):
        measured(raw_of, [Step(True, 1 * NS, hold=500 * NS), Step(False, 1 * NS)])
