"""Quadrature cycle count of the whole chain in both modes."""

import sys

import numpy as np

from . import MeasureError
from .quad import OUTPUTS, edges_in, ordered_cycles
from .waves import crossings, read_wrdata


def vco_period(time, clock, start, stop, vdd):
    """Median period of the VCO clock inside one window."""
    window = (time >= start) & (time <= stop)
    clock_edges = crossings(time[window], clock[window], vdd / 2, 1)
    if len(clock_edges) < 3:
        raise MeasureError(f"the VCO clock has {len(clock_edges)} edges between {start:.3g} and {stop:.3g} s")
    return float(np.median(np.diff(clock_edges)))


def mode_cycles(time, waves, clock, start, stop, ratio, vdd):
    """Ordered I/Q cycles at the VCO rate divided by ratio, inside one window."""
    period = ratio * vco_period(time, clock, start, stop, vdd)
    i_edges, q_edges = edges_in(time, waves, start, stop)
    return ordered_cycles(i_edges, q_edges, period)


def mode_figures(time, waves, start, stop, vdd):
    """VCO frequency, output frequency and mean I-to-Q lag inside one window."""
    clock_period = vco_period(time, waves["ck"], start, stop, vdd)
    i_edges, q_edges = edges_in(time, waves, start, stop)
    if len(i_edges) < 3:
        raise MeasureError(f"only {len(i_edges)} I edges between {start:.3g} and {stop:.3g} s")
    lags = []
    for first, second in zip(i_edges[:-1], i_edges[1:]):
        inside = q_edges[(q_edges >= first) & (q_edges < second)]
        if len(inside) == 1:
            lags.append(360 * (inside[0] - first) / (second - first))
    lag = float(np.mean(lags)) if lags else float("nan")
    return 1 / clock_period, 1 / float(np.median(np.diff(i_edges))), lag


def main(argv=None):
    """Print iq_cycles, the fewer of the divide-by-2 and divide-by-4 windows."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 6:
        print("usage: python3 -m lomeas.chain WAVES VDD START2 STOP2 START4 STOP4", file=sys.stderr)
        return 2
    try:
        vdd, start2, stop2, start4, stop4 = (float(value) for value in argv[1:])
        time, waves = read_wrdata(argv[0], (*OUTPUTS, "ck"))
        by2 = mode_cycles(time, waves, waves["ck"], start2, stop2, 2, vdd)
        by4 = mode_cycles(time, waves, waves["ck"], start4, stop4, 4, vdd)
    except (ValueError, MeasureError) as problem:
        print(f"error: chain: {problem}", file=sys.stderr)
        return 1
    for mode, start, stop in (("div2", start2, stop2), ("div4", start4, stop4)):
        try:
            f_vco, f_out, lag = mode_figures(time, waves, start, stop, vdd)
        except MeasureError as problem:
            print(f"{mode}: no frequency or phase, {problem}")
            continue
        print(f"{mode}: VCO {1e-9 * f_vco:.4f} GHz, output {1e-6 * f_out:.2f} MHz, Q lags I by {lag:.2f} deg")
        print(f"vco_{mode}_ghz = {1e-9 * f_vco:.6g}")
        print(f"f_{mode}_mhz = {1e-6 * f_out:.6g}")
        if lag == lag:
            print(f"iq_lag_{mode}_deg = {lag:.6g}")
    print(f"cycles_div2 = {by2}")
    print(f"cycles_div4 = {by4}")
    print(f"iq_cycles = {min(by2, by4)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
