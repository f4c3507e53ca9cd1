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
    if not 0 < feedback_ff < col_total_ff:
        raise MeasureError(f"Cf of {feedback_ff:g} fF does not lie between 0 and COL's total of {col_total_ff:g} fF")
    return 10 ** (gain_db / 20) * feedback_ff / col_total_ff


def settling_constant(crossover_hz, margin_deg):
    """Slowest closed-loop time constant of a loop with one pole at DC and a second pole p2.

    With T(s) = K/(s (1 + s/p2)), the closed loop has s^2 + p2 s + K p2 = 0. p2 follows from
    the phase margin, p2 = wc tan(PM), and K from |T(j wc)| = 1. Complex poles decay at p2/2."""
    if crossover_hz <= 0 or not 0 < margin_deg < 90:
        raise MeasureError(f"crossover {crossover_hz:g} Hz and margin {margin_deg:g} deg give no two-pole loop")
    crossover = 2 * math.pi * crossover_hz
    second_pole = crossover * math.tan(math.radians(margin_deg))
    gain = crossover * math.hypot(1, crossover / second_pole)
    discriminant = second_pole ** 2 - 4 * gain * second_pole
    if discriminant < 0:
        slowest = second_pole / 2
    else:
        slowest = (second_pole - math.sqrt(discriminant)) / 2
    return 1 / slowest


def parameters(network, gain, loop, offset):
    """The model's four parameters from the figures of the network, gain, loop and offset runs."""
    step_v, feedback_ff = step_per_count(network["unit_fc"], network["feedback_fc"], network["swing_v"])
    loops = loop_gain(gain["gain_055_db"], feedback_ff, network["col_total_ff"])
    settling = max(settling_constant(crossover, margin) for crossover, margin in loop)
    return {
        "step_per_count_v": step_v,
        "offset_v": offset["offset_mv"] * 1e-3,
        "loop_gain": loops,
        "settling_ns": settling * 1e9,
        "feedback_ff": feedback_ff,
        "col_total_ff": network["col_total_ff"],
    }


def loop_points(text, source):
    """(crossover in Hz, margin in deg) of each level that the loop bench echoes."""
    points = [(float(crossover), float(margin)) for margin, crossover in
              re.findall(r"phase margin (\S+) deg, crossover (\S+) Hz", text)]
    if not points:
        raise MeasureError(f"{source}: no crossover")
    return points


def model_levels(text, counts, source):
    """The model's level_NN lines, in volts."""
    names = [f"level_{count:02d}" for count in range(counts)]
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
    return "".join(f"{name} {values[name]:.9g}\n" for name in ["step_per_count_v", "offset_v", "loop_gain", "settling_ns"])
