# Rudquench

Rudquench is a SKY130 super-regenerative amplifier macro, the active reflector
of a 2.44 GHz FMCW radar localization tag. A -75 dBm input at the antenna port
comes back as a phase-coherent burst of 0 dBm or more in every 600 ns quench
period. The tail current of a cross-coupled NMOS LC oscillator follows a
dual-slope quench: a fast ramp to a breakpoint just below oscillation onset,
a slope 25 times slower through onset, then the fast slope again to a clamp.
The slow segment widens the sensitivity window, so the burst keeps the input's
phase, without lowering the quench rate.

```
  ant_p/ant_n ──Cc──┬──────────── tank_p/tank_n ───────────┬── rudq_det ── onset
   (100 Ω diff)     │  rudq_coil (model, 2 nH, Q 10)       │   peak rectifier, StrongARM,
                    │  rudq_core: pair, bank[4:0], tail    │   SR latch, RC strobe ── clk_ctrl
                    └──────────────┬───────────────────────┘
  quench ── rudq_quench ── vtg ────┘   ramp C, I_fast, I_slow = I_fast/25, V-to-I,
                 ▲ hold             I_max source, CT comparator, one-shot
                 │ vbrk ── rudq_dac (6 bit, replica of the V-to-I) ◄── code[5:0]
  iref, pd ── rudq_bias ── bias currents to every block
  clk_ctrl, onset, start, pd, rst_n ── rudq_ctrl.sv ── code[5:0], hold, done, range_err
```

## Results

The figures below come from `signoff run signoff/rudquench.toml` on the
schematic with estimated wire loads (the core is not drawn yet), at the four
corners of the specification: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C),
ss_hot (ss, 1.71 V, 85 C) and ff_cold (ff, 1.89 V, -40 C), with resistor and
capacitor corners that follow the process. The bench that printed each figure
is named in the last column.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Free-running frequency, trimmed code held (GHz) | 2.415 to 2.465 | 2.4348 | 2.4429 | 2.4353 | 2.4500 | trim |
| Bank code found at 27 C, 1.8 V | | 15 | 8 | 8 | 23 | trim |
| Bank span about its centre (%) | ≥ 10 | 11.86 | 12.41 | 12.30 | 11.39 | trim |
| Code 0 / code 31 frequency (GHz) | ≥ 2.684 / ≤ 2.196 | 2.7725 / 2.1846 | | | | trim |
| Least / largest phase step (deg) | 65 / 115 | 85.9 / 93.5 | 87.4 / 92.0 | 87.9 / 91.5 | 86.1 / 92.8 | burst |
| Peak output power, last 20 ns (dBm) | ≥ 0 | 2.44 | 2.15 | 0.66 | 3.15 | burst |
| First coherent burst after pd (µs) | ≤ 1.5 | 0.27 | 0.73 | 0.74 | 0.25 | burst |
| Search cycles | ≤ 8 | 7 | 7 | 7 | 7 | burst |
| Coherent bursts of 4 | 4 | 4 | 4 | 4 | 4 | burst |
| Average power (mW) | ≤ 8 at tt | 4.92 | 3.88 | 5.08 | 5.19 | burst |
| Onset current (mA) | | 3.29 | 2.75 | 6.32 | 1.91 | onset |
| Breakpoint below onset (%) | ≥ 0 | 17.6 | 20.3 | 6.9 | 35.9 | onset |
| End of slow segment above onset (%) | ≥ 0 | 24.1 | 29.4 | 8.3 | 62.5 | onset |
| Same two, least of 20 mismatch samples at tt (%) | ≥ 0 | 15.1 / 12.3 | | | | onset |
| Dual-slope gain (model) | ≥ 8 dB | not built | | | | model |
| Model rise time against transistors | ≤ 15% | not built | | | | model |
| Sensitivity (model, estimate, stretch) | ≤ -95 dBm | not built | | | | model |
| Logic bench, reset test, routed flow | 0 failures, slack ≥ 0 | not built | | | | logic, flow |

The planted bank fault (`tests/faults/bank_msb_weight.patch`) is caught by
the bank_bottom row. CI took 57 minutes on 8 cores, of which `signoff run`
took 55. The longest single run is the burst bench at ff_cold, 30 minutes.
Rows that are not met or not built are listed in `signoff/pending`.


## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the burst bench (the whole macro) at the typical corner, printing its figures |
| `make test` | everything CI runs: builds the logic, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make trim` and `make onset` run the other two benches at one corner
(`CORNER=ss_hot`, for example).

`make blocks` runs every block deck in `bench/` at the typical corner and
fails when a deck fails or prints a failure. `make crossings` runs each
block's shortest deck at the crossed corners of `bench/corners.txt` and
judges the blocks against their needs in the macro (`doc/crossings.rst`).
Neither is part of CI. The decks take the kit from `$PDK_ROOT` and the
corner from `$RUDQ_CORNER`, a folder that holds the generated
`corner.spice` (models, `corner_vdd` and `.temp`), so a single deck runs as

```
make build/corners/ss_hot/corner.spice
RUDQ_CORNER=build/corners/ss_hot ngspice -b bench/quench_ramp.sp
```

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 (shared library included), Verilator and the SKY130 PDK under
`$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off. Every figure that is not met yet, and every part not built yet, stands in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | one block a file, the coil model and the analog top `rudquench.sp` |
| `rtl/` | the search logic `rudq_ctrl.sv`, its co-simulation wrapper and build script |
| `bench/` | block testbenches (plain ngspice decks), their corner table and runner, and the drivers of the command benches |
| `layout/` | Magic script of the drawn core `rudq_core` and the script of its picture |
| `python/rudquench/` | trim procedure, command benches, studies, measurements and the ngspice session |
| `studies/` | configuration of the recorded studies outside CI |
| `tests/` | unit tests of the measurements and the search, `faults/` with the planted faults |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| `doc/` | datasheet, plan review, crossed corners and design failures |
