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
commit cee716a, which exited 0 after 1,752 s. `signoff run
signoff/rudquench.toml` ended SIGNOFF OPEN, with only the rows of
`signoff/pending` open, and `signoff run signoff/rudquench_core.toml`
ended SIGNOFF PASS. The corners of the specification are tt (1.80 V, 27 C),
ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_cold (ff,
1.89 V, -40 C), with resistor and capacitor corners that follow the
process, and the onset rows also run 20 fixed-seed mismatch samples at tt.
The view column says what each figure was read on. Extracted means the
drawn core's capacitance-only extraction with the other blocks as
schematic. The model takes its parameters from simulations of that same
netlist at the corner, and its noise figure is an estimate from `.noise`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | View | Bench |
|---|---|---|---|---|---|---|---|
| Free-running frequency, trimmed code held (GHz) | 2.415 to 2.465 | 2.4363 | 2.4355 | 2.4337 | 2.4362 | extracted | trim |
| Bank code found at 27 C, 1.8 V | | 14 | 8 | 8 | 22 | extracted | trim |
| Bank span about its centre (%) | ≥ 10 | 11.50 | 12.20 | 12.20 | 10.78 | extracted | trim |
| Code 0 / code 31 frequency (GHz) | ≥ 2.684 / ≤ 2.196 at tt | 2.7414 / 2.1758 | 2.6289 / 2.0570 | 2.6268 / 2.0554 | 2.8680 / 2.3100 | extracted | trim |
| Free-running frequency less the onset resonance (MHz) | | -1.4 | -0.3 | -1.7 | +1.4 | extracted | burst |
| Least / largest phase step (deg) | 65 / 115 | 80.5 / 105.5 | 84.7 / 92.7 | 86.6 / 100.6 | 80.0 / 109.6 | extracted | burst |
| Peak output power, last 20 ns (dBm) | ≥ 0 | 4.30 | 4.21 | 2.89 | 4.93 | extracted | burst |
| First coherent burst after pd (µs) | ≤ 1.5 | 0.71 | 0.73 | 0.72 | 0.25 | extracted | burst |
| Search cycles | ≤ 8 | 7 | 7 | 7 | 7 | extracted, RTL | burst |
| Coherent bursts of 4 | 4 | 4 | 4 | 4 | 4 | extracted | burst |
| Control on-times, output off the input step (deg) | ≤ 25 (own row) | 12.0 | 7.2 | 7.9 | 5.6 | extracted | burst |
| Average power (mW) | ≤ 8 at tt | 5.90 | 4.73 | 5.70 | 6.36 | extracted | burst |
| Onset current (mA) | | 2.87 | 2.46 | 4.83 | 1.79 | extracted | onset |
| Breakpoint below onset (%) | ≥ 0 | 22.5 | 19.9 | 10.3 | 34.9 | extracted | onset |
| End of slow segment above onset (%) | ≥ 0 | 25.0 | 35.2 | 11.9 | 60.2 | extracted | onset |
| Tail slope ratio | 20 to 30 (own row) | 21.8 | 30.04 | 25.9 | 12.6 | extracted | onset |
| Breakpoint below / end above onset, least of 20 samples at tt (%) | ≥ 0 | 18.1 / 18.3 | | | | extracted | onset |
| Tail slope ratio, range of the 20 samples | 20 to 30 (own row) | 18.95 to 28.60 | | | | extracted | onset |
| Dual-slope regenerative gain (dB) | ≥ 8 | 12.82 | 14.13 | 13.37 | 9.74 | model | model |
| Envelope rise time, model against transistors (%) | ≤ 15 at tt | 0.41 | | | | model, extracted | model |
| Sensitivity window σ (ns) | | 15.61 | 14.74 | 26.27 | 10.11 | model | model |
| Noise figure at the onset bias (dB) | | 7.65 | 7.14 | 7.38 | 7.77 | estimate | model |
| Sensitivity at 3 dB SNR (dBm) | ≤ -95 (stretch) | -90.29 | -91.92 | -91.96 | -89.65 | model, estimate | model |
| Failed checks of 30,563,220 | 0 | 0 | | | | RTL | logic |
| Output bits unknown after reset | 0 | 0 | | | | RTL | logic |
| Routing and antenna violations | 0 | 0 | | | | routed | flow |
| Setup / hold slack, slow corner (ns) | ≥ 0 | 2.94 / 0.22 | | | | routed | flow |
| Setup / hold slack, fast corner (ns) | ≥ 0 | 3.57 / 0.19 | | | | routed | flow |

The tail slope ratio misses at ss_cold and ff_cold and in three of the 20
samples (`doc/failures.rst` 1.3 to 1.3.2), and stays in `signoff/pending`
after three recorded attempts. The sensitivity is a stretch row, printed
and missed by 3 to 5 dB (`doc/failures.rst` 4.8). The burst bench runs
`rtl/rudq_ctrl.sv` in ngspice through d_cosim, and its searched codes (11,
10, 31, 4) equal those of the onset bench. Its antenna carries seeded noise
of 4kT·R·F with F from `.noise` at the onset bias, and its input sits on
the free-running frequency that trim reads at the clamp. A 7.3 pF tail
capacitor in the core keeps the tank's resonance at the onset bias, where
the sensitivity window is centred, within 1.7 MHz of that frequency at
every corner (`doc/failures.rst` 1.15). Ten noise seeds at ss_cold (`make
phase-spread`) give phase steps of 80.2° to 102.0° with a standard
deviation of 5.4°. The first coherent burst is judged after the later of
two power-downs, the second of which lasts 2.1 µs and is released 5 ns into
an on-time (`doc/failures.rst` 2.24). At ff_cold the burst of that on-time,
which runs no slow segment, landed within 25° of the settled phase in this
run, and at the other corners the next one was the first.

The drawn core alone (`signoff run signoff/rudquench_core.toml`) passes
DRC (Magic and KLayout), LVS and the core_span row at every corner, with
11.48% at tt and 10.75% at ff_cold on its own tank bench. The core
measures 85.66 × 375.38 µm (32,155 µm²).

![Drawn core](doc/rudq_core_layout.png)

The core's high-current wiring carries via arrays at every change of level,
a tail source strap tied along its length to the vss rail, and the mirror's
diode units in the tail row. On the resistance-and-capacitance extraction
with quench held high (`make rc-study`, datasheet 5.5) the clamp reads 1.7%
and 2.4% below the capacitance-only figure at tt and ss_hot, and the port
power 0.91 dB lower at tt, against a goal of 0.5 dB, and 1.63 dBm at
ss_hot, which meets its goal of 1.5 dBm. The shortfall at tt stays in
`signoff/pending` after three recorded attempts. The study must be rerun after every change of the
layout.

The search logic is routed by the stock OpenROAD flow on sky130hd into a
70 × 70 µm block of 121 standard cells, constrained at a 20 ns clock with
the real duty of clk_ctrl and timed one corner at a time with a 5% derate
(datasheet 5.6). start enters the logic through one register on the
falling edge of clk_ctrl, which the logic bench reads from the synthesised
netlist (`doc/failures.rst` 5.3).

Four planted faults are caught in the run of record:

| Fault | Kind | Caught by |
|---|---|---|
| `tests/faults/bank_msb_weight.patch`, bit 4 drawn and netlisted with the units of bit 3 | circuit | bank_bottom: code 31 reads 2.3261 GHz at tt against at most 2.196 GHz |
| `tests/faults/slow_sink_units.patch`, the slow ramp sink given the fast one's unit count | circuit, model figure | dual_slope_gain: 0 dB at all four corners against at least 8 dB |
| `tests/faults/pair_straps_swapped.patch`, the pair's gate straps swapped, so each unit takes its gate from its own drain | layout | LVS of the core (`signoff/rudquench_core.toml`) |
| `tests/faults/pd_sampled_at_edges.patch`, pd clearing the search only at clk_ctrl edges | logic | logic_bench: 7,763,036 failed checks, and 28 unknown output bits after reset |

In the run of record (8 cores, nothing else running) a trim run took 42 to
56 s, an onset run 129 to 257 s (the longest a sample at tt), a burst run
919 to 996 s (the longest at ff_cold), a model run 107 to 206 s (the
longest the slow_sink_units fault's rerun at tt), the logic bench 50 s and
the flow 207 s. `signoff run signoff/rudquench.toml` took 1,660 s of wall
time and 10,081 s (168 CPU-minutes) of user and system time, faults
included, and `signoff run signoff/rudquench_core.toml` 34 s and 80 s. The
whole of `.ci/run` took 1,752 s. The budget of 40 minutes for the whole of
`make test` on 8 cores and 210 CPU-minutes for all sign-off runs is met.
The bench limits (trim 10, onset 20, burst 70, model 12, logic 5 and flow
15 minutes) are at least three times the longest run of each. The model's
limit was raised from 10 to 12 minutes after that run, the only change to
what CI runs since it. `make test` prints the wall and CPU time of each
`signoff run`.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the burst bench (the whole macro) at the typical corner, printing its figures |
| `make test` | everything CI runs: builds the logic, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make trim`, `make onset` and `make model` run the other benches of the
macro at one corner (`CORNER=ss_hot`, for example). `make logic` runs the
search logic's own bench (Verilator searches, the loads of start in the
synthesised netlist and the Icarus reset test), and `make flow` takes the
logic through the stock OpenROAD flow on sky130hd and times the routed block
at the slow and fast corners (`make flow-png` redraws its picture). `make layout` draws the core into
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
`make phase-spread` runs the burst bench at ss_cold with ten antenna noise seeds and tabulates the phase steps (datasheet 5.8).
`make burst-step` runs the burst bench at tt without antenna noise at its 20 ps burst step and at 5 ps (datasheet 5.9).
`make tuning-curve` reads all 32 bank codes at tt and draws the tuning curve (datasheet 5.2).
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
with ngspice 45 (shared library included), Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout and the
SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off. Every figure that is not met yet, and every part not built yet, stands in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | one block a file, the coil model and the analog top `rudquench.sp` |
| `rtl/` | the search logic `rudq_ctrl.sv`, its d_cosim wrapper (one input and one output vector) for the burst bench and the block deck, and its build script |
| `bench/` | block testbenches (plain ngspice decks), their corner table and runner, and the drivers of the command benches |
| `bench/logic/` | the search logic's Verilator testbench and Icarus reset test |
| `flow/` | OpenROAD flow settings and timing constraints of `rudq_ctrl` on sky130hd, and its timing script |
| `layout/` | Magic script of the drawn core `rudq_core` and the script of its picture |
| `python/rudquench/` | trim procedure, model, command benches, studies, measurements and the ngspice session |
| `studies/` | configuration of the recorded studies outside CI |
| `tests/` | unit tests of the measurements and the search, `faults/` with the planted faults |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| `doc/` | datasheet, plan review, crossed corners and design failures |
