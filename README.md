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

The figures below come from the last whole run of `make test`
(`signoff run signoff/rudquench.toml`) at the four corners of the
specification: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss,
1.71 V, 85 C) and ff_cold (ff, 1.89 V, -40 C), with resistor and capacitor
corners that follow the process. Every bench simulates the drawn core's
capacitance-only extraction with the other blocks as schematic. The bench
that printed each figure is named in the last column.

@@TABLE@@

The onset rows run on the extracted core, while the specification takes
onset from the schematic; both are held. The drawn core alone
(`signoff run signoff/rudquench_core.toml`) passes DRC (Magic and KLayout),
LVS and the core_span row at every corner, with @@CORESPAN@@. The core
measures 72 × 308 µm (22,189 µm²).

![Drawn core](doc/rudq_core_layout.png)

The planted faults are caught: the bank fault
(`tests/faults/bank_msb_weight.patch`, bit 4 drawn and netlisted with the
units of bit 3) by the bank_bottom row on the extracted core, and the layout
fault (`tests/faults/pair_straps_swapped.patch`) by LVS. @@TIMES@@ Rows that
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
and power, DAC ends against onset).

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
| `rtl/` | the search logic `rudq_ctrl.sv`, its co-simulation wrapper and build script |
| `bench/` | block testbenches (plain ngspice decks), their corner table and runner, and the drivers of the command benches |
| `layout/` | Magic script of the drawn core `rudq_core` and the script of its picture |
| `python/rudquench/` | trim procedure, command benches, studies, measurements and the ngspice session |
| `studies/` | configuration of the recorded studies outside CI |
| `tests/` | unit tests of the measurements and the search, `faults/` with the planted faults |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits and `pending` |
| `doc/` | datasheet, plan review, crossed corners and design failures |
