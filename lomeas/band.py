"""Band-plan figures from the band bench's point lines."""

import re
import sys

import numpy as np

from . import MeasureError

TUNE_POINTS = (0.5, 0.9, 1.3)
CODES = 16
PERIODS = 2
CENTRE_GHZ = 1.80

_POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_RAIL = re.compile(r"^rail\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
_SINK = re.compile(r"^sink\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
# Rails at mid tune name the code alone, and the headroom point at the top of the tune adds "top"
RAIL_POINTS = {(0, 0.9): "0", (15, 0.9): "15", (0, 1.3): "0_top"}
SINK_POINT = (0, 1.3)


def _lines(text, word, pattern):
    """Code, tune and the remaining numbers of every line of the log that starts with word."""
    for line in text.splitlines():
        if not line.startswith(word):
            continue
        match = pattern.match(line.strip())
        try:
            if not match:
                raise ValueError
            yield int(match[1]), float(match[2]), [float(value) for value in match.groups()[2:]]
        except ValueError as error:
            raise MeasureError(f"garbled {word} line: {line.strip()!r}") from error


def read_points(text):
    """Frequency in GHz for each (code, tune) from 'point code vt t_first t_last t_window_end' lines."""
    table = {}
    for code, tune, (first, last, end) in _lines(text, "point", _POINT):
        if first <= 0 or last <= first or last > end:
            raise MeasureError(f"code {code} at {tune} V: the ring gave no {PERIODS} full periods in its window")
        table[(code, tune)] = PERIODS / (last - first) / 1e9
    missing = [(code, tune) for code in range(CODES) for tune in TUNE_POINTS if (code, tune) not in table]
    if missing:
        raise MeasureError(f"{len(missing)} of {CODES * len(TUNE_POINTS)} band points missing, first {missing[0]}")
    return np.array([[table[(code, tune)] for tune in TUNE_POINTS] for code in range(CODES)])


def read_rails(text):
    """Ring current in mA and rail VDD - VS in V at each rail point, from 'rail code vt current rail' lines."""
    rails = {}
    for code, tune, (current, rail) in _lines(text, "rail", _RAIL):
        if current <= 0 or rail <= 0:
            raise MeasureError(f"code {code} at {tune} V: the ring current or rail measure failed")
        rails[(code, tune)] = (1e3 * current, rail)
    missing = [point for point in RAIL_POINTS if point not in rails]
    if missing:
        raise MeasureError(f"no rail line for code {missing[0][0]} at {missing[0][1]} V")
    return rails


def read_sink(text):
    """Drain voltage and Vdsat of the sink in V at the headroom point, from 'sink code vt vds vdsat' lines."""
    sinks = {}
    for code, tune, (vds, vdsat) in _lines(text, "sink", _SINK):
        if vds <= 0 or vdsat <= 0:
            raise MeasureError(f"code {code} at {tune} V: the sink's drain or Vdsat measure failed")
        sinks[(code, tune)] = (vds, vdsat)
    if SINK_POINT not in sinks:
        raise MeasureError(f"no sink line for code {SINK_POINT[0]} at {SINK_POINT[1]} V")
    return sinks[SINK_POINT]


def coverage(freq, centre=CENTRE_GHZ):
    """Lower and upper end of the continuous range, in the union of bands, that holds centre."""
    bands = sorted((row.min(), row.max()) for row in freq)
    merged = []
    for low, high in bands:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    raise MeasureError(f"no band holds {centre} GHz")


def steps_mhz(freq):
    """Frequency fall from each code to the next, at each tune point."""
    return (freq[:-1] - freq[1:]) * 1e3


def overlaps_pct(freq):
    """Overlap of each adjacent pair of bands, as a share of the smaller band's fine span."""
    result = []
    for upper, lower in zip(freq[:-1], freq[1:]):
        span = min(upper.max() - upper.min(), lower.max() - lower.min())
        if span <= 0:
            raise MeasureError("a band has no fine-tune span")
        shared = min(upper.max(), lower.max()) - max(upper.min(), lower.min())
        result.append(100 * shared / span)
    return np.array(result)


def kvco_mhz_v(freq):
    """Fine-tune gain of each band, as the slope from the first to the last tune point."""
    return (freq[:, -1] - freq[:, 0]) * 1e3 / (TUNE_POINTS[-1] - TUNE_POINTS[0])


def figures(freq):
    """Every figure that the band bench reports. The coverage pair is left out where no band holds the centre."""
    kvco = kvco_mhz_v(freq)
    values = {}
    try:
        values["cover_lo_ghz"], values["cover_hi_ghz"] = coverage(freq)
    except MeasureError as problem:
        print(f"coverage: {problem}, so cover_lo_ghz and cover_hi_ghz are not given")
    values.update({
        "step_min_mhz": steps_mhz(freq).min(),
        "overlap_min_pct": overlaps_pct(freq).min(),
        "kvco_min_mhz_v": kvco.min(),
        "kvco_max_mhz_v": kvco.max(),
        "f0_hi_ghz": freq[0, -1],
        "f15_lo_ghz": freq[-1, 0],
        "f0_mid_ghz": freq[0, 1],
        "f7_mid_ghz": freq[7, 1],
        "f15_mid_ghz": freq[-1, 1],
        "span0_pct": 100 * (freq[0, -1] / freq[0, 0] - 1),
        "span15_pct": 100 * (freq[-1, -1] / freq[-1, 0] - 1),
        "r0": freq[0, 1] / freq[1, 1],
        "band_ratio": freq[0, 1] / freq[-1, 1],
    })
    return values


def main(argv=None):
    """Print the band figures from a run log, as name = value lines."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lomeas.band RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0], encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        freq = read_points(text)
        values = figures(freq)
        rails = read_rails(text)
        for point, name in RAIL_POINTS.items():
            values[f"i{name}_ma"], values[f"rail{name}_v"] = rails[point]
        vds, vdsat = read_sink(text)
        values.update({"sink_vds_v": vds, "sink_vdsat_v": vdsat, "sink_margin_mv": 1e3 * (vds - vdsat)})
    except (OSError, MeasureError) as error:
        print(f"error: band: {error}", file=sys.stderr)
        return 1
    for code, row in enumerate(freq):
        print(f"code {code:2d}: " + "  ".join(f"{f:.4f}" for f in row) + " GHz")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
