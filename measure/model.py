"""Parameters of the column model from block runs, and the model's levels against the transistors'."""

import math
import re

import numpy as np

from . import MeasureError
from .waveform import crossings, value_at

# The next stage's switch starts to open as its control leaves the top of its swing. Its gate
# charge kicks OUT by about 1 mV before the 50 % point, so the column's own level is read here.
OPENING_LEVEL = 0.95

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(text, names, source):
    """The named figures from ngspice's or Icarus's 'name = number' lines; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def step_per_count(unit_fc, feedback_fc, swing_v):
    """g0 = VREF Cu/Cf in V, and Cf in fF, from the charges in fC that one unit's plate step and
    an OUT step of swing_v move through COL.

    The plate rises and OUT falls, so the two charges have opposite signs."""
    if unit_fc == 0 or feedback_fc == 0 or swing_v <= 0:
        raise MeasureError("the network moved no charge, or the OUT step is not positive")
    if (unit_fc > 0) == (feedback_fc > 0):
        raise MeasureError(f"the unit's charge ({unit_fc:g} fC) and the feedback charge ({feedback_fc:g} fC) have the same sign")
    feedback_ff = abs(feedback_fc) / swing_v
    return abs(unit_fc) / feedback_ff, feedback_ff


def loop_gain(gain_db, feedback_ff, col_total_ff):
    """T0 = beta A0, with beta = Cf over COL's total capacitance with OUT held."""
    return 10 ** (gain_db / 20) * feedback_factor(feedback_ff, col_total_ff)


def feedback_factor(feedback_ff, col_total_ff):
    if not 0 < feedback_ff < col_total_ff:
        raise MeasureError(f"Cf of {feedback_ff:g} fF does not lie between 0 and COL's total of {col_total_ff:g} fF")
    return feedback_ff / col_total_ff


def two_pole_loop(crossover_hz, margin_deg):
    """Gain K (rad/s) and second pole p2 (rad/s) of T(s) = K/(s (1 + s/p2)) with the given
    crossover and phase margin: p2 = wc tan(PM), and K from |T(j wc)| = 1.

    A margin of 90 deg or more (the test loop's pad doublet can lead the phase) is taken as a
    loop with no second pole, p2 infinite and K = wc."""
    if crossover_hz <= 0 or not 0 < margin_deg < 180:
        raise MeasureError(f"crossover {crossover_hz:g} Hz and margin {margin_deg:g} deg give no two-pole loop")
    crossover = 2 * math.pi * crossover_hz
    if margin_deg >= 90:
        return crossover, math.inf
    second_pole = crossover * math.tan(math.radians(margin_deg))
    return crossover * math.hypot(1, crossover / second_pole), second_pole


def settling_constant(crossover_hz, margin_deg):
    """Slowest closed-loop time constant of a loop with one pole at DC and a second pole p2.

    With T(s) = K/(s (1 + s/p2)), the closed loop has s^2 + p2 s + K p2 = 0. Complex poles
    decay at p2/2."""
    gain, second_pole = two_pole_loop(crossover_hz, margin_deg)
    if math.isinf(second_pole):
        return 1 / gain
    discriminant = second_pole ** 2 - 4 * gain * second_pole
    if discriminant < 0:
        slowest = second_pole / 2
    else:
        slowest = (second_pole - math.sqrt(discriminant)) / 2
    return 1 / slowest


def level_key(level):
    """0.25 V -> '025', as the parameter names carry the OUT level."""
    return f"{round(level * 100):03d}"


# The OUT levels of the gain bench and of the compute and test loops, and the reset loop's one
LEVELS = (0.25, 0.55, 0.85)
RESET_LEVELS = (0.85,)
LOOP_MODES = {"compute": LEVELS, "test": LEVELS, "reset": RESET_LEVELS}

# The tester's pad load, as in the tester bench
PAD_PF = 5.0


def parameters(network, gain, loops, offset, mux_ron, slew, shape):
    """The model's parameters from the network, gain, loop, offset, mux and settle runs.

    loops holds each mode's {level: (crossover, margin)}, mux_ron the mux's on-resistance at
    LEVELS in Ohm, slew the compute-mode slopes of OUT in V/ns ('fall' and 'rise'), and shape
    the kick and slew delay of the settle run's falling edge (see fall_shape)."""
    step_v, feedback_ff = step_per_count(network["unit_fc"], network["feedback_fc"], network["swing_v"])
    beta = feedback_factor(feedback_ff, network["col_total_ff"])
    values = {
        "capacitor_ratio": step_v / network["swing_v"],
        "offset_v": offset["offset_mv"] * 1e-3,
        "feedback_factor": beta,
    }
    for level in LEVELS:
        values[f"gain_{level_key(level)}_db"] = gain[f"gain_{level_key(level)}_db"]
    for mode, levels in LOOP_MODES.items():
        points = loops[mode]
        for level in levels:
            crossover, margin = points[level]
            two_pole_loop(crossover, margin)
            values[f"crossover_{mode}_{level_key(level)}_mhz"] = crossover * 1e-6
            values[f"margin_{mode}_{level_key(level)}_deg"] = margin
    for direction in ("fall", "rise"):
        if not slew[direction] > 0:
            raise MeasureError(f"the settle run gives a {direction} slope of {slew[direction]:g} V/ns")
        values[f"slew_{direction}_v_per_ns"] = slew[direction]
    for level in LEVELS:
        values[f"mux_ron_{level_key(level)}_ohm"] = mux_ron[level]
    values["pad_pf"] = PAD_PF
    values["feedthrough_v"] = shape["feedthrough_v"]
    values["slew_delay_ns"] = shape["slew_delay_ns"]
    return values


def summary(values, network, vref):
    """Figures printed beside the parameter file: the step at the corner's VREF, T0 at 0.55 V
    and the slowest settling constant of each mode."""
    figures = {
        "step_per_count_mv": 1e3 * values["capacitor_ratio"] * vref,
        "offset_mv": 1e3 * values["offset_v"],
        "loop_gain": 10 ** (values["gain_055_db"] / 20) * values["feedback_factor"],
    }
    for mode, levels in LOOP_MODES.items():
        figures[f"settling_{mode}_ns"] = 1e9 * max(
            settling_constant(1e6 * values[f"crossover_{mode}_{level_key(level)}_mhz"],
                              values[f"margin_{mode}_{level_key(level)}_deg"]) for level in levels)
    figures["slew_fall_v_per_us"] = 1e3 * values["slew_fall_v_per_ns"]
    figures["feedthrough_mv"] = 1e3 * values["feedthrough_v"]
    figures["slew_delay_ns"] = values["slew_delay_ns"]
    figures["slew_rise_v_per_us"] = 1e3 * values["slew_rise_v_per_ns"]
    figures["mux_ron_max_ohm"] = max(values[f"mux_ron_{level_key(level)}_ohm"] for level in LEVELS)
    figures["feedback_ff"] = abs(network["feedback_fc"]) / network["swing_v"]
    figures["col_total_ff"] = network["col_total_ff"]
    return figures


def mux_resistance(levels_v, ron_ohm):
    """The mux's on-resistance at LEVELS from its sweep over OUT."""
    levels_v, ron_ohm = np.asarray(levels_v, dtype=float), np.asarray(ron_ohm, dtype=float)
    if levels_v.size < 2 or levels_v.min() > LEVELS[0] + 1e-6 or levels_v.max() < LEVELS[-1] - 1e-6:
        raise MeasureError("the mux sweep does not cover 0.25 to 0.85 V")
    if not np.all(np.isfinite(ron_ohm)) or np.any(ron_ohm <= 0):
        raise MeasureError("the mux sweep holds a resistance that is not positive")
    order = np.argsort(levels_v)
    return {level: float(np.interp(level, levels_v[order], ron_ohm[order])) for level in LEVELS}


def steepest_span(time, out, start, stop, direction, span=1e-9):
    """Largest mean slope of out over any span inside start..stop, in V/ns, taken positive in
    the given direction (-1 for a falling OUT), with the middle of that span in s."""
    grid = np.arange(start, stop - span, 0.05e-9)
    if grid.size == 0:
        raise MeasureError("the slope window is shorter than its span")
    rise = direction * (np.interp(grid + span, time, out) - np.interp(grid, time, out))
    best = int(np.argmax(rise))
    return float(rise[best] / span * 1e-9), float(grid[best] + span / 2)


# the settle bench's steps hold for 1 us; the slope is read in their first 40 ns
SLEW_WINDOW = 40e-9


def slew_rates(time, out, control):
    """Compute-mode slew of OUT from the settle run: the falling slope after the 0-to-16
    edge of X and the rising slope after the 16-to-0 edge."""
    instants, rising = crossings(time, control, 0.5 * (control.min() + control.max()))
    if not rising.any() or rising.all():
        raise MeasureError("the settle run has no rising and falling edge of X")
    up = instants[rising][0]
    down = instants[~rising][0]
    return {"fall": steepest_span(time, out, up, up + SLEW_WINDOW, -1)[0],
            "rise": steepest_span(time, out, down, down + SLEW_WINDOW, +1)[0]}


# The settle run steps every row at once. The kick through Cf peaks within a few ns of X, and
# OUT is read 0.2 ns before X to stay clear of the edge's own coupling.
SETTLE_COUNT = 16
KICK_WINDOW = 4e-9
BEFORE_EDGE = 0.2e-9


def fall_shape(time, out, control):
    """OUT's kick per count through Cf and the delay of its falling slew, from the settle run's
    0-to-16 edge of X.

    The kick is OUT's peak after the edge less OUT before it. The delay is the time from the
    edge to where the line through the steepest 1 ns of the fall crosses the peak's level,
    which is what a slew that builds up as 1 - exp(-t/delay) from the peak would give."""
    instants, rising = crossings(time, control, 0.5 * (control.min() + control.max()))
    if not rising.any():
        raise MeasureError("the settle run has no rising edge of X")
    edge = instants[rising][0]
    before = float(value_at(time, out, edge - BEFORE_EDGE))
    peak = float(np.interp(np.arange(edge, edge + KICK_WINDOW, 0.01e-9), time, out).max())
    if not peak > before:
        raise MeasureError("OUT does not rise through Cf after the settle run's edge of X")
    slope, middle = steepest_span(time, out, edge, edge + SLEW_WINDOW, -1)
    if not slope > 0:
        raise MeasureError("OUT does not fall after the settle run's edge of X")
    delay = middle - (peak - float(np.interp(middle, time, out))) / (slope * 1e9) - edge
    if not delay > 0:
        raise MeasureError(f"the settle run's slew line crosses the kick's peak {-1e9 * delay:.2f} ns before X")
    return {"feedthrough_v": (peak - before) / SETTLE_COUNT, "slew_delay_ns": float(delay * 1e9)}


LOOP_POINT = re.compile(r"^at (\S+): phase margin (\S+) deg, crossover (\S+) Hz$")
LOOP_LEVELS = re.compile(r"^\s*set\s+levels\s*=\s*\((.*)\)\s*$", re.IGNORECASE | re.MULTILINE)
LOOP_RESULT = re.compile(r"^pm_deg = (\S+)$")


def deck_levels(deck_text, source):
    """The OUT levels that a loop deck's 'set levels = ( ... )' line lists, in V."""
    found = LOOP_LEVELS.findall(deck_text)
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} 'set levels' lines, expected one")
    try:
        levels = [float(item) for item in found[0].split()]
    except ValueError:
        raise MeasureError(f"{source}: cannot read the levels {found[0].strip()!r}") from None
    if not levels:
        raise MeasureError(f"{source}: the deck lists no level")
    return levels


def loop_points(text, source, levels):
    """{level: (crossover in Hz, margin in deg)} from a loop run that finished at every level.

    A run with any 'fails' line, without its pm_deg line, or with a level missing or twice
    gives no settling constant."""
    lines = [line.strip() for line in text.splitlines()]
    failed = [line for line in lines if re.search(r"\bfails\b", line, re.IGNORECASE)]
    if failed:
        raise MeasureError(f"{source}: {failed[0]}")
    if not any(LOOP_RESULT.match(line) for line in lines):
        raise MeasureError(f"{source}: no pm_deg line, so the loop run did not finish")
    points = {}
    for line in lines:
        match = LOOP_POINT.match(line)
        if not match:
            continue
        try:
            level, margin, crossover = (float(value) for value in match.groups())
        except ValueError:
            raise MeasureError(f"{source}: cannot read {line!r}") from None
        if level in points:
            raise MeasureError(f"{source}: level {level:g} V reported twice")
        points[level] = (crossover, margin)
    missing = [level for level in levels if level not in points]
    if missing:
        raise MeasureError(f"{source}: no crossover at {', '.join(f'{level:g} V' for level in missing)}")
    extra = [level for level in points if level not in levels]
    if extra:
        raise MeasureError(f"{source}: crossover at {', '.join(f'{level:g} V' for level in extra)}, which the deck does not list")
    for level, (crossover, margin) in points.items():
        if not (math.isfinite(crossover) and math.isfinite(margin)):
            raise MeasureError(f"{source}: level {level:g} V has a non-finite crossover or margin")
    return points


def model_levels(text, counts, source, prefix="level"):
    """The model's PREFIX_NN lines, in volts."""
    names = [f"{prefix}_{count:02d}" for count in range(counts)]
    found = printed_figures(text, names, source)
    return np.array([found[name] for name in names])


def opening_levels(time, out, control, counts):
    """OUT where the control of the next stage's switch starts each falling edge."""
    low, high = control.min(), control.max()
    if high - low <= 0:
        raise MeasureError("the next stage's control never switches")
    instants, rising = crossings(time, control, low + OPENING_LEVEL * (high - low))
    opens = instants[~rising]
    if opens.size != counts:
        raise MeasureError(f"the next stage opens {opens.size} times, expected {counts}")
    return value_at(time, out, opens), opens


def compare(transistor, model):
    """Largest difference of the model from the transistors over the counts, in mV, and its count."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise MeasureError(f"{transistor.size} transistor levels against {model.size} model levels")
    difference = 1e3 * (model - transistor)
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst])), worst, difference


def parameter_file(values):
    return "".join(f"{name} {value:.9g}\n" for name, value in values.items())
