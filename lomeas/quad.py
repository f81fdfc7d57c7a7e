"""I/Q phase error and ordered quadrature cycles from output waveforms."""

import sys

import numpy as np

from . import MeasureError
from .waves import differential_edges, read_wrdata

OUTPUTS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")


def phases_deg(i_edges, q_edges):
    """Phase by which Q lags I, for each I period that has a Q edge inside it."""
    if len(i_edges) < 3:
        raise MeasureError(f"only {len(i_edges)} I edges, at least 3 needed")
    result = []
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        inside = q_edges[(q_edges >= start) & (q_edges < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} Q edges in the I period from {start:.4g} s")
        result.append(360 * (inside[0] - start) / (stop - start))
    return np.array(result)


def iq_error_deg(i_edges, q_edges):
    """Mean deviation of the I-to-Q lag from 90 degrees, signed (positive: Q late)."""
    return float(np.mean(phases_deg(i_edges, q_edges)) - 90)


def ordered_cycles(i_edges, q_edges, period, tolerance_deg=30):
    """I periods of the expected length whose single Q edge lags I by 90 degrees within tolerance."""
    count = 0
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        if abs((stop - start) / period - 1) > 0.1:
            continue
        inside = q_edges[(q_edges >= start) & (q_edges < stop)]
        if len(inside) == 1 and abs(360 * (inside[0] - start) / (stop - start) - 90) <= tolerance_deg:
            count += 1
    return count


def edges_in(time, waves, start, stop):
    """Rising I and Q differential edges inside a window."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s holds no samples")
    t = time[window]
    i_edges = differential_edges(t, waves["lo_ip"][window], waves["lo_in"][window])
    q_edges = differential_edges(t, waves["lo_qp"][window], waves["lo_qn"][window])
    return i_edges, q_edges


def main(argv=None):
    """Print iq_error_deg from a wrdata file of LO_IP, LO_IN, LO_QP, LO_QN and a start time."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lomeas.quad WAVES START_S", file=sys.stderr)
        return 2
    try:
        time, waves = read_wrdata(argv[0], OUTPUTS)
        i_edges, q_edges = edges_in(time, waves, float(argv[1]), time[-1])
        error = iq_error_deg(i_edges, q_edges)
        period = float(np.mean(np.diff(i_edges)))
    except (ValueError, MeasureError) as problem:
        print(f"error: quad: {problem}", file=sys.stderr)
        return 1
    print(f"{len(i_edges) - 1} I periods, output at {1e-6 / period:.2f} MHz, Q lags by {90 + error:.3f} deg")
    print(f"f_out_mhz = {1e-6 / period:.6g}")
    print(f"iq_signed_deg = {error:.6g}")
    print(f"iq_error_deg = {abs(error):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
