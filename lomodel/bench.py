"""Model bench of the ring VCO."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from . import noise
from .band import CENTRE_TUNE, centre_error, inequalities, plan_rows
from .blocks import (CORE_CODES, Setup, build_model, core_deck, noise_deck, read_core, read_noise, run,
                     v2i_resistors)
from .corners import ROOT, corner_settings

NOISE_CODE = 7
# Largest change between the two windows of a core run that still counts as settled
SETTLED_PCT = 1.0


def setup_from_environment():
    """Setup of the corner that the sign-off runs this command for."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    return Setup(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                 cells=ROOT / "cells" / "lo_core.spice", vdd=float(os.environ["SIGNOFF_VDD"]),
                 folder=Path(os.environ["SIGNOFF_DIR"]))


def core_frequencies(setup, model):
    """Frequency of the whole core at codes 0, 7 and 15 at 0.9 V, from its own transient."""
    expected = {code: model.frequency(code, CENTRE_TUNE) for code in CORE_CODES}
    log = run(setup, "core", core_deck(setup, ROOT / "benches" / "band_lines.inc", expected))
    core = read_core(log)
    for code, values in core.items():
        drift = 100 * abs(values["early"] - values["frequency"]) / values["frequency"]
        if drift > SETTLED_PCT:
            raise ModelError(f"core code {code}: frequency moved {drift:.2f}% between windows, not settled")
    return core


def phase_noise(setup, model, temp_c):
    """Phase-noise estimate at code 7 and 0.9 V, its parts and the noise figures behind them."""
    resistors = v2i_resistors(setup)
    rail = model.parameters(NOISE_CODE, CENTRE_TUNE)["rail"]
    text = noise_deck(setup, rail, CENTRE_TUNE, [(width, length) for _, width, length in resistors])
    contributions, trip, stage, resistances = read_noise(run(setup, "noise", text), len(resistors))

    # Sum the tuning path by part
    names = [name for name, _, _ in resistors]
    total, parts, checks = noise.tuning_path(contributions, dict(zip(names, resistances)), temp_c)

    # Add the ring devices at the stage's switching point
    point = model.parameters(NOISE_CODE, CENTRE_TUNE)
    node_psd = float(np.mean([value ** 2 for value in stage.values()]))
    gain = model.gain_per_current(NOISE_CODE)
    estimate = noise.estimate(total, gain, node_psd, point["c0"] + NOISE_CODE * point["cu"], point["rail"])

    # Name the largest sources of the tuning path
    largest = ", ".join(f"{device} {100 * power / total:.1f}%" for device, power in noise.largest_devices(contributions))
    print(f"model: largest tuning-path noise: {largest}", flush=True)

    figures = {"tuning_noise_pa": 1e12 * total ** 0.5, "node_noise_pa": 1e12 * node_psd ** 0.5,
               "df_di_ghz_ma": gain * 1e-12, "trip_v": trip,
               "resistor_thermal_pct": 100 * sum(check["expected"] for check in checks.values()) / total}
    for part, power in parts.items():
        figures[f"share_{part.replace(' ', '_')}_pct"] = 100 * power / total
    return estimate, figures


def main():
    try:
        setup = setup_from_environment()
        temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        cap = corner_settings(corner)["cap"]
        setup.folder.mkdir(parents=True, exist_ok=True)

        # Run one simulation at a time, so that the sign-off's own job count holds
        print("model: block runs", flush=True)
        model = build_model(setup, jobs=1)
        print("model: noise runs", flush=True)
        estimate, figures = phase_noise(setup, model, temp_c)
        print("model: core runs at codes 0, 7 and 15", flush=True)
        core = core_frequencies(setup, model)

        # Compare at band centre
        model_hz = {code: model.frequency(code, CENTRE_TUNE) for code in CORE_CODES}
        error, worst = centre_error(model_hz, {code: core[code]["frequency"] for code in CORE_CODES})
        table = model.table()
        margins = inequalities(table)
        rows = plan_rows({corner: (table, cap)})
        point = model.parameters(NOISE_CODE, CENTRE_TUNE)
        rails = {code: model.parameters(code, CENTRE_TUNE)["rail"] for code in CORE_CODES}
    except ModelError as problem:
        print(f"error: model: {problem}", file=sys.stderr)
        return 1

    for code in CORE_CODES:
        print(f"f{code}_model_ghz = {model_hz[code] / 1e9:.5f}")
        print(f"f{code}_core_ghz = {core[code]['frequency'] / 1e9:.5f}")
        print(f"vring{code}_model_v = {rails[code]:.4f}")
        print(f"vring{code}_core_v = {core[code]['rail']:.4f}")
    print(f"centre_error_pct = {error:.3f}   # worst at code {worst}, model against transistors at {CENTRE_TUNE} V")
    print(f"ring_ma = {point['current'] * 1e3:.4f}   # I at code {NOISE_CODE} and {CENTRE_TUNE} V")
    print(f"k = {point['k']:.4f}")
    print(f"c0_ff = {point['c0'] * 1e15:.3f}")
    print(f"cu_ff = {point['cu'] * 1e15:.4f}")
    for name, value in margins.items():
        print(f"{name} = {value:.5g}")
    for row in rows:
        bound = "at most" if row.upper else "at least"
        verdict = "met" if row.met else "missed"
        print(f"plan_{row.name} = {row.value:.5g}   # {bound} {row.bound:.5g} {row.unit} at {row.corner}, {verdict}")
    for name, value in estimate.items():
        print(f"{name} = {value:.4g}   # estimate from .noise at operating points, not a periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}   # part of the phase-noise estimate")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
