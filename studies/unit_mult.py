#!/usr/bin/env python3
# ============================================================================
# unit_mult.py   mismatch of m=N mult=N units against separate units
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

REPLICAS = 15
SEEDS    = range(1, 13)
FOLDER   = pathlib.Path("build/studies/unit_mult")

# (name, device line after the nodes, input units, output units, input current, output bias)
MIRRORS = (
    ("clamp source, pfet 4/0.5", "sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
     4, 56, 40e-6, "pfet"),
    ("ramp sinks, nfet 0.5/1", "sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58",
     10, 25, 10e-6, "nfet"),
)

MODELS = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
          "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def header(seed):
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODELS]
    lines += [f".include {combined}/corners/tt.spice",
              f".include {combined}/corners/tt/specialized_cells.spice",
              f".include {combined}/rescap/res_typical__cap_typical.spice",
              f".option seed={seed}", ".temp 27"]
    return "\n".join(lines)


def deck(variant, seed):
    lines = [f"* unit mismatch, {variant}, seed {seed}", header(seed), "vdd vdd 0 1.8"]
    for index, (_, device, units_in, units_out, current, kind) in enumerate(MIRRORS):
        rail = "vdd" if kind == "pfet" else "0"
        for replica in range(REPLICAS):
            node = f"d{index}_{replica}"
            out = f"o{index}_{replica}"
            source = (f"i{node} {node} 0 dc {current:g}" if kind == "pfet"
                      else f"i{node} vdd {node} dc {current:g}")
            lines += [source, f"v{out} {out} 0 dc 0.9"]
            for name, drain, count in (("in", node, units_in), ("out", out, units_out)):
                if variant == "separate":
                    lines += [f"x{name}{index}_{replica}_{unit} {drain} {node} {rail} {rail} {device}"
                              for unit in range(count)]
                else:
                    lines.append(f"x{name}{index}_{replica} {drain} {node} {rail} {rail} {device} "
                                 f"m={count} mult={count}")
    probes = " ".join(f"v{'o'}{index}_{replica}#branch" for index in range(len(MIRRORS))
                      for replica in range(REPLICAS))
    lines += [".control", "op", f"print {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    variant, seed = job
    path = FOLDER / f"{variant}_{seed}.sp"
    path.write_text(deck(variant, seed))
    log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    values = {}
    for index in range(len(MIRRORS)):
        found = [float(value) for value in
                 re.findall(rf"vo{index}_\d+#branch\s*=\s*([-+\d.eE]+)", log)]
        if len(found) != REPLICAS:
            raise SystemExit(f"{path}: {len(found)} of {REPLICAS} currents read")
        values[index] = found
    return variant, values


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    jobs = [(variant, seed) for variant in ("separate", "mult") for seed in SEEDS]
    table = {(variant, index): [] for variant in ("separate", "mult") for index in range(len(MIRRORS))}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        for variant, values in pool.map(run, jobs):
            for index, found in values.items():
                table[(variant, index)] += found
    print(f"{'mirror':28} {'units':>6} {'separate mean, sd':>22} {'m and mult mean, sd':>22}")
    for index, (name, _, units_in, units_out, _, _) in enumerate(MIRRORS):
        cells = []
        for variant in ("separate", "mult"):
            current = np.abs(np.array(table[(variant, index)]))
            cells.append(f"{current.mean() * 1e6:9.2f} uA {100 * current.std(ddof=1) / current.mean():5.2f} %")
        print(f"{name:28} {units_in:>2}:{units_out:<3} {cells[0]:>22} {cells[1]:>22}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
