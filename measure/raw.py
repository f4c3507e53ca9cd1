import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import MeasureError

# spicelib reports through logging; keep its warnings off stderr, which carries
# exactly one line when a measurement fails.
logging.getLogger("spicelib").addHandler(logging.NullHandler())
logging.getLogger("spicelib").propagate = False


def read_vectors(path, names):
    """Return time and the named vectors of a transient raw file as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({describe(error)})") from error

    if raw.get_nr_plots() != 1:
        raise MeasureError(f"{path}: expected one complete plot, found {raw.get_nr_plots()}")
    stored = raw.get_trace_names()
    declared = raw.get_raw_property("No. Variables")
    if str(len(stored)) != declared.strip():
        raise MeasureError(f"{path}: header declares {declared} variables but lists {len(stored)}")

    by_name = {name.lower(): name for name in stored}
    vectors = {}
    for name in ["time", *names]:
        if name.lower() not in by_name:
            raise MeasureError(f"{path}: no vector {name} (file has {', '.join(stored)})")
        try:
            values = np.asarray(raw.get_trace(by_name[name.lower()]).get_wave(0))
        except Exception as error:
            raise MeasureError(f"{path}: unreadable raw file ({describe(error)})") from error
        if np.iscomplexobj(values):
            raise MeasureError(f"{path}: {name} is complex, expected a transient")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds non-finite values")
        vectors[name] = values.astype(float)

    time = vectors["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not an increasing axis")
    return vectors


def describe(error):
    text = " ".join(str(error).split())
    if isinstance(error, KeyError):
        return f"header lacks {text}"
    if "Not enough data" in text or "encountered too early" in text:
        return "truncated, the data ends before the points that the header declares"
    return f"{type(error).__name__}: {text}" if text else type(error).__name__
