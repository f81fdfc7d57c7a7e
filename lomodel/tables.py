"""Band tables of the model for the calibration testbench."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from .band import CODES, TUNE_POINTS, plan_rows
from .blocks import Setup, build_model
from .corners import ROOT, corner_settings, header, netlist

CORNERS = ("ss_cold", "tt", "ff_hot")


def format_table(corner, settings, table, source):
    """Text of one band table: comment lines, then code and frequency in Hz at 0.5, 0.9 and 1.3 V."""
    if table.shape != (CODES, len(TUNE_POINTS)) or not (table > 0).all():
        raise ModelError(f"{corner}: band table has shape {table.shape} or a frequency that is not positive")
    lines = [f"# Band table of the ring VCO at {corner} ({settings['process']}, {settings['vdd']} V, "
             f"{settings['temp']:g} C, res {settings['res']}, cap {settings['cap']})",
             f"# Made by the model (python3 -m lomodel.tables) from block runs on {source}",
             "# code f_0p5_hz f_0p9_hz f_1p3_hz"]
    lines += [f"{code} {row[0]:.6e} {row[1]:.6e} {row[2]:.6e}" for code, row in enumerate(table)]
    return "\n".join(lines) + "\n"


def read_table(text):
    """Rows of a band table as written by format_table, for checks and for other scripts."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            code, *values = int(fields[0]), *map(float, fields[1:])
        except (ValueError, IndexError) as error:
            raise ModelError(f"garbled band table line: {line!r}") from error
        if len(values) != len(TUNE_POINTS) or code != len(rows):
            raise ModelError(f"band table line out of order or short: {line!r}")
        rows.append(values)
    if len(rows) != CODES:
        raise ModelError(f"band table holds {len(rows)} codes, not {CODES}")
    return rows


def corner_table(corner, folder, cells_text, source="the extracted lo_core and the schematic V2I and buffer"):
    """Run the block runs of one corner and return its band table text."""
    settings = corner_settings(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(**settings))
    (folder / "cells.spice").write_text(cells_text)
    setup = Setup(header=folder / "header.spice", netlist=folder / "cells.spice",
                  cells=ROOT / "cells" / "lo_core.spice", vdd=settings["vdd"], folder=folder)
    return format_table(corner, settings, build_model(setup).table(), source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomodel.tables", description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for ss_cold.tab, tt.tab and ff_hot.tab")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_tables", help="folder for the block runs")
    parser.add_argument("--schematic", action="store_true", help="use the core's schematic instead of its extracted netlist")
    args = parser.parse_args(argv)
    source = f"the {'schematic' if args.schematic else 'extracted'} lo_core and the schematic V2I and buffer"
    try:
        cells_text = netlist(schematic=args.schematic)
        args.out.mkdir(parents=True, exist_ok=True)
        found = {}
        for corner in CORNERS:
            print(f"tables: block runs at {corner}", flush=True)
            text = corner_table(corner, args.work / corner, cells_text, source)
            found[corner] = (np.array(read_table(text)), corner_settings(corner)["cap"])
            (args.out / f"{corner}.tab").write_text(text)
            print(f"tables: wrote {args.out / (corner + '.tab')}", flush=True)

        # Check the tuning plan on the model's tables
        for row in plan_rows(found):
            bound = "at most" if row.upper else "at least"
            verdict = "met" if row.met else "missed"
            unit = f" {row.unit}" if row.unit else ""
            print(f"tables: plan row {row.name} at {row.corner}: {row.value:.4g}{unit}, "
                  f"{bound} {row.bound:.4g}, {verdict}", flush=True)
    except (ModelError, OSError) as error:
        print(f"error: tables: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tables: done, ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
