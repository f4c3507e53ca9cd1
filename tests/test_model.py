import math
import subprocess
from pathlib import Path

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


def test_settling_refuses_a_margin_outside_the_loop_range():
    with pytest.raises(MeasureError):
        model.settling_constant(20e6, 185)
    with pytest.raises(MeasureError):
        model.settling_constant(20e6, 0)


def test_margin_beyond_90_degrees_is_one_pole():
    # the test loop at slow_cold, 0.55 V, led its phase to a margin of 94.6 deg
    gain, pole = model.two_pole_loop(14.0269e6, 94.617)
    assert gain == pytest.approx(2 * math.pi * 14.0269e6)
    assert math.isinf(pole)
    assert model.settling_constant(14.0269e6, 94.617) == pytest.approx(1 / gain)


def test_printed_figures_and_garbled_lines():
    text = "noise\nunit_fc = 2.3e+01\nfeedback_fc =  -3.7e+02\n"
    assert model.printed_figures(text, ["unit_fc", "feedback_fc"], "net") == {"unit_fc": 23.0, "feedback_fc": -370.0}
    with pytest.raises(MeasureError, match="no swing_v"):
        model.printed_figures(text, ["unit_fc", "swing_v"], "net")
    with pytest.raises(MeasureError, match="not a number"):
        model.printed_figures("unit_fc = 2.3e+0x1\n", ["unit_fc"], "net")
    with pytest.raises(MeasureError):
        model.printed_figures("unit_fc = nan\n", ["unit_fc"], "net")


# The compute loop's log from the model bench at typical, less ngspice's notes, and the same
# log as a failed run prints it: the operating point at 0.25 V off its target, no pm_deg.
CASES = Path(__file__).resolve().parent / "cases"
GOOD_LOOP = (CASES / "loop_compute_typical.log").read_text()
FAILED_LOOP = (CASES / "loop_compute_failed.log").read_text()
LEVELS = [0.25, 0.55, 0.85]


def test_loop_points_of_a_finished_run():
    points = model.loop_points(GOOD_LOOP, "loop", LEVELS)
    assert points[0.25] == pytest.approx((2.32086e7, 69.2837))
    assert points[0.85] == pytest.approx((2.25264e7, 69.7689))


def test_failed_loop_run_gives_no_settling_constant():
    with pytest.raises(MeasureError, match="fails at 0.25 V"):
        model.loop_points(FAILED_LOOP, "loop", LEVELS)


def test_loop_run_needs_pm_deg():
    with pytest.raises(MeasureError, match="no pm_deg"):
        model.loop_points(GOOD_LOOP.replace("pm_deg = ", "pm = "), "loop", LEVELS)


def test_loop_run_needs_every_level():
    text = "".join(line + "\n" for line in GOOD_LOOP.splitlines() if not line.startswith("at 0.55:"))
    with pytest.raises(MeasureError, match="no crossover at 0.55 V"):
        model.loop_points(text, "loop", LEVELS)
    with pytest.raises(MeasureError, match="does not list"):
        model.loop_points(GOOD_LOOP, "loop", [0.25, 0.85])


def test_loop_level_reported_twice_fails():
    twice = GOOD_LOOP + "at 0.85: phase margin 60.0 deg, crossover 3E+07 Hz\n"
    with pytest.raises(MeasureError, match="twice"):
        model.loop_points(twice, "loop", LEVELS)


def test_deck_levels():
    assert model.deck_levels(".control\nset levels = ( 0.25 0.55 0.85 )\n.endc\n", "deck") == LEVELS
    assert model.deck_levels("set levels = ( 0.85 )\n", "deck") == [0.85]
    with pytest.raises(MeasureError):
        model.deck_levels("* no levels\n", "deck")


def test_two_pole_loop_meets_unity_at_the_crossover():
    gain, pole = model.two_pole_loop(23e6, 69.5)
    crossover = 2 * math.pi * 23e6
    assert abs(gain / (1j * crossover * (1 + 1j * crossover / pole))) == pytest.approx(1.0)
    assert pole == pytest.approx(crossover * math.tan(math.radians(69.5)))


def test_mux_resistance_at_the_levels():
    sweep = np.linspace(0.25, 0.85, 61)
    ron = 1000 + 2000 * (sweep - 0.25)
    values = model.mux_resistance(sweep, ron)
    assert values[0.55] == pytest.approx(1600)
    assert values[0.85] == pytest.approx(2200)
    with pytest.raises(MeasureError, match="cover"):
        model.mux_resistance(sweep[:30], ron[:30])


def test_slew_of_a_limited_step():
    # OUT falls at 50 V/us after X rises, rises at 80 V/us after X falls
    time = np.arange(0, 400e-9, 0.05e-9)
    control = np.where((time > 20e-9) & (time < 200e-9), 1.2, 0.0)
    fall = np.clip(0.85 - 0.05e9 * (time - 20e-9), 0.25, 0.85)
    rise = np.clip(0.25 + 0.08e9 * (time - 200e-9), 0.25, 0.85)
    out = np.where(time < 200e-9, fall, rise)
    slew = model.slew_rates(time, out, control)
    assert slew["fall"] == pytest.approx(0.05, rel=1e-3)
    assert slew["rise"] == pytest.approx(0.08, rel=1e-3)


def kicked_edge(kick, delay_ns, slew_v_per_ns=0.05):
    """A 0-to-16 edge of X at 20 ns: OUT kicks up by kick, then falls from there with a slew
    that builds up as 1 - exp(-t/delay) and stops at 0.25 V."""
    time = np.arange(0, 200e-9, 0.01e-9)
    control = np.clip((time - 20e-9) / 0.2e-9, 0, 1) * 1.2
    after = np.maximum(time - 20.1e-9, 0) * 1e9
    fall = slew_v_per_ns * (after - delay_ns * (1 - np.exp(-after / delay_ns)))
    out = np.where(time < 20.1e-9, 0.85, np.maximum(0.85 + kick - fall, 0.25))
    return time, out, control


def test_fall_shape_of_a_kicked_edge():
    shape = model.fall_shape(*kicked_edge(0.08, 1.5))
    assert shape["feedthrough_v"] == pytest.approx(0.005, rel=1e-3)
    assert shape["slew_delay_ns"] == pytest.approx(1.5, abs=0.02)


def test_fall_shape_needs_the_kick():
    with pytest.raises(MeasureError, match="does not rise"):
        model.fall_shape(*kicked_edge(0.0, 1.5))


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


def block_figures():
    network = {"col_total_ff": 1400.0, "unit_fc": 23.0, "feedback_fc": -368.0, "swing_v": 0.6}
    gain = {"gain_025_db": 62.0, "gain_055_db": 66.0, "gain_085_db": 64.0}
    loops = {"compute": {0.25: (2.3e7, 70.0), 0.55: (2.2e7, 71.0), 0.85: (2.1e7, 72.0)},
             "test": {0.25: (1.0e7, 75.0), 0.55: (1.0e7, 75.0), 0.85: (0.9e7, 76.0)},
             "reset": {0.85: (4.0e7, 60.0)}}
    mux = {0.25: 1200.0, 0.55: 1800.0, 0.85: 1500.0}
    shape = {"feedthrough_v": 0.005, "slew_delay_ns": 1.2}
    return network, gain, loops, {"offset_mv": -1.5}, mux, {"fall": 0.05, "rise": 0.09}, shape


def test_parameters_from_block_figures():
    values = model.parameters(*block_figures())
    assert values["capacitor_ratio"] == pytest.approx(23.0 / 368.0)
    assert values["offset_v"] == pytest.approx(-1.5e-3)
    assert values["feedback_factor"] == pytest.approx((368.0 / 0.6) / 1400)
    assert values["gain_025_db"] == 62.0
    assert values["crossover_test_085_mhz"] == pytest.approx(9.0)
    assert values["margin_reset_085_deg"] == 60.0
    assert "crossover_reset_025_mhz" not in values
    assert values["slew_fall_v_per_ns"] == 0.05
    assert values["mux_ron_055_ohm"] == 1800.0
    assert values["slew_delay_ns"] == 1.2
    text = model.parameter_file(values)
    assert text.splitlines()[0].startswith("capacitor_ratio 0.0625")
    summary = model.summary(values, block_figures()[0], 0.6)
    assert summary["step_per_count_mv"] == pytest.approx(37.5)
    assert summary["settling_compute_ns"] == pytest.approx(1e9 * model.settling_constant(2.3e7, 70.0))


def test_parameters_refuse_a_flat_slew():
    figures = list(block_figures())
    figures[5] = {"fall": 0.0, "rise": 0.09}
    with pytest.raises(MeasureError, match="fall slope"):
        model.parameters(*figures)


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


def run_model_ramp(tmp_path, vref):
    root = Path(__file__).resolve().parent.parent
    binary = tmp_path / "model_ramp.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_ramp", "-o", str(binary),
                    str(root / "benches" / "model_ramp.sv"), str(root / "rtl" / "column_model.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+column_params={CASES / 'column_typical.params'}",
                          "+vdd=1.2", f"+vref={vref}", "+vcm=0.85"], check=True, capture_output=True, text=True)
    return model.model_levels(run.stdout, 17, "model_ramp")


def test_model_reads_vref_at_run_time(tmp_path):
    nominal = run_model_ramp(tmp_path, 0.6)
    low = run_model_ramp(tmp_path, 0.5)
    assert low[0] == pytest.approx(nominal[0], abs=1e-5)
    # the step follows VREF; count 16 sits near VCM - VREF = 0.35 V for VREF = 0.5 V
    assert (low[0] - low[16]) / (nominal[0] - nominal[16]) == pytest.approx(0.5 / 0.6, rel=1e-3)
    assert low[16] == pytest.approx(0.85 - 0.5, abs=0.01)
