"""Start-up time from enable to a full-swing, steady buffer output."""

import sys

import numpy as np

from . import MeasureError
from .waves import crossings, read_wrdata


def settle_time(time, signal, tolerance):
    """First time after which signal stays within tolerance of its final value (last 10% of the record)."""
    tail = signal[time >= time[0] + 0.9 * (time[-1] - time[0])]
    final = float(np.mean(tail))
    outside = np.nonzero(np.abs(signal - final) > tolerance * max(abs(final), 1e-3))[0]
    if len(outside) and outside[-1] >= len(signal) - len(tail):
        raise MeasureError("the signal has not settled by the end of the record")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def clock_start(time, clock, vdd, swing=0.9, period_tolerance=0.02):
    """First edge from which every cycle spans the swing and every period is within tolerance of the last ones."""
    rises = crossings(time, clock, vdd / 2, 1)
    if len(rises) < 6:
        raise MeasureError(f"the buffer output has only {len(rises)} rising edges")
    periods = np.diff(rises)
    final = float(np.median(periods[-4:]))
    good = []
    for start, stop in zip(rises[:-1], rises[1:]):
        cycle = clock[(time >= start) & (time <= stop)]
        full = cycle.size and cycle.max() >= swing * vdd and cycle.min() <= (1 - swing) * vdd
        good.append(bool(full) and abs((stop - start) / final - 1) <= period_tolerance)
    good = np.array(good)
    if not good[-1]:
        raise MeasureError("the last cycle of the buffer output is not steady")
    last_bad = np.nonzero(~good)[0]
    return float(rises[last_bad[-1] + 1]) if len(last_bad) else float(rises[0])


def figures(path, vdd):
    """Start-up figures of one record, in ns from the enable edge."""
    time, waves = read_wrdata(path, ("en", "vbp", "vr", "ck"))
    enable = crossings(time, waves["en"], vdd / 2, 1)
    if len(enable) != 1:
        raise MeasureError(f"{path}: expected one enable edge, found {len(enable)}")
    t_en = float(enable[0])
    return {
        "t_vbp_ns": (settle_time(time, waves["vbp"], 0.01) - t_en) * 1e9,
        "t_vr_ns": (settle_time(time, waves["vr"], 0.05) - t_en) * 1e9,
        "t_start_ns": (clock_start(time, waves["ck"], vdd) - t_en) * 1e9,
    }


def main(argv=None):
    """Print the slowest start-up figures over records of en, vbp, vr and ck."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m lomeas.startup VDD WAVES...", file=sys.stderr)
        return 2
    try:
        vdd = float(argv[0])
        runs = [figures(path, vdd) for path in argv[1:]]
    except (ValueError, MeasureError) as problem:
        print(f"error: startup: {problem}", file=sys.stderr)
        return 1
    for path, values in zip(argv[1:], runs):
        print(f"{path}: " + ", ".join(f"{name} {value:.3f}" for name, value in values.items()))
    for name in runs[0]:
        print(f"{name} = {max(values[name] for values in runs):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
