#!/usr/bin/env python3
# ============================================================================
# rc_study.py   held clamp on the capacitance-only and resistive cores
# ============================================================================

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rudquench.measure import MeasureError, figure_differences  # noqa: E402
from rudquench.studies import BANK_CODE_ENV  # noqa: E402

CONFIGS = {"c": "studies/rudquench_studies.toml", "rc": "studies/rudquench_rc.toml"}
CORNERS = ("tt", "ss_hot")
FIGURES = ("clamp_ma", "tank_peak_v", "port_dbm", "freq_ghz")
FOLDER  = ROOT / "build" / "studies" / "rc"

LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Figures printed as "name = number"; a line that names no number fails."""
    figures = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"unreadable figure line: {line.strip()}") from None
    if not figures:
        raise MeasureError("no figures printed")
    return figures


def run(view, corner, code=None):
    out = FOLDER / f"{view}_{corner}"
    environment = dict(os.environ)
    environment.pop(BANK_CODE_ENV, None)
    if code is not None:
        environment[BANK_CODE_ENV] = str(code)
    command = ["signoff", "sim", CONFIGS[view], "held_clamp", "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    log = out / "spec" / "held_clamp" / corner / "command.log"
    if done.returncode != 0 or not log.is_file():
        raise MeasureError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    figures = read_figures(log.read_text())
    missing = [name for name in ("bank_code",) + FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{view} at {corner}: no {', '.join(missing)}")
    return figures


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        capacitance = dict(zip(CORNERS, pool.map(lambda corner: run("c", corner), CORNERS)))
        codes = [int(capacitance[corner]["bank_code"]) for corner in CORNERS]
        resistive = dict(zip(CORNERS, pool.map(lambda corner, code: run("rc", corner, code),
                                               CORNERS, codes)))

    print(f"{'corner':8s} {'figure':12s} {'c':>10s} {'rc':>10s} {'rc - c':>10s}")
    for corner in CORNERS:
        differences = figure_differences(capacitance[corner], resistive[corner], FIGURES)
        print(f"{corner:8s} {'bank_code':12s} {int(capacitance[corner]['bank_code']):10d} "
              f"{int(resistive[corner]['bank_code']):10d}")
        for name in FIGURES:
            print(f"{corner:8s} {name:12s} {capacitance[corner][name]:10.4f} "
                  f"{resistive[corner][name]:10.4f} {differences[name]:+10.4f}")
        share = 100.0 * differences["clamp_ma"] / capacitance[corner]["clamp_ma"]
        print(f"{corner:8s} {'clamp_pct':12s} {'':10s} {'':10s} {share:+10.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"rc study failed: {error}", file=sys.stderr)
        sys.exit(1)
