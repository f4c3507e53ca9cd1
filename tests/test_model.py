import math

import numpy as np
import pytest

from measure import MeasureError, model


def test_step_from_known_charges():
    # Cu = 38 fF, Cf = 608 fF, VREF = 0.6 V, OUT stepped down by 0.6 V
    step, feedback_ff = model.step_per_count(38 * 0.6, -608 * 0.6, 0.6)
    assert feedback_ff == pytest.approx(608)
    assert step == pytest.approx(0.0375)


def test_step_catches_twice_the_feedback():
    step, _ = model.step_per_count(38 * 0.6, -2 * 608 * 0.6, 0.6)
    assert step == pytest.approx(0.01875)


def test_step_refuses_charges_of_one_sign():
    with pytest.raises(MeasureError, match="same sign"):
        model.step_per_count(38 * 0.6, 608 * 0.6, 0.6)


def test_loop_gain_is_beta_times_a0():
    assert model.loop_gain(60, 600, 1400) == pytest.approx(1000 * 600 / 1400)
    with pytest.raises(MeasureError):
        model.loop_gain(60, 1500, 1400)


def test_settling_of_a_real_pole_pair():
    # PM of 80 deg: real poles, the slow one near the crossover
    tau = model.settling_constant(20e6, 80)
    crossover = 2 * math.pi * 20e6
    second = crossover * math.tan(math.radians(80))
    gain = crossover * math.hypot(1, crossover / second)
    slow = (second - math.sqrt(second ** 2 - 4 * gain * second)) / 2
    assert tau == pytest.approx(1 / slow)
    assert 1 / (1.5 * crossover) < tau < 1 / crossover


def test_settling_of_complex_poles_is_the_envelope():
    tau = model.settling_constant(20e6, 60)
    assert tau == pytest.approx(2 / (2 * math.pi * 20e6 * math.tan(math.radians(60))))


def test_settling_refuses_a_margin_outside_the_two_pole_range():
    with pytest.raises(MeasureError):
        model.settling_constant(20e6, 95)


def test_printed_figures_and_garbled_lines():
    text = "noise\nunit_fc = 2.3e+01\nfeedback_fc =  -3.7e+02\n"
    assert model.printed_figures(text, ["unit_fc", "feedback_fc"], "net") == {"unit_fc": 23.0, "feedback_fc": -370.0}
    with pytest.raises(MeasureError, match="no swing_v"):
        model.printed_figures(text, ["unit_fc", "swing_v"], "net")
    with pytest.raises(MeasureError, match="not a number"):
        model.printed_figures("unit_fc = 2.3e+0x1\n", ["unit_fc"], "net")
    with pytest.raises(MeasureError):
        model.printed_figures("unit_fc = nan\n", ["unit_fc"], "net")


def test_loop_points_need_a_crossover():
    text = "at 0.25: phase margin 69.3 deg, crossover 2.32E+07 Hz\nat 0.55: phase margin 70.1 deg, crossover 2.30E+07 Hz\n"
    assert model.loop_points(text, "loop") == [(2.32e7, 69.3), (2.30e7, 70.1)]
    with pytest.raises(MeasureError):
        model.loop_points("Loop margin fails at 0.25 V\n", "loop")


def test_compare_finds_the_worst_count_and_sign():
    transistor = 0.85 - 0.0367 * np.arange(17)
    modelled = transistor.copy()
    modelled[16] += 0.0025
    modelled[3] -= 0.001
    error, worst, difference = model.compare(transistor, modelled)
    assert error == pytest.approx(2.5)
    assert worst == 16
    assert difference[3] == pytest.approx(-1.0)


def test_compare_refuses_a_short_model_run():
    with pytest.raises(MeasureError):
        model.compare(np.zeros(17), np.zeros(16))


def test_model_levels_from_icarus_output():
    text = "".join(f"level_{count:02d} = {0.85 - 0.0375 * count:.6f}\n" for count in range(17))
    levels = model.model_levels(text, 17, "icarus")
    assert levels[16] == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="level_16"):
        model.model_levels(text.replace("level_16", "level_x"), 17, "icarus")


def test_parameters_from_block_figures():
    network = {"col_total_ff": 1400.0, "unit_fc": 23.0, "feedback_fc": -368.0, "swing_v": 0.6}
    values = model.parameters(network, {"gain_055_db": 66.0}, [(2.3e7, 70.0), (2.2e7, 71.0)], {"offset_mv": -1.5})
    assert values["step_per_count_v"] == pytest.approx(23.0 / (368.0 / 0.6))
    assert values["offset_v"] == pytest.approx(-1.5e-3)
    assert values["loop_gain"] == pytest.approx(10 ** 3.3 * (368.0 / 0.6) / 1400)
    assert values["settling_ns"] == pytest.approx(1e9 * max(model.settling_constant(2.3e7, 70.0), model.settling_constant(2.2e7, 71.0)))
    text = model.parameter_file(values)
    assert text.splitlines()[0].startswith("step_per_count_v 0.0375")


def test_opening_levels_read_before_the_kick():
    time = np.linspace(0, 300e-9, 30001)
    control = np.where((time % 100e-9) < 55e-9, 1.2, 0.0)
    edge = (time % 100e-9 >= 55e-9) & (time % 100e-9 < 55.2e-9)
    control = np.where(edge, 1.2 * (1 - ((time % 100e-9) - 55e-9) / 0.2e-9), control)
    out = 0.85 - 0.0375 * (time // 100e-9)
    # the next stage's gate charge pulls OUT down 1 mV from 55.05 ns on
    out = out - np.where(((time % 100e-9) > 55.05e-9) & ((time % 100e-9) < 60e-9), 1e-3, 0)
    levels, opens = model.opening_levels(time, out, control, 3)
    assert levels == pytest.approx([0.85, 0.8125, 0.775], abs=1e-6)
    assert opens[0] == pytest.approx(55.01e-9, abs=2e-12)
    with pytest.raises(MeasureError, match="opens 3 times, expected 4"):
        model.opening_levels(time, out, control, 4)
