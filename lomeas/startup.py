"""Start-up time from enable to a full-swing, steady buffer output."""

import sys

import numpy as np

from . import MeasureError
from .waves import crossings, read_wrdata


def settle_time(time, signal, tolerance, band=None):
    """First time after which signal stays within tolerance of its final value (last 10% of the record).

    band, in volts, replaces the relative tolerance where given.
    """
    tail = signal[time >= time[0] + 0.9 * (time[-1] - time[0])]
    final = float(np.mean(tail))
    limit = band if band is not None else tolerance * max(abs(final), 1e-3)
    outside = np.nonzero(np.abs(signal - final) > limit)[0]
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


SIGNALS = ("en", "vbn", "vs", "ck", "supply", "p1", "n1")
# The ring foot sits near 0.1 V at ss_cold, so it settles within a band in volts
VS_BAND = 0.02
# Enable-low figures are read over this time before the enable edge
IDLE_WINDOW = (50e-9, 1e-9)


def idle_figures(time, waves, t_en):
    """Mean supply current in uA over the idle window, and P1 - N1 in V at its end."""
    start, stop = t_en - IDLE_WINDOW[0], t_en - IDLE_WINDOW[1]
    if start < time[0]:
        raise MeasureError(f"the record holds only {1e9 * (t_en - time[0]):.1f} ns of enable low")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the idle window holds fewer than two points")
    current = np.trapezoid(waves["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    hold = float(np.interp(stop, time, waves["p1"]) - np.interp(stop, time, waves["n1"]))
    return 1e6 * current, hold


def figures(path, vdd):
    """Start-up figures of one record, in ns from the enable edge, with the enable-low figures before it."""
    time, waves = read_wrdata(path, SIGNALS)
    enable = crossings(time, waves["en"], vdd / 2, 1)
    if len(enable) != 1:
        raise MeasureError(f"{path}: expected one enable edge, found {len(enable)}")
    t_en = float(enable[0])
    idle_ua, hold_v = idle_figures(time, waves, t_en)
    return {
        "idle_low_ua": idle_ua,
        "p1_n1_v": hold_v,
        "t_vbn_ns": (settle_time(time, waves["vbn"], 0.01) - t_en) * 1e9,
        "t_vs_ns": (settle_time(time, waves["vs"], 0, band=VS_BAND) - t_en) * 1e9,
        "t_start_ns": (clock_start(time, waves["ck"], vdd) - t_en) * 1e9,
    }


# The hold's P1 - N1 is worst where it is smallest, every other figure where it is largest
WORST = {"p1_n1_v": min}


def main(argv=None):
    """Print the worst start-up figures over records of en, vbn, vs, ck, supply current, p1 and n1."""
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
        worst = WORST.get(name, max)
        print(f"{name} = {worst(values[name] for values in runs):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
