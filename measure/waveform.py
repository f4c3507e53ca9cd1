import numpy as np

from . import MeasureError


def midlevel(values):
    return 0.5 * (values.min() + values.max())


def crossings(time, values, level):
    """Interpolated instants where values cross level, and whether each one rises."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    return instants, above[index + 1]


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sample at {instants.max() * 1e9:.3f} ns lies outside the data")
    return np.interp(instants, time, values)


def window(time, values, start, stop):
    """Samples from start to stop, with interpolated points at both ends."""
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    return instants, np.interp(instants, time, values)


def window_mean(time, values, start, stop):
    instants, samples = window(time, values, start, stop)
    return np.trapezoid(samples, instants) / (stop - start)


def window_span(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return samples.max() - samples.min()
