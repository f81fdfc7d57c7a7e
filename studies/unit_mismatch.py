"""Unit mismatch of the band bank, thermometer against 4-bit binary."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lomodel import ModelError  # noqa: E402
from lomodel import mismatch  # noqa: E402
from lomodel.tables import corner_table, read_table  # noqa: E402
from lomodel.corners import netlist  # noqa: E402

DRAWS = 10000
SEED = 20240
# Switch figures at tt: on-resistance of the 1 um switch at 1.8 V gate (DC operating point) and
# its share of a unit's impedance at 2 GHz, with half of it seen from each plate.
SWITCH_OVERDRIVE_V = 1.3
SWITCH_OMEGA_RC = 2 * np.pi * 2e9 * (820 / 2) * 5.4e-15


def unit_size(schematic):
    """Width and length in um of the unit MIM (xcp of lo_core_unit) in the core's schematic."""
    match = re.search(r"^xcp\s.*?\bw=([\d.]+)\s+l=([\d.]+)", schematic.read_text(), re.M)
    if not match:
        raise ModelError(f"{schematic} has no unit MIM xcp")
    return float(match[1]), float(match[2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, help="a tt band table of the model; made from block runs when left out")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    try:
        if args.table:
            text = args.table.read_text()
        else:
            print("unit_mismatch: block runs at tt for the band table", flush=True)
            text = corner_table("tt", ROOT / "build" / "unit_mismatch", netlist())
        table = np.array(read_table(text))
        width, length = unit_size(ROOT / "cells" / "lo_core.spice")
        mim = mismatch.mim_sigma(width, length)
        vth = mismatch.switch_vth_sigma()
        switch = mismatch.switch_cap_sigma(vth, SWITCH_OVERDRIVE_V, SWITCH_OMEGA_RC)
        result = mismatch.study(table, draws=args.draws, seed=SEED, mim=mim, switch=switch)
    except (ModelError, OSError) as error:
        print(f"error: unit_mismatch: {error}", file=sys.stderr)
        return 1

    print(f"MIM {width:g} x {length:g} um: sigma {100 * mim:.3f}% (sw_mm_cmim {mismatch.MIM_SIGMA_UM})")
    print(f"switch 1 x 0.15 um: Vth sigma {1e3 * vth:.1f} mV (sw_mm_vth0_sky130_fd_pr__nfet_01v8 "
          f"{mismatch.NFET_SIGMA_VUM}), unit sigma {100 * switch:.5f}%")
    print(f"{args.draws} draws, seed {SEED}, band table at tt from the model")
    print(f"{'bank':12s} {'non-monotonic steps':>20s} {'smallest step MHz':>18s} {'worst overlap %':>16s}")
    for name, values in result.items():
        steps, overlaps = values["steps"], values["overlaps"]
        share = 100 * np.mean(steps <= 0)
        print(f"{name:12s} {share:19.4f}% {steps.min() / 1e6:18.2f} {overlaps.min():16.2f}")
    steps = result["binary"]["steps"][:, :, 1] / 1e6
    worst_code = int(np.bincount(steps.argmin(axis=1), minlength=15).argmax())
    middle = steps[:, 7]
    print(f"binary 0111 to 1000 at 0.9 V: step mean {middle.mean():.2f} MHz, sigma {middle.std():.3f} MHz, "
          f"smallest {middle.min():.2f} MHz; the smallest step of a draw falls at {worst_code:04b} to "
          f"{worst_code + 1:04b} most often")
    unit = np.sqrt(mim ** 2 / 6 + switch ** 2 / 3)
    print(f"binary 0111 to 1000 reaches zero at 3 sigma for a unit sigma of {100 / (3 * np.sqrt(15)):.1f}%, "
          f"{1 / (3 * np.sqrt(15)) / unit:.0f} times the kit's {100 * unit:.3f}%")
    thermometer = result["thermometer"]["steps"][:, :, 1] / 1e6
    print(f"thermometer at 0.9 V: step sigma at most {thermometer.std(axis=0).max():.3f} MHz, "
          f"smallest {thermometer.min():.2f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
