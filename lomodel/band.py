"""Band curves of the ring VCO: f(n, v) = I / (k (C0 + n Cu) V(I))."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import ModelError

UNITS = 15
CODES = UNITS + 1
TUNE_POINTS = (0.5, 0.9, 1.3)
CENTRE_TUNE = 0.9
# Plan margin of a fine span over one code step, so that adjacent bands overlap
OVERLAP_MARGIN = 0.005
# Band of the node-capacitance runs that the ring's edges see, above the off units' corner
EDGE_BAND_HZ = (1.5e9, 7e9)

# Bounds of the tuning plan, from the specification's coverage, KVCO and counter rows
TOP_SLOW_HZ = 1.90e9
BOTTOM_FAST_HZ = 1.70e9
KVCO_MAX_HZ = 0.288e9
KVCO_MIN_HZ = 0.048e9
OVERLAP_MIN = 0.15
COUNTER_MAX_HZ = 3.6e9


@dataclass
class Sink:
    """Sink current (A) on a grid of ring foot VS (V) by tune (V), with the sink's drain held at VS."""

    feet: np.ndarray
    tunes: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self._spline = RectBivariateSpline(self.feet, self.tunes, self.current, kx=3, ky=3)

    def __call__(self, tune, foot):
        # Take a foot found at the grid's edge by a root search as on it
        if abs(foot - self.feet[0]) < 1e-9 or abs(foot - self.feet[-1]) < 1e-9:
            foot = float(np.clip(foot, self.feet[0], self.feet[-1]))
        if not (self.feet[0] <= foot <= self.feet[-1] and self.tunes[0] <= tune <= self.tunes[-1]):
            raise ModelError(f"sink current asked at tune {tune:.3f} V, foot {foot:.3f} V, outside its grid")
        return float(self._spline(foot, tune)[0, 0])


@dataclass
class Ring:
    """Stage delay (s) and ring current (A) at codes 0 and 15, against the voltage held across the ring (V).

    middle holds code, rail, stage delay and current of one run at a middle code, which
    bends the curves between the two ends. Without it they are straight in code.
    """

    rails: np.ndarray
    delay: dict
    current: dict
    middle: tuple = None

    # Share of the current range that V(I) and the charge may be stretched beyond
    reach: float = 1.0

    def span(self):
        """Lowest and highest ring current that the fits may be used at."""
        low = min(float(values.min()) for values in self.current.values())
        high = max(float(values.max()) for values in self.current.values())
        stretch = self.reach * (high - low)
        return low - stretch, high + stretch

    def _line(self, values, current, end):
        low, high = self.span()
        if not low <= current <= high:
            raise ModelError(f"ring asked at {current * 1e3:.3f} mA, outside {low * 1e3:.3f} to {high * 1e3:.3f} mA")
        return float(np.polyval(np.polyfit(self.current[end], values, 1), current))

    def _across(self, values, current, code, measured):
        """Straight in code between the ends at this current, bent through the middle code's run."""
        low, high = (self._line(values[end], current, end) for end in (0, UNITS))
        straight = low + (high - low) * code / UNITS
        if self.middle is None:
            return straight
        middle, _, _, middle_current = self.middle
        low, high = (self._line(values[end], middle_current, end) for end in (0, UNITS))
        bend = measured - (low + (high - low) * middle / UNITS)
        return straight + bend * code * (UNITS - code) / (middle * (UNITS - middle))

    def voltage(self, current, code):
        """V(I): the ring's own voltage at a current, straight through the held runs."""
        measured = self.middle[1] if self.middle else None
        return self._across({end: self.rails for end in (0, UNITS)}, current, code, measured)

    def charge(self, current, code):
        """k (C0 + n Cu) in F: the charge per period over the ring's voltage, I T / V."""
        charges = {end: self.current[end] * 6 * self.delay[end] / self.rails for end in (0, UNITS)}
        measured = None
        if self.middle:
            _, rail, delay, middle_current = self.middle
            measured = middle_current * 6 * delay / rail
        return self._across(charges, current, code, measured)

    def frequency(self, current, code):
        return current / (self.charge(current, code) * self.voltage(current, code))


@dataclass
class Load:
    """Node capacitance of the drawn core (F) and the lumped load (fF) that each stage of the stage ring adds to reach it."""

    unit: float
    extra: dict
    core: dict


def load_from_runs(runs):
    """Unit capacitance and each stage's added load at codes 0 and 15 from the AC runs, averaged over the edge band.

    runs holds, by stage (1 to 3, the stage whose output is driven) and code, frequency, core and
    stage-ring capacitance arrays. The core's own nodes carry their wiring and, at stage 3, the
    buffer, so each stage of the stage ring gets its own lumped load.
    """
    picked = {}
    for stage, codes in runs.items():
        for code in (0, UNITS):
            run = codes[code]
            inside = (run["frequency"] >= EDGE_BAND_HZ[0]) & (run["frequency"] <= EDGE_BAND_HZ[1])
            if inside.sum() < 2:
                raise ModelError(f"stage {stage} code {code}: fewer than two AC points in the edge band")
            picked[stage, code] = (run["core"][inside].mean(), run["stage"][inside].mean())
    stages = sorted(runs)
    core = {code: float(np.mean([picked[stage, code][0] for stage in stages])) for code in (0, UNITS)}
    unit = (core[UNITS] - core[0]) / UNITS
    if unit <= 0:
        raise ModelError(f"unit capacitance {unit:.3g} F is not positive")
    extra = {stage: {code: (picked[stage, code][0] - picked[stage, code][1]) * 1e15 for code in (0, UNITS)}
             for stage in stages}
    return Load(unit=unit, extra=extra, core=core)


class BandModel:
    """Band curves from the block runs of one corner.

    The ring current I is where the sink current I(v, VS) meets the ring's own V(I), with VS
    = VDD - V(I). There f(n, v) = I / (k (C0 + n Cu) V(I)), with Cu from the AC runs, C0 the
    code-0 node capacitance that makes the period linear in n (device capacitance included)
    and k the charge per period over C0 V, about six swings.
    """

    def __init__(self, sink, ring, load, vdd):
        self.sink = sink
        self.ring = ring
        self.load = load
        self.vdd = vdd

    def current(self, code, tune):
        """Operating ring current at code and tune, from I = I(v, VDD - V(I))."""
        low, high = self.ring.span()
        foot = lambda current: self.vdd - self.ring.voltage(current, code)

        # Keep the foot inside the sink's grid
        top, bottom = self.sink.feet[-1], self.sink.feet[0]
        if foot(low) > top > foot(high):
            low = brentq(lambda current: foot(current) - top, low, high, xtol=1e-10)
        if foot(low) > bottom > foot(high):
            high = brentq(lambda current: foot(current) - bottom, low, high, xtol=1e-10)
        balance = lambda current: self.sink(tune, foot(current)) - current
        try:
            ends = balance(low), balance(high)
        except ModelError as error:
            raise ModelError(f"code {code} at {tune} V: {error}") from error
        if ends[0] * ends[1] > 0:
            raise ModelError(f"code {code} at {tune} V: no current in {low * 1e3:.3f} to {high * 1e3:.3f} mA "
                             "balances sink and ring")
        return brentq(balance, low, high, xtol=1e-10)

    def parameters(self, code, tune):
        """I (A), V and VS (V), k, C0 and Cu (F) at one point of the band plan."""
        current = self.current(code, tune)
        first, last = (self.ring.charge(current, end) for end in (0, UNITS))
        if last <= first:
            raise ModelError(f"{current * 1e3:.3f} mA: code 15 is not slower than code 0")
        unit = self.load.unit
        base = UNITS * unit * first / (last - first)
        voltage = self.ring.voltage(current, code)
        return {"current": current, "k": first / base, "c0": base, "cu": unit, "rail": voltage,
                "foot": self.vdd - voltage}

    def frequency(self, code, tune):
        """f(n, v) = I / (k (C0 + n Cu) V(I)) in Hz."""
        return self.ring.frequency(self.current(code, tune), code)

    def table(self, tunes=TUNE_POINTS):
        """Frequency (Hz) of every code at each tune point, codes down the rows."""
        return np.array([[self.frequency(code, tune) for tune in tunes] for code in range(CODES)])

    def gain_per_current(self, code, tune=CENTRE_TUNE, step=0.01):
        """df/dI (Hz/A) of the ring for a current added to the sink's own, along V(I)."""
        current = self.current(code, tune)
        delta = step * current
        return (self.ring.frequency(current + delta, code) - self.ring.frequency(current - delta, code)) / (2 * delta)


def inequalities(table):
    """Margins of the tuning plan at one corner, from a band table in Hz (codes by 0.5, 0.9, 1.3 V)."""
    centre = table[:, 1]
    r0 = centre[0] / centre[1]
    r15 = centre[-2] / centre[-1]
    span0 = table[0, -1] / table[0, 0] - 1
    span15 = table[-1, -1] / table[-1, 0] - 1
    return {
        "r0": r0,
        "band_ratio": centre[0] / centre[-1],
        "span0_pct": 100 * span0,
        "span15_pct": 100 * span15,
        "overlap0_margin_pct": 100 * (span0 - (r0 - 1) - OVERLAP_MARGIN),
        "overlap15_margin_pct": 100 * (span15 - (r15 - 1) - OVERLAP_MARGIN),
    }


@dataclass
class PlanRow:
    """One inequality of the tuning plan at one corner, as value against bound."""

    name: str
    corner: str
    value: float
    bound: float
    upper: bool
    unit: str

    @property
    def met(self):
        return self.value <= self.bound if self.upper else self.value >= self.bound


def plan_rows(corners):
    """Inequalities of the tuning plan, each at the corners it belongs to.

    corners maps a corner's name to its band table (Hz) and its capacitor corner. The slow
    rows, r0 among them, are taken where the capacitors are high, and the fast rows, B among
    them, where they are low, because B - 1 and r0 - 1 grow with the capacitor corner. The
    overlap row is taken at the nominal capacitors.
    """
    rows = []
    for corner, (table, cap) in corners.items():
        table = np.asarray(table, dtype=float)
        if table.shape != (CODES, len(TUNE_POINTS)) or not (table > 0).all():
            raise ModelError(f"{corner}: band table has shape {table.shape} or a frequency that is not positive")
        figures = inequalities(table)
        r0, ratio = figures["r0"], figures["band_ratio"]
        span0, span15 = figures["span0_pct"] / 100, figures["span15_pct"] / 100
        top = table[0, -1]
        if cap == "high":
            rows += [PlanRow("coverage_high", corner, top / 1e9, TOP_SLOW_HZ / 1e9, False, "GHz"),
                     PlanRow("coverage", corner, 100 * span0, 100 * (r0 - 1 + OVERLAP_MARGIN), False, "%"),
                     PlanRow("kvco_min", corner, table[-1, 0] * span15 / 1e9, KVCO_MIN_HZ / 1e9, False, "GHz")]
        elif cap == "low":
            rows += [PlanRow("coverage_low", corner, top / (ratio * (1 + span0)) / 1e9, BOTTOM_FAST_HZ / 1e9, True, "GHz"),
                     PlanRow("kvco_max", corner, top * span0 / (1 + span0) / 1e9, KVCO_MAX_HZ / 1e9, True, "GHz"),
                     PlanRow("counter", corner, top / 1e9, COUNTER_MAX_HZ / 1e9, True, "GHz")]
        elif cap == "nom":
            if span0 <= 0:
                raise ModelError(f"{corner}: the fine span at code 0 is not positive")
            rows.append(PlanRow("overlap", corner, (1 + span0 - r0) / span0, OVERLAP_MIN, False, ""))
        else:
            raise ModelError(f"{corner}: unknown capacitor corner {cap!r}")
    return rows


def centre_error(model_hz, core_hz):
    """Largest |model - transistors| / transistors in percent over the codes both hold, and the code."""
    codes = sorted(core_hz)
    if not codes or any(code not in model_hz for code in codes):
        raise ModelError("model and core frequencies do not cover the same codes")
    errors = {code: 100 * abs(model_hz[code] - core_hz[code]) / core_hz[code] for code in codes}
    worst = max(errors, key=errors.get)
    return errors[worst], worst
