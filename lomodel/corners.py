"""Kit header and netlist of one corner."""

import os
import tomllib
from pathlib import Path

from . import ModelError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ringlo.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "lo_core.spice"
SCHEMATIC_CELLS = ("lo_v2i", "lo_buffer", "lo_div2")
# The sign-off calls the nominal passive corner typ, and the kit's files call it nom
KIT_NAMES = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def corner_settings(name, limits=LIMITS):
    """Process, supply, temperature and passive corners of one named corner of the specification."""
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise ModelError(f"no corner {name} in {limits}")
    corner = corners[name]
    return {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "res": KIT_NAMES[corner.get("res", "nom")], "cap": KIT_NAMES[corner.get("cap", "nom")]}


def header(process, vdd, temp, res, cap, kit=None, rescap=None):
    """Model and corner lines of the kit, as the sign-off writes them for a corner.

    rescap names the kit's pair of resistor and capacitor files. The sign-off's corners move
    both together, and a study that moves one of them alone keeps the typical pair.
    """
    kit = kit or kit_folder()
    models = kit / "libs.tech" / "combined"
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    needed = [models / "continuous" / f"parameters_{part}.spice" for part in (f"fet_{process}", f"res_{res}", f"cap_{cap}")]
    if rescap is None:
        rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    needed += [models / "corners" / f"{process}.spice", models / "rescap" / f"{rescap}.spice", cells]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise ModelError(f"kit files missing: {', '.join(missing)}")
    lines = [f"* {process}, res {res}, cap {cap}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in needed[:3]]
    lines += [f".include {models}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              f".include {cells}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist(extracted=EXTRACTED, root=ROOT, schematic=False):
    """The drawn core's extracted netlist, or its schematic, and the schematic of the blocks around it."""
    if schematic:
        extracted = root / "cells" / "lo_core.spice"
    if not extracted.exists():
        raise ModelError(f"{extracted} is missing: run signoff extract signoff/lo_core.toml lo_core")
    parts = [extracted.read_text()]
    for cell in SCHEMATIC_CELLS:
        path = root / "cells" / f"{cell}.spice"
        if not path.exists():
            raise ModelError(f"{path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"
