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

RESULTS_TABLE

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the burst bench (the whole macro) at the typical corner, printing its figures |
| `make test` | everything CI runs: builds the logic, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make trim` and `make onset` run the other two benches at one corner
(`CORNER=ss_hot`, for example).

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
| `bench/` | block testbenches (plain ngspice decks) and the drivers of the command benches |
| `python/rudquench/` | trim procedure, command benches, measurements and the ngspice session |
| `tests/` | unit tests of the measurements, `faults/` with the planted faults |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | datasheet, plan review and design failures |
