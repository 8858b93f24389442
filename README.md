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

The figures below come from the run of `.ci/run` on a clean clone of
commit e230a67 (`signoff run signoff/rudquench.toml`) at the four corners of
the specification: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot
(ss, 1.71 V, 85 C) and ff_cold (ff, 1.89 V, -40 C), with resistor and
capacitor corners that follow the process, and 20 fixed-seed mismatch
samples at tt. Every bench simulates the drawn core's capacitance-only
extraction with the other blocks as schematic. The bench that printed each
figure is named in the last column.

The searched codes of the onset bench (12, 11, 31, 4) equal those of the
search in the burst bench, which runs `rtl/rudq_ctrl.sv` itself. At ff_cold
the searched breakpoint lies 0.96 mA above the ramp's start, less than the
milliampere over which the slope ratio fits the fast slope, so the ratio is
not read there and its row reads not measured (`doc/failures.rst` 2.16). The
burst bench reads the clamp power from sines fitted to two-period blocks of
the simulated points (`doc/failures.rst` 2.17). Its phase steps move by up
to 7° between a relative tolerance of 1e-3 (the default, used here) and
5e-4 (`doc/failures.rst` 2.20). The first coherent burst at tt comes in the
on-time in which pd is released mid-way, whose phase lands 24.6° from the
settled one, inside the 25° of a coherent burst.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Free-running frequency, trimmed code held (GHz) | 2.415 to 2.465 | 2.4339 | 2.4542 | 2.4447 | 2.4379 | trim |
| Bank code found at 27 C, 1.8 V | | 15 | 8 | 8 | 23 | trim |
| Bank span about its centre (%) | ≥ 10 | 11.75 | 12.51 | 12.37 | 11.06 | trim |
| Code 0 / code 31 frequency (GHz) | ≥ 2.684 / ≤ 2.196 at tt | 2.7667 / 2.1848 | 2.6552 / 2.0649 | 2.6424 / 2.0604 | 2.9008 / 2.3228 | trim |
| Least / largest phase step (deg) | 65 / 115 | 87.1 / 91.5 | 83.9 / 90.2 | 86.8 / 95.6 | 87.3 / 96.3 | burst |
| Peak output power, last 20 ns (dBm) | ≥ 0 | 3.21 | 2.96 | 2.18 | 3.78 | burst |
| First coherent burst after pd (µs) | ≤ 1.5 | 0.26 | 0.73 | 0.28 | 0.70 | burst |
| Search cycles | ≤ 8 | 7 | 7 | 7 | 7 | burst |
| Coherent bursts of 4 | 4 | 4 | 4 | 4 | 4 | burst |
| Control on-times, output off the input step (deg) | ≤ 25 | 7.6 | 4.3 | 4.3 | 7.8 | burst |
| Average power (mW) | ≤ 8 at tt | 5.92 | 4.76 | 5.70 | 6.36 | burst |
| Onset current (mA) | | 2.89 | 2.45 | 4.82 | 1.79 | onset |
| Breakpoint below onset (%) | ≥ 0 | 21.5 | 19.0 | 9.9 | 46.4 | onset |
| End of slow segment above onset (%) | ≥ 0 | 26.5 | 26.4 | 11.9 | 41.1 | onset |
| Tail slope ratio | 20 to 30 (own row) | 25.7 | 35.6 | 25.8 | not read (break 0.96 mA) | onset |
| Breakpoint below / end above onset, least of 20 mismatch samples at tt (%) | ≥ 0 | 19.0 / 15.6 | | | | onset |
| Tail slope ratio, range of the 20 samples | 20 to 30 (own row) | 19.8 to 32.9 (3 outside) | | | | onset |

The onset rows run on the extracted core, whereas the specification takes
onset from the schematic; no separate schematic onset run was made for this
table. The drawn core alone (`signoff run signoff/rudquench_core.toml`)
passes DRC (Magic and KLayout), LVS and the core_span row at every corner,
with 11.73% at tt and 11.05% at ff_cold on its own tank bench. The core measures 81.5 × 306.7 µm
(24,975 µm²).

![Drawn core](doc/rudq_core_layout.png)

The layout fault (`tests/faults/pair_straps_swapped.patch`) is caught by
LVS in the core's sign-off run. The bank fault
(`tests/faults/bank_msb_weight.patch`, bit 4 drawn and netlisted with the
units of bit 3) is caught by the bank_bottom row on the extracted core: in signoff's
fault run code 31 reads 2.3384 GHz at tt against at most 2.196 GHz, and the
patched layout still matches LVS.

In the run of record (8 cores, beside one study run for its first 40 s) a
trim run took 51 to 62 s,
an onset run 2.6 to 4.5 minutes (the longest at ss_cold) and a burst run
18.7 to 20.2 minutes (the longest at ff_cold). `signoff run
signoff/rudquench.toml` took 1,457 s (24 minutes) of wall time and 9,892 s
(165 CPU-minutes) of CPU time, `signoff run signoff/rudquench_core.toml`
35 s and 85 s, and the whole of `.ci/run` 1,533 s. The previous run of
record took 3,373 s and 24,484 s for the macro; `doc/failures.rst` 2.19
gives the changes. The targets of 30 minutes for the whole of `make test`
and 180 CPU-minutes for all sign-off runs are met. The target of 15 minutes
for a single run is not, because a burst run takes 19 to 20 minutes with
eight runs at a time (`doc/failures.rst` 2.21). The bench limits (trim 10,
onset 20, burst 70 minutes) are at least three times the longest runs of
this run. A second clean-clone run, of commit 64bbdf5, printed the same
figures in 1,437 s, with 1,361 s of wall time and 9,388 s of CPU time for
the macro and burst runs of 17.8 to 19.3 minutes, and a third, of 550cae7,
the same figures with burst runs of 18.1 to 21.2 minutes. `make test` prints the wall and CPU time of each
`signoff run`. Rows that
are not met or not built are listed in `signoff/pending`.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the burst bench (the whole macro) at the typical corner, printing its figures |
| `make test` | everything CI runs: builds the logic, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make trim` and `make onset` run the other two benches at one corner
(`CORNER=ss_hot`, for example). `make layout` draws the core into
`build/layout/rudq_core.gds`, and `make layout-png` redraws its picture.

Three studies run outside CI, from `studies/rudquench_studies.toml`, and their
results are recorded in the datasheet: `make freq-step` (corrected 20 ps
frequency reads against a 2.5 ps reference), `make held-drift` (a code
searched at one end of the allowed supply and temperature drift and run at
the other) and `make mismatch-hot` (20 fixed seeds at ss_hot: clamp current
and power, DAC ends against onset). `make crossings-macro` runs the onset
bench and its 20 mismatch samples at the four hot 1.71 V crossings
(`doc/crossings.rst` 5), and `make unit-mult` compares the spread of units
written as one instance with `m=N mult=N` against N separate units
(`doc/failures.rst` 2.19).
`make onset-schematic` runs the onset bench at the four corners on the schematic of every block, with estimated tank wire loads (`studies/rudquench_schematic.toml`, datasheet 5.3).
`make search-input` repeats the onset bench's search and margins at tt with the antenna quiet, at -75 dBm and at -55 dBm (`studies/rudquench_studies.toml`, datasheet 5.4).
`make rc-study` reads the held clamp, tank and port power at tt and ss_hot on the capacitance-only and the resistance-and-capacitance extraction of the core (datasheet 5.5). It is rerun after every change of the layout.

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
with ngspice 45 (shared library included), Verilator, Icarus Verilog, Magic,
KLayout and the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off. Every figure that is not met yet, and every part not built yet, stands in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | one block a file, the coil model and the analog top `rudquench.sp` |
| `rtl/` | the search logic `rudq_ctrl.sv`, its d_cosim wrapper (one input and one output vector) for the burst bench and the block deck, and its build script |
| `bench/` | block testbenches (plain ngspice decks), their corner table and runner, and the drivers of the command benches |
| `layout/` | Magic script of the drawn core `rudq_core` and the script of its picture |
| `python/rudquench/` | trim procedure, command benches, studies, measurements and the ngspice session |
| `studies/` | configuration of the recorded studies outside CI |
| `tests/` | unit tests of the measurements and the search, `faults/` with the planted faults |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| `doc/` | datasheet, plan review, crossed corners and design failures |
