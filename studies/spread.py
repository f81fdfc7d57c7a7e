"""Spread breakdown of the band edges, one factor at a time away from typical."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lomeas.mismatch import read_figures  # noqa: E402
from lomodel import corners  # noqa: E402

TYPICAL = {"process": "tt", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 27}

# One factor moved at a time. The kit's signoff corners move resistors and capacitors
# together, so this study builds its own model header from the kit's parameter files.
FACTORS = [
    ("tt", {}),
    ("process ss", {"process": "ss"}),
    ("process ff", {"process": "ff"}),
    ("res high", {"res": "high"}),
    ("res low", {"res": "low"}),
    ("cap high", {"cap": "high"}),
    ("cap low", {"cap": "low"}),
    ("vdd 1.62", {"vdd": 1.62}),
    ("vdd 1.98", {"vdd": 1.98}),
    ("temp -40", {"temp": -40}),
    ("temp 85", {"temp": 85}),
]
FIGURES = ("f0_ghz", "f15_ghz", "i0_ma", "i15_ma", "vr0_v", "vr15_v")
# Same simulator settings as the sign-off's own runs on this kit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def header(process, res, cap, vdd, temp):
    """Model and corner lines of the kit for one combination of factors, with the typical pair of resistor and capacitor files."""
    return corners.header(process, vdd, temp, res, cap, rescap="res_typical__cap_typical")


def source(included):
    """A bench's include as an absolute path, with the drawn core's extracted netlist for its schematic."""
    path = (ROOT / "benches" / included).resolve()
    if path == ROOT / "cells" / "lo_core.spice":
        path = corners.EXTRACTED
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run signoff extract signoff/lo_core.toml lo_core")
    return path


def deck(bench, settings):
    """The bench with the kit header and absolute paths to the project's cells."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    body = [re.sub(r'^\.include "(.*)"', lambda m: f'.include "{source(m[1])}"', line) for line in body]
    return "\n".join([title, header(**settings), *body]) + "\n"


def run(name, moves, folder):
    """Simulate one factor and return its figures."""
    settings = dict(TYPICAL, **moves)
    work = folder / name.replace(" ", "_")
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck("spread.sp", settings))
    (work / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    printed = read_figures(result.stdout)
    values = {name: printed[name] for name in FIGURES if name in printed}
    missing = [figure for figure in FIGURES if figure not in values]
    if result.returncode or missing:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, missing {missing}, see {work}/run.log")
    print(f"done: {name}", flush=True)
    return values


def main():
    folder = ROOT / "build" / "spread"
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        runs = list(pool.map(lambda factor: run(*factor, folder), FACTORS))
    print(f"{'factor':12s} {'f(0,1.3) GHz':>13s} {'f(15,0.5) GHz':>14s} {'I0 mA':>7s} {'I15 mA':>7s} {'VR0 V':>7s} {'VR15 V':>7s}")
    for (name, _), values in zip(FACTORS, runs):
        print(f"{name:12s} {values['f0_ghz']:13.3f} {values['f15_ghz']:14.3f} {values['i0_ma']:7.3f} "
              f"{values['i15_ma']:7.3f} {values['vr0_v']:7.3f} {values['vr15_v']:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
