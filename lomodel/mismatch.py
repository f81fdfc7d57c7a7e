"""Unit mismatch of the band banks: thermometer against binary, on the model's band curve."""

import math

import numpy as np

from . import ModelError
from .band import CODES, UNITS

# Mismatch terms of the sky130A ngspice models
MIM_SIGMA_UM = 4.7e-3        # sw_mm_cmim, relative sigma of Ca times sqrt(area in um2)
MIM_EDGE_UM = 0.15           # sw_cap_mim_dw, added to each side of the drawn MIM
NFET_SIGMA_VUM = 3.356e-3    # sw_mm_vth0_sky130_fd_pr__nfet_01v8, Vth sigma times sqrt(W L in um2)


def mim_sigma(width=1.5, length=1.5):
    """Relative sigma of one cap_mim_m3_1 of the drawn size."""
    return MIM_SIGMA_UM / math.sqrt((width + MIM_EDGE_UM) * (length + MIM_EDGE_UM))


def switch_vth_sigma(width=1.0, length=0.15):
    """Vth sigma (V) of an nfet_01v8, with the size terms that the kit multiplies into its Vth shift."""
    size = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return NFET_SIGMA_VUM / math.sqrt(width * length) * size


def switch_cap_sigma(vth_sigma, overdrive, omega_rc):
    """Relative sigma of a unit's capacitance from its switch: C / (1 + (w R C)^2) with R going as 1/overdrive."""
    return 2 * omega_rc ** 2 / (1 + omega_rc ** 2) * vth_sigma / overdrive


def unit_draws(rng, draws, units, sides, mim, switch):
    """Unit capacitance in nominal units for each draw and unit.

    A code's unit is one MIM on each side of each of the three stages, with a switch per
    stage, so the ring sees the mean of sides MIMs and of sides / 2 switches.
    """
    plates = mim * rng.standard_normal((draws, units, sides)).mean(axis=2)
    switches = switch * rng.standard_normal((draws, units, sides // 2)).mean(axis=2)
    return 1 + plates + switches


def thermometer_bank(units):
    """Capacitance of each code: code n holds the first n units."""
    return np.concatenate([np.zeros((units.shape[0], 1)), np.cumsum(units, axis=1)], axis=1)


def binary_bank(units, bits=4):
    """Capacitance of each code of a binary bank whose bit b holds 2^b of the same units."""
    if units.shape[1] < 2 ** bits - 1:
        raise ModelError(f"a {bits}-bit bank needs {2 ** bits - 1} units, got {units.shape[1]}")
    weights, start = [], 0
    for bit in range(bits):
        weights.append(units[:, start:start + 2 ** bit].sum(axis=1))
        start += 2 ** bit
    weights = np.stack(weights, axis=1)
    codes = np.arange(2 ** bits)
    selection = (codes[:, None] >> np.arange(bits)[None, :]) & 1
    return weights @ selection.T


def inverse_line(table):
    """Intercept a and slope b of 1/f = a + b n for each tune column of a band table."""
    codes = np.arange(table.shape[0])
    fits = [np.polyfit(codes, 1 / table[:, column], 1) for column in range(table.shape[1])]
    slope = np.array([fit[0] for fit in fits])
    intercept = np.array([fit[1] for fit in fits])
    if (slope <= 0).any():
        raise ModelError("the band table does not fall with code")
    return intercept, slope


def bands(table, bank):
    """Frequency of each draw, code and tune: 1/f = a + b C(n), with C in units."""
    intercept, slope = inverse_line(table)
    return 1 / (intercept[None, None, :] + slope[None, None, :] * bank[:, :, None])


def step_and_overlap(freq):
    """Frequency fall to the next code (Hz) and overlap with it as a share of the smaller fine span (%)."""
    steps = freq[:, :-1, :] - freq[:, 1:, :]
    upper, lower = freq[:, :-1, :], freq[:, 1:, :]
    span = np.minimum(upper.max(axis=2) - upper.min(axis=2), lower.max(axis=2) - lower.min(axis=2))
    if (span <= 0).any():
        raise ModelError("a band has no fine span")
    shared = np.minimum(upper.max(axis=2), lower.max(axis=2)) - np.maximum(upper.min(axis=2), lower.min(axis=2))
    return steps, 100 * shared / span


def study(table, draws=10000, seed=1, sides=6, mim=None, switch=0.0):
    """Steps and overlaps of the thermometer and binary banks over draws, from a band table in Hz."""
    if table.shape[0] != CODES:
        raise ModelError(f"band table holds {table.shape[0]} codes, not {CODES}")
    rng = np.random.default_rng(seed)
    units = unit_draws(rng, draws, UNITS, sides, mim_sigma() if mim is None else mim, switch)
    result = {}
    for name, bank in (("thermometer", thermometer_bank(units)), ("binary", binary_bank(units))):
        steps, overlaps = step_and_overlap(bands(table, bank))
        result[name] = {"steps": steps, "overlaps": overlaps}
    return result
