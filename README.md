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
commit cee716a, which exited 0 after 1,752 s: SIGNOFF OPEN on the macro,
with only the rows of `signoff/pending` open, and SIGNOFF PASS on the core.
The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot
(ss, 1.71 V, 85 C) and ff_cold (ff, 1.89 V, -40 C), and the onset rows also
run 20 fixed-seed mismatch samples at tt. Extracted means the drawn core's
capacitance-only extraction with the other blocks as schematic. The model
takes its parameters from that netlist at the corner.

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
deviation of 5.4°. The first coherent burst is judged after a 2.1 µs
power-down released 5 ns into an on-time (datasheet 5).

The drawn core alone (`signoff run signoff/rudquench_core.toml`) passes
DRC (Magic and KLayout), LVS and the core_span row at every corner (11.48%
at tt, 10.75% at ff_cold). It measures 85.66 × 375.38 µm (32,155 µm²). On
its resistance-and-capacitance extraction (`make rc-study`) the port power
falls 0.91 dB at tt against a goal of 0.5 dB, which stays in
`signoff/pending`.

![Drawn core](doc/rudq_core_layout.png)

The search logic is routed by the stock OpenROAD flow on sky130hd (121
cells, 70 × 70 µm, 20 ns clock, 5% derate). Four planted faults are caught
in the run of record:

| Fault | Kind | Caught by |
|---|---|---|
| `bank_msb_weight`, bit 4 with the units of bit 3 | circuit | bank_bottom, 2.3261 GHz at tt |
| `slow_sink_units`, the slow sink with the fast one's unit count | circuit, model figure | dual_slope_gain, 0 dB at every corner |
| `pair_straps_swapped`, each pair unit gated from its own drain | layout | LVS of the core |
| `pd_sampled_at_edges`, pd clearing the search only at clk_ctrl edges | logic | logic_bench, 7,763,036 failed checks and 28 unknown bits |

In the run of record (8 cores) a trim run took 42 to 56 s, an onset run
129 to 257 s, a burst run 919 to 996 s, a model run 107 to 206 s, the logic
bench 50 s and the flow 207 s. `signoff run` took 1,660 s and 168
CPU-minutes on the macro, faults included, and 34 s on the core, and the
whole of `.ci/run` 1,752 s, within the budget of 40 minutes and 210
CPU-minutes. Every bench limit (trim 10, onset 20, burst 70, model 12,
logic 5 and flow 15 minutes) is at least three times its longest run. The
model's limit was raised from 10 minutes after that run, the only change to
what CI runs since it. Two later clean-clone runs, of commits 96848e1 and
703afeb, printed the same figures and exited 0 after 1,393 s and 1,897 s.
The second took 190 CPU-minutes on the macro, with its longest burst run at
1,207 s, so the CPU budget has little headroom left.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the burst bench (the whole macro) at the typical corner |
| `make test` | everything CI runs: the unit tests, `signoff run` on every configuration in `signoff/`, and `signoff/pending` printed |

`make trim`, `make onset` and `make model` run the other benches at one
corner (`CORNER=ss_hot`), `make logic` and `make flow` the search logic's
bench and its routed flow, and `make layout` draws the core. The recorded
studies outside CI (`make phase-spread`, `rc-study`, `tuning-curve`,
`freq-step`, `held-drift`, `mismatch-hot`, `search-input`,
`onset-schematic`, `burst-step`, `crossings-macro`, `unit-mult`) are
described with their results in the datasheet, and `make blocks` and `make
crossings` run the block decks of `bench/` (`doc/crossings.rst`).

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 (shared library included), Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, KLayout and
the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of
`signoff run`, is signed off. Every figure not met yet stands in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Content |
|---|---|
| `spice/` | one block a file, the coil model and the analog top `rudquench.sp` |
| `rtl/`, `flow/` | the search logic, its d_cosim wrapper, and its OpenROAD settings |
| `bench/` | block decks, corner table and the command benches' drivers |
| `layout/` | Magic script of the drawn core and its picture script |
| `python/rudquench/` | trim, model, benches, studies, measurements, ngspice session |
| `studies/` | configurations of the recorded studies |
| `tests/` | unit tests, `cases/`, `faults/` |
| `signoff/` | configurations, locked limits and `pending` |
| `doc/` | datasheet, design review, crossed corners and failures |
