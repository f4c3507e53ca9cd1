import numpy as np

from . import MeasureError
from .waveform import crossings, midlevel, value_at, window, window_mean, window_span

VCM = 0.85
LSB = 0.0375
BAND_LSB = 0.25
ROWS = 16
COUNTS = 17

# The second pass over the counts: every count follows one far from it, 0 right after 16.
SCRAMBLED = (16, 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)

SAMPLE_DELAY = 45e-9
SETTLED_DELAY = 1e-6
FINAL_WINDOW = 2e-9
STILL_WINDOW = 10e-9
MIN_HOLD = 100e-9
REST_TOLERANCE = 1e-3


def ideal_level(count, vcm=VCM, lsb=LSB):
    return vcm - np.asarray(count) * lsb


def endpoint_inl(levels):
    """INL of each count against the line through the first and last levels, in steps of that line."""
    levels = np.asarray(levels, dtype=float)
    last = len(levels) - 1
    step = (levels[last] - levels[0]) / last
    if step == 0:
        raise MeasureError("count 0 and count 16 levels are equal, the endpoint line has no step")
    line = levels[0] + step * np.arange(len(levels))
    return (levels - line) / step, step


def edges(time, control, name, rising):
    """Interpolated 50% crossings of one direction."""
    instants, up = crossings(time, control, midlevel(control))
    instants = instants[up == rising]
    if instants.size == 0:
        raise MeasureError(f"{name} never switches")
    return instants


def levels_table(levels):
    return {f"level_{count:02d}": float(level) for count, level in enumerate(levels)}


def column(vectors, pattern, vcm=VCM, lsb=LSB):
    """Reads and counts as OUT stands at the instants the next stage's switch opens.

    The counts are read twice, once upward and once in the SCRAMBLED order, so each count
    is seen after two different predecessors."""
    time, out = vectors["time"], vectors["v(out)"]
    opens = edges(time, vectors["v(smp)"], "v(smp)", rising=False)
    if opens.size != ROWS + 2 * COUNTS:
        raise MeasureError(f"v(smp) opens {opens.size} times, expected {ROWS + 2 * COUNTS}")
    samples = value_at(time, out, opens)
    reads, upward = samples[:ROWS], samples[ROWS:ROWS + COUNTS]
    scrambled = np.empty(COUNTS)
    scrambled[list(SCRAMBLED)] = samples[ROWS + COUNTS:]

    bits = np.array([(pattern >> row) & 1 for row in range(ROWS)])
    ideal = ideal_level(np.arange(COUNTS), vcm, lsb)
    read_errors = int(np.sum(np.abs(reads - ideal_level(bits, vcm, lsb)) > 0.5 * lsb))
    count_errors = int(np.sum(np.abs(upward - ideal) > 0.5 * lsb) + np.sum(np.abs(scrambled - ideal) > 0.5 * lsb))
    inl_upward, step = endpoint_inl(upward)
    inl_scrambled, _ = endpoint_inl(scrambled)
    worst_upward = float(np.max(np.abs(inl_upward)))
    worst_scrambled = float(np.max(np.abs(inl_scrambled)))

    return {
        "read_errors": read_errors,
        "count_errors": count_errors,
        "errors": read_errors + count_errors,
        "inl_lsb": max(worst_upward, worst_scrambled),
        "inl_upward_lsb": worst_upward,
        "inl_scrambled_lsb": worst_scrambled,
        "history_lsb": float(np.max(np.abs(upward - scrambled))) / lsb,
        "step_mv": float(abs(step)) * 1e3,
        "offset_mv": float(upward[0] - vcm) * 1e3,
        **levels_table(upward),
    }


def rest_before(time, control, start, stop, rest, tolerance):
    """Last sample in (start, stop) at which the control still sits at its rest level."""
    inside = (time > start) & (time < stop) & (np.abs(control - rest) <= tolerance)
    if not inside.any():
        raise MeasureError(f"v(x0) does not rest at {rest:.3f} V before its edge at {stop * 1e9:.3f} ns")
    return time[np.flatnonzero(inside)[-1]]


def settling_time(time, out, edge, end, final, band):
    """Time from edge to the last instant at which out lies outside final ± band."""
    instants, samples = window(time, out, edge, end)
    error = samples - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(samples) - 1:
        raise MeasureError(f"v(out) is outside the band at the end of the step at {edge * 1e9:.3f} ns")
    level = np.sign(error[k]) * band
    fraction = (level - error[k]) / (error[k + 1] - error[k])
    return instants[k] + fraction * (instants[k + 1] - instants[k]) - edge


def settle(vectors, lsb=LSB, band_lsb=BAND_LSB):
    """Settling of every edge against the level that OUT holds at the end of that step,
    and for the rising edges also the tail: OUT at the sample instant against OUT 1 us on."""
    time, out, control = vectors["time"], vectors["v(out)"], vectors["v(x0)"]
    band = band_lsb * lsb
    # Rest levels come from where the control spends its time, not from its extremes: on the
    # extracted array the plates kick X about 1.3 mV past its level through the 200 Ohm source.
    low, high = np.percentile(control, [1, 99])
    tolerance = REST_TOLERANCE * (high - low)
    instants, up = crossings(time, control, midlevel(control))

    # The final value and the stillness check end where v(x0) leaves its level for the
    # next edge, not at that edge's 50% point, because v(out) follows the plates at once.
    times = {True: [], False: []}
    tails = []
    for index, (edge, rising) in enumerate(zip(instants, up)):
        if index + 1 < len(instants):
            rest = high if rising else low
            end = rest_before(time, control, edge, instants[index + 1], rest, tolerance)
        else:
            end = time[-1]
        if end - edge < MIN_HOLD:
            raise MeasureError(f"step at {edge * 1e9:.3f} ns lasts {(end - edge) * 1e9:.1f} ns, "
                               f"under {MIN_HOLD * 1e9:.0f} ns")
        drift = window_span(time, out, end - STILL_WINDOW, end)
        if drift > 0.25 * band:
            raise MeasureError(f"v(out) still moves {drift * 1e3:.2f} mV in the last {STILL_WINDOW * 1e9:.0f} ns "
                               f"of the step at {edge * 1e9:.3f} ns")
        final = window_mean(time, out, end - FINAL_WINDOW, end)
        times[bool(rising)].append(settling_time(time, out, edge, end, final, band))
        if rising and end - edge >= SETTLED_DELAY:
            before, sampled, settled = value_at(time, out, [edge - 1e-9, edge + SAMPLE_DELAY, edge + SETTLED_DELAY])
            tails.append((abs(sampled - settled) / lsb, before - sampled, before - settled))

    if not times[True] or not times[False]:
        raise MeasureError(f"v(x0) has {len(times[True])} rising and {len(times[False])} falling edges, "
                           "needs at least one of each")
    if not tails:
        raise MeasureError(f"no rising step holds for {SETTLED_DELAY * 1e9:.0f} ns, so the tail cannot be read")
    rise, fall = float(max(times[True])), float(max(times[False]))
    tail, step_sampled, step_settled = max(tails)
    return {"settle_rise_ns": rise * 1e9, "settle_fall_ns": fall * 1e9, "settle_ns": max(rise, fall) * 1e9,
            "tail_lsb": float(tail), "step_sampled_mv": float(step_sampled) * 1e3,
            "step_settled_mv": float(step_settled) * 1e3}


def tester(vectors, vcm=VCM, lsb=LSB):
    time = vectors["time"]
    strobes = edges(time, vectors["v(strobe)"], "v(strobe)", rising=True)
    if strobes.size != COUNTS:
        raise MeasureError(f"v(strobe) rises {strobes.size} times, expected {COUNTS}")
    levels = value_at(time, vectors["v(pad)"], strobes)
    miscoded = int(np.sum(np.abs(levels - ideal_level(np.arange(COUNTS), vcm, lsb)) > 0.5 * lsb))
    return {"miscoded": miscoded, **levels_table(levels)}
