#!/usr/bin/env python3
# ============================================================================
# blocks.py   block decks at chosen corners, with crossing verdicts
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
FAILURE_FIGURES = ("failed_measures", "failures")
DAC_MARGIN_CODES = 7


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(deck, corner, folder):
    log = folder / corner / f"{deck}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, RUDQ_CORNER=f"build/corners/{corner}")
    start = time.monotonic()
    with log.open("w") as output:
        status = subprocess.call(["ngspice", "-b", f"bench/{deck}.sp"], cwd=ROOT,
                                 stdout=output, stderr=subprocess.STDOUT, env=environment)
    return read_log(deck, corner, log, status, time.monotonic() - start)


def read_log(deck, corner, log, status, seconds):
    figures = {}
    errors = []
    if not log.is_file():
        return dict(deck=deck, corner=corner, figures=figures, errors=["no log"],
                    seconds=seconds, log=log)
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                errors.append(f"unreadable figure: {line.strip()}")
        elif line.lower().startswith("error"):
            errors.append(line.strip())
    if status != 0:
        errors.append(f"ngspice exit {status}")
    if not figures:
        errors.append("no figures printed")
    for name in FAILURE_FIGURES:
        if figures.get(name, 0) != 0:
            errors.append(f"{name} = {figures[name]:g}")
    return dict(deck=deck, corner=corner, figures=figures, errors=errors,
                seconds=seconds, log=log)


def run_all(decks, corners, folder, jobs, from_logs=False):
    pairs = [(deck, corner) for corner in corners for deck in decks]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        if from_logs:
            futures = [pool.submit(read_log, deck, corner, folder / corner / f"{deck}.log", 0, 0)
                       for deck, corner in pairs]
        else:
            futures = [pool.submit(run_deck, deck, corner, folder) for deck, corner in pairs]
        results = {}
        for future in futures:
            result = future.result()
            results[result["deck"], result["corner"]] = result
            print(f"== {result['deck']} at {result['corner']}, {result['seconds']:.0f} s",
                  flush=True)
            for name, value in result["figures"].items():
                print(f"{name} = {value:g}")
            for error in dict.fromkeys(result["errors"]):
                print(f"FAIL {result['deck']} at {result['corner']}: {error}")
    return results


# ----------------------------------------------------------------------------
# Verdicts in the macro
# ----------------------------------------------------------------------------

# Port power at the clamp is interpolated in dB between the core deck's two
# tail currents, because the clamp comes from the quench deck.
def port_power_at_clamp(core, quench):
    if not {"pout_9p3ma_dbm", "pout_12ma_dbm"} <= core.keys() or "i_max_ma" not in quench:
        return math.nan
    slope = (core["pout_12ma_dbm"] - core["pout_9p3ma_dbm"]) / (12 - 9.3)
    return core["pout_12ma_dbm"] + slope * (quench["i_max_ma"] - 12)


def onset_codes(core, quench):
    needed = {"break_code0_ma", "break_code63_ma"}
    if core.get("onset_ma", 0) <= 0 or not needed <= quench.keys():
        return math.nan
    lsb = (quench["break_code63_ma"] - quench["break_code0_ma"]) / 63
    return (core["onset_ma"] - quench["break_code0_ma"]) / lsb


def derived(figures):
    core = figures.get("core_tank", {})
    quench = figures.get("quench_ramp", {})
    extra = {"pout_clamp_dbm": port_power_at_clamp(core, quench),
             "onset_code": onset_codes(core, quench)}
    return {name: value for name, value in extra.items() if not math.isnan(value)}


# block, deck, figure, unit, test, requirement in words
CHECKS = [
    ("core",   "core_tank",     "span_pct",          "%",     lambda x: x >= 10,   "at least 10"),
    ("core",   "core_tank",     "f_code0_ghz",       "GHz",   None,                ""),
    ("core",   "core_tank",     "f_code31_ghz",      "GHz",   None,                ""),
    ("core",   "core_tank",     "near_code",         "",      None,                ""),
    ("core",   "derived",       "pout_clamp_dbm",    "dBm",   lambda x: x >= 0,    "at least 0 at I_max"),
    ("core",   "core_tank",     "onset_ma",          "mA",    None,                ""),
    ("core",   "derived",       "onset_code",        "codes", lambda x: DAC_MARGIN_CODES <= x < 63,
     f"{DAC_MARGIN_CODES} to 63"),
    ("quench", "quench_ramp",   "slope_ratio",       "",      lambda x: 20 <= x <= 30, "25 within 20%"),
    ("quench", "quench_ramp",   "slow_ns",           "ns",    lambda x: x >= 80,   "at least 80"),
    ("quench", "quench_ramp",   "i_max_ma",          "mA",    lambda x: x >= 11,   "at least 11"),
    ("quench", "quench_ramp",   "clamp_ns",          "ns",    lambda x: x >= 20,   "at least 20"),
    ("quench", "quench_ramp",   "break_code0_ma",    "mA",    None,                ""),
    ("quench", "quench_ramp",   "break_code63_ma",   "mA",    None,                ""),
    ("dac",    "dac_transfer",  "monotonic",         "",      lambda x: x == 1,    "1"),
    ("dac",    "dac_transfer",  "step_min_lsb",      "LSB",   lambda x: x > 0,     "above 0"),
    ("dac",    "dac_transfer",  "tail0_ma",          "mA",    None,                ""),
    ("dac",    "dac_transfer",  "tail63_ma",         "mA",    None,                ""),
    ("dac",    "dac_transfer",  "settle_ns",         "ns",    lambda x: x < 400,   "below 400"),
    ("det",    "det_threshold", "threshold_mv",      "mV",    lambda x: x < 235,   "found below 235"),
    ("det",    "det_threshold", "onset_first_idle",  "V",     lambda x: x < 0.9,   "below 0.9"),
    ("det",    "det_threshold", "onset_after_idle",  "V",     lambda x: x < 0.9,   "below 0.9"),
    ("det",    "det_threshold", "clk_delay_ns",      "ns",    None,                ""),
    ("bias",   "bias_settle",   "settle_ns",         "ns",    lambda x: x <= 100,  "at most 100"),
    ("bias",   "bias_settle",   "ib_det_ua",         "µA",    None,                ""),
    ("ctrl",   "ctrl_cosim",    "code_final",        "",      None,                ""),
    ("ctrl",   "ctrl_cosim",    "done",              "",      lambda x: x == 1,    "1"),
    ("ctrl",   "ctrl_cosim",    "search_edges",      "",      lambda x: x <= 7,    "at most 7"),
]


def judge(results, corners, decks):
    misses = []
    table = {}
    for corner in corners:
        figures = {deck: results[deck, corner]["figures"]
                   for deck in decks if (deck, corner) in results}
        figures["derived"] = derived(figures)
        for deck in decks:
            if (deck, corner) in results and results[deck, corner]["errors"]:
                errors = "; ".join(dict.fromkeys(results[deck, corner]["errors"]))
                misses.append(f"{corner}: {deck} failed ({errors})")
        for block, deck, name, unit, test, words in CHECKS:
            if deck != "derived" and deck not in decks:
                continue
            value = figures.get(deck, {}).get(name)
            table[corner, deck, name] = value
            if test is None:
                continue
            if value is None:
                misses.append(f"{corner}: {block} {name} not printed")
            elif not test(value):
                misses.append(f"{corner}: {block} {name} = {value:.4g}, needs {words}")
    return table, misses


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def cell(value, test):
    if value is None:
        return "--"
    text = f"{value:.4g}"
    if test is not None and not test(value):
        text = f"**{text}**"
    return text


TITLES = {"core": "Core and coil", "quench": "Quench generator", "dac": "Breakpoint DAC",
          "det": "Onset detector", "bias": "Bias", "ctrl": "Search logic"}


def write_table(path, table, corners, decks):
    lines = []
    for block in dict.fromkeys(check[0] for check in CHECKS):
        rows = [check for check in CHECKS
                if check[0] == block and (check[1] == "derived" or check[1] in decks)]
        if not rows:
            continue
        lines += [f".. list-table:: {TITLES[block]} (schematic)", "   :header-rows: 1", "",
                  "   * - Corner"]
        for _, _, name, unit, _, _ in rows:
            lines.append(f"     - {name}" + (f" ({unit})" if unit else ""))
        lines.append("   * - required")
        for _, _, _, _, _, words in rows:
            lines.append(f"     - {words}" if words else "     -")
        for corner in corners:
            lines.append(f"   * - {corner}")
            for _, deck, name, _, test, _ in rows:
                lines.append(f"     - {cell(table.get((corner, deck, name)), test)}")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--decks", nargs="+",
                        default=sorted(path.stem for path in (ROOT / "bench").glob("*.sp")))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "blocks")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", type=Path)
    parser.add_argument("--from-logs", action="store_true",
                        help="judge the logs of an earlier run without simulating")
    arguments = parser.parse_args()

    start = time.monotonic()
    results = run_all(arguments.decks, arguments.corners, arguments.folder, arguments.jobs,
                      arguments.from_logs)
    failed = [result for result in results.values() if result["errors"]]

    if arguments.table:
        table, misses = judge(results, arguments.corners, arguments.decks)
        write_table(arguments.table, table, arguments.corners, arguments.decks)
        print(f"== table in {arguments.table}")
        for miss in misses:
            print(f"MISS {miss}")
        failed = failed or misses

    print(f"== {len(results)} runs in {time.monotonic() - start:.0f} s, "
          f"{'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
