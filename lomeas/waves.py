"""Waveform files and edge times."""

import numpy as np

from . import MeasureError


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and one vector for each name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {', '.join(names)}, found {data.shape[1]}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not numbers")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_edges(time, plus, minus, direction=1):
    """Rising (+1) or falling (-1) zero crossings of plus minus minus."""
    return crossings(time, plus - minus, 0.0, direction)
