#!/usr/bin/env python3
# ============================================================================
# corner.py   model, supply and temperature include of one corner
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "bench" / "corners.txt"
KIT = "sky130A/libs.tech/combined"
RESCAP = {"nom": "typical", "low": "low", "high": "high"}


def read_table():
    corners = {}
    for line in TABLE.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        name, process, vdd, temp, res, cap = words
        corners[name] = dict(process=process, vdd=vdd, temp=temp, res=res, cap=cap)
    return corners


def kit_section(library, section):
    lines = library.read_text().splitlines()
    start = lines.index(f".lib {section}")
    end = lines.index(f".endl {section}")
    return lines[start + 1:end]


# The kit's sections pair each process with nominal res/cap, and each res/cap
# corner with tt devices. Two .lib lines would load the models twice, so the
# process section is taken whole and its res/cap files are swapped.
def models(corner, mismatch, pdk_root):
    section = corner["process"] + ("_mm" if mismatch else "")
    res, cap = corner["res"], corner["cap"]
    swaps = [
        ("parameters_res_nom", f"parameters_res_{res}"),
        ("parameters_cap_nom", f"parameters_cap_{cap}"),
        ("res_typical__cap_typical", f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"),
    ]
    lines = []
    for line in kit_section(pdk_root / KIT / "sky130.lib.spice", section):
        if line.startswith(".param"):
            lines.append(line)
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = match.group(1)
            for old, new in swaps:
                path = path.replace(old, new)
            if not (pdk_root / KIT / path).is_file():
                sys.exit(f"corner.py: {path} is not in the kit")
            lines.append(f".include $PDK_ROOT/{KIT}/{path}")
    return lines


def write(name, folder):
    corners = read_table()
    if name not in corners:
        sys.exit(f"corner.py: no corner {name} in {TABLE.name}")
    if "PDK_ROOT" not in os.environ:
        sys.exit("corner.py: PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])
    corner = corners[name]
    folder.mkdir(parents=True, exist_ok=True)

    for mismatch, file_name in ((False, "corner.spice"), (True, "corner_mm.spice")):
        title = (f"* {name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                 f"res {corner['res']}, cap {corner['cap']}"
                 + (", mismatch" if mismatch else ""))
        text = [title, *models(corner, mismatch, pdk_root),
                f".param corner_vdd = {corner['vdd']}",
                f".temp {corner['temp']}", ""]
        (folder / file_name).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: corner.py NAME FOLDER")
    write(sys.argv[1], Path(sys.argv[2]))
