"""Band curves of the ring VCO: f(n, v) = I(v) / (k (C0 + n Cu))."""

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


@dataclass
class Source:
    """Ring source current (A) on a grid of rail (V) by tune (V), with the drain held at the rail."""

    rails: np.ndarray
    tunes: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self._spline = RectBivariateSpline(self.rails, self.tunes, self.current, kx=3, ky=3)

    def __call__(self, tune, rail):
        if not (self.rails[0] <= rail <= self.rails[-1] and self.tunes[0] <= tune <= self.tunes[-1]):
            raise ModelError(f"source current asked at tune {tune:.3f} V, rail {rail:.3f} V, outside its grid")
        return float(self._spline(rail, tune)[0, 0])


@dataclass
class Ring:
    """Stage delay (s) and ring current (A) at codes 0 and 15, against the held rail (V)."""

    rails: np.ndarray
    delay: dict
    current: dict

    # Stretch of the rail range that the quadratic fits may be used over
    reach: float = 0.06

    def _fit(self, values, rail):
        low, high = self.rails[0] - self.reach, self.rails[-1] + self.reach
        if not low <= rail <= high:
            raise ModelError(f"ring asked at rail {rail:.3f} V, outside {low:.3f} to {high:.3f} V")
        degree = min(2, len(self.rails) - 1)
        return float(np.polyval(np.polyfit(self.rails, values, degree), rail))

    def period(self, rail, code):
        """Ring period: six stage delays, linear in code between codes 0 and 15, as the bank is."""
        low, high = (6 * self._fit(self.delay[end], rail) for end in (0, UNITS))
        return low + (high - low) * code / UNITS

    def supply(self, rail, code):
        low, high = (self._fit(self.current[end], rail) for end in (0, UNITS))
        return low + (high - low) * code / UNITS


@dataclass
class Load:
    """Node capacitance of the drawn core (F) and the lumped load that the stage runs add to reach it."""

    unit: float
    extra: dict
    core: dict


def load_from_runs(runs, wiring_step_ff=0.0):
    """Unit capacitance and each code's added load from the AC runs, averaged over the edge band.

    runs holds, by code, frequency, core and stage capacitance arrays. wiring_step_ff is the
    wiring that a mean ring node carries beyond the core's output node, which the AC run
    measures.
    """
    picked = {}
    for code in (0, UNITS):
        run = runs[code]
        inside = (run["frequency"] >= EDGE_BAND_HZ[0]) & (run["frequency"] <= EDGE_BAND_HZ[1])
        if inside.sum() < 2:
            raise ModelError(f"code {code}: fewer than two AC points in the edge band")
        picked[code] = (run["core"][inside].mean(), run["stage"][inside].mean())
    unit = (picked[UNITS][0] - picked[0][0]) / UNITS
    if unit <= 0:
        raise ModelError(f"unit capacitance {unit:.3g} F is not positive")
    extra = {code: (core - stage) * 1e15 + wiring_step_ff for code, (core, stage) in picked.items()}
    return Load(unit=unit, extra=extra, core={code: core for code, (core, _) in picked.items()})


class BandModel:
    """Band curves from the block runs of one corner.

    The rail VR is where the source current I(v, VR) meets the ring's own current at VR.
    There f(n, v) = I / (k (C0 + n Cu)), with Cu from the AC runs, C0 the code-0 node
    capacitance that makes the period linear in n (device capacitance included) and k the
    charge per period over C0, in volts (about six rail swings).
    """

    def __init__(self, source, ring, load):
        self.source = source
        self.ring = ring
        self.load = load

    def rail(self, code, tune):
        """Operating rail at code and tune, from I(v, VR) = ring current(VR, n)."""
        low = max(self.source.rails[0], self.ring.rails[0] - self.ring.reach)
        high = min(self.source.rails[-1], self.ring.rails[-1] + self.ring.reach)
        balance = lambda rail: self.source(tune, rail) - self.ring.supply(rail, code)
        if balance(low) * balance(high) > 0:
            raise ModelError(f"code {code} at {tune} V: no rail in {low:.3f} to {high:.3f} V balances source and ring")
        return brentq(balance, low, high, xtol=1e-6)

    def parameters(self, code, tune):
        """I (A), k (V), C0 and Cu (F) and the rail (V) at one point of the band plan."""
        rail = self.rail(code, tune)
        current = self.source(tune, rail)
        first, last = self.ring.period(rail, 0), self.ring.period(rail, UNITS)
        if last <= first:
            raise ModelError(f"rail {rail:.3f} V: code 15 is not slower than code 0")
        unit = self.load.unit
        base = UNITS * unit * first / (last - first)
        return {"current": current, "k": current * first / base, "c0": base, "cu": unit, "rail": rail}

    def frequency(self, code, tune):
        """f(n, v) = I(v) / (k (C0 + n Cu)) in Hz."""
        p = self.parameters(code, tune)
        return p["current"] / (p["k"] * (p["c0"] + code * p["cu"]))

    def table(self, tunes=TUNE_POINTS):
        """Frequency (Hz) of every code at each tune point, codes down the rows."""
        return np.array([[self.frequency(code, tune) for tune in tunes] for code in range(CODES)])

    def gain_per_current(self, code, tune=CENTRE_TUNE, step=0.02):
        """df/dI (Hz/A) for a current added to the source's own at a fixed rail, from the tuning slope."""
        rail = self.rail(code, tune)
        df = self.frequency(code, tune + step) - self.frequency(code, tune - step)
        di = self.source(tune + step, rail) - self.source(tune - step, rail)
        if di <= 0:
            raise ModelError("the source current does not rise with tune")
        return df / di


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


def centre_error(model_hz, core_hz):
    """Largest |model - transistors| / transistors in percent over the codes both hold, and the code."""
    codes = sorted(core_hz)
    if not codes or any(code not in model_hz for code in codes):
        raise ModelError("model and core frequencies do not cover the same codes")
    errors = {code: 100 * abs(model_hz[code] - core_hz[code]) / core_hz[code] for code in codes}
    worst = max(errors, key=errors.get)
    return errors[worst], worst
