"""Synthetic column waveforms written as ngspice binary raw files."""

from dataclasses import dataclass

import numpy as np

VCM = 0.85
LSB = 0.0375
VDD = 1.2
EDGE = 100e-12
PERIOD = 100e-9
NS = 1e-9


def write_raw(path, time, vectors, title="synthetic"):
    """Write time and vectors as a real transient plot in ngspice's binary layout."""
    names = ["time", *vectors]
    columns = [np.asarray(time, dtype="<f8")] + [np.asarray(v, dtype="<f8") for v in vectors.values()]
    lines = [
        f"Title: {title}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    with open(path, "wb") as raw:
        raw.write(("\n".join(lines) + "\n").encode())
        raw.write(np.column_stack(columns).astype("<f8").tobytes())
    return path


def sampled(knots, grid):
    """A piecewise-linear waveform, given as (time, value) knots, on a time grid."""
    times, values = np.array(knots).T
    return np.interp(grid, times, values)


def grid_with(knots, stop, step=1 * NS):
    time = np.unique(np.concatenate([np.arange(0, stop, step), [k[0] for k in knots], [stop]]))
    return time[time <= stop]


def pulse_knots(start, stop, low=0.0, high=VDD):
    return [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]


def column_waves(samples, tail=50 * NS, pedestal=0.025):
    """v(smp) opens once a cycle, and v(out) stands at its sample only from 1 ns before
    that opening to 4 ns after it, when X falls.

    Elsewhere v(out) sits one pedestal above the sample, so only a read taken at the
    opening sees the sample itself."""
    smp, out = [(0.0, 0.0)], [(0.0, VCM)]
    for cycle, sample in enumerate(samples):
        start = cycle * PERIOD
        opening = start + 55 * NS + EDGE / 2
        smp += pulse_knots(start + 10 * NS, start + 55 * NS)
        out += [(start + 5 * NS, sample + pedestal), (opening - 1.1 * NS, sample + pedestal),
                (opening - 0.9 * NS, sample), (opening + 3.9 * NS, sample),
                (opening + 4.1 * NS, sample + pedestal), (start + 95 * NS, sample + pedestal)]
    stop = (len(samples) - 1) * PERIOD + 55 * NS + tail
    time = grid_with(smp + out, stop)
    return time, {"v(out)": sampled(out, time), "v(smp)": sampled(smp, time)}


SCRAMBLED = (16, 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)


def column_samples(pattern, reads=None, levels=None, scrambled=None):
    """Ideal reads of the pattern's rows, ideal counts 0 to 16 upward, then the same counts
    in the scrambled order, with overrides given in count order."""
    bits = np.array([(pattern >> row) & 1 for row in range(16)])
    ideal_reads = VCM - bits * LSB
    ideal_levels = VCM - np.arange(17) * LSB
    levels = ideal_levels if levels is None else np.asarray(levels)
    scrambled = levels if scrambled is None else np.asarray(scrambled)
    return np.concatenate([ideal_reads if reads is None else reads, levels, scrambled[list(SCRAMBLED)]])


def tester_waves(levels, disturbance=0.03):
    """v(strobe) rises once a cycle, and v(pad) leaves its level 0.5 ns after."""
    strobe, pad = [(0.0, 0.0)], [(0.0, VCM)]
    for count, level in enumerate(levels):
        start = count * PERIOD
        rising = start + 50 * NS + EDGE / 2
        strobe += pulse_knots(start + 50 * NS, start + 60 * NS)
        pad += [(start + 5 * NS, level), (rising + 0.5 * NS, level), (rising + 1 * NS, level + disturbance)]
    time = grid_with(strobe + pad, len(levels) * PERIOD)
    return time, {"v(pad)": sampled(pad, time), "v(strobe)": sampled(strobe, time)}


@dataclass
class Step:
    rising: bool
    tau: float
    hold: float = 1100 * NS
    ring: float = 0.0
    slow: float = 0.0
    slow_tau: float = 300 * NS


FEEDTHROUGH = 0.1
RING_FREQUENCY = 50e6


def settle_waves(steps, lead=20 * NS):
    """v(x0) steps between 0 and VDD, and v(out) answers each step exponentially.

    A rising X edge takes OUT from count 0 to count 16. OUT follows the plates by
    FEEDTHROUGH of the step during the X ramp, then settles from the 50% point on."""
    departures = lead + np.concatenate([[0.0], np.cumsum([step.hold for step in steps])])
    stop = departures[-1]
    pieces = [np.arange(0, stop, 1 * NS)]
    for departure in departures[:-1]:
        pieces.append(departure + np.arange(0, 60 * NS, 10e-12))
        pieces.append(departure + np.linspace(0, EDGE, 11))
    time = np.unique(np.concatenate(pieces + [[stop]]))
    time = time[time <= stop]

    x0 = np.full(time.size, 0.0 if steps[0].rising else VDD)
    out = np.full(time.size, VCM if steps[0].rising else VCM - 16 * LSB)
    for step, departure, end in zip(steps, departures, departures[1:]):
        target = VCM - 16 * LSB if step.rising else VCM
        span = (time >= departure) & (time <= end)
        ramp = np.clip((time[span] - departure) / EDGE, 0, 1)
        x0[span] = VDD * ramp if step.rising else VDD * (1 - ramp)

        start = out[np.flatnonzero(time <= departure)[-1]]
        kick = start + FEEDTHROUGH * (target - start)
        middle = departure + EDGE / 2
        t = time[span]
        answer = target + (kick - target) * np.exp(-(t - middle) / step.tau)
        answer += step.ring * np.sin(2 * np.pi * RING_FREQUENCY * (t - middle))
        answer += step.slow * np.exp(-(t - middle) / step.slow_tau)
        before = t < middle
        answer[before] = start + (kick - start) * (t[before] - departure) / (EDGE / 2)
        out[span] = answer
    return time, {"v(out)": out, "v(x0)": x0}


def tail(step, sample=45 * NS, settled=1000 * NS):
    """OUT at the sample instant against OUT at the settled instant, both from the 50% point."""
    return abs(step.slow * (np.exp(-sample / step.slow_tau) - np.exp(-settled / step.slow_tau)))


def settling(step, band=0.25 * LSB):
    """Settling time of a step from its 50% point, from the exponential's amplitude."""
    amplitude = (1 - FEEDTHROUGH) * 16 * LSB
    return step.tau * np.log(amplitude / band)
