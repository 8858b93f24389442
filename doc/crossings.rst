.. ===========================================================================
.. crossings.rst   blocks at crossed corners of supply and temperature
.. ===========================================================================

=====================================
Rudquench blocks at crossed corners
=====================================

The sign-off corners of Rudquench tie process, supply, temperature and the
resistor and capacitor corner together (ss at 1.71 V with res/cap high, ff
at 1.89 V and -40 C with res/cap low). The specification allows any supply
from 1.71 V to 1.89 V, any temperature from -40 C to 85 C, any of the five
process corners and either res/cap corner. The blocks are therefore also run
at crossings of these ranges and judged against what each must do in the
macro. Every figure in sections 3 and 4 comes from a schematic simulation
of a block deck in ``bench/``, with estimated wire loads and no extracted
layout. Section 5 gives the onset bench of the whole macro, with the
extracted core, at the crossings where the slow window misses. None of these
runs is part of the sign-off or of CI.

1. Corners
==========

The table gives the crossings, which were run beside the typical corner.
The seven after tt are the crossings that the specification's ranges call
for. The last two were added because they combine the least MIM capacitance
and resistance with the lowest supply, which no sign-off corner does.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Res/cap
     - Reason
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
     - typical reference
   * - ff_hot
     - ff
     - 1.71
     - 85
     - nominal
     - fast devices at the lowest supply
   * - ff_cold_high
     - ff
     - 1.89
     - -40
     - high
     - lowest onset with the largest MIM and resistors
   * - ss_hot_low
     - ss
     - 1.71
     - 85
     - low
     - slow devices with the least MIM and resistors
   * - sf_hot
     - sf
     - 1.71
     - 85
     - nominal
     - slow NMOS against fast PMOS sources and latches
   * - sf_cold
     - sf
     - 1.89
     - -40
     - nominal
     - as sf_hot, at the other end of supply and temperature
   * - fs_hot
     - fs
     - 1.71
     - 85
     - nominal
     - fast NMOS against slow PMOS sources and latches
   * - fs_cold
     - fs
     - 1.89
     - -40
     - nominal
     - as fs_hot, at the other end of supply and temperature
   * - ss_cold_low
     - ss
     - 1.71
     - -40
     - low
     - shortest RC strobe (res_high_po and MIM both low) against the slowest
       StrongARM, shortest slow-window one-shot on the slowest logic, lowest
       onset at ss against the DAC's bottom code
   * - ff_hot_low
     - ff
     - 1.71
     - 85
     - low
     - least MIM at the lowest supply, for the slow-window one-shot (a MIM
       discharged by a fixed current to an inverter threshold) and the bank
       span

2. Method
=========

Every block deck includes ``$RUDQ_CORNER/corner.spice``, which
``bench/corner.py`` writes for each row of ``bench/corners.txt``. The file
holds the kit's process section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
with its resistor and capacitor files swapped for the chosen corner, the
supply as the parameter ``corner_vdd`` and the temperature as ``.temp``. The
kit's own sections cannot be combined, because tt, ss, ff, sf and fs carry
nominal res/cap, ll, hh, hl and lh carry tt devices, and two ``.lib`` lines
load the models twice. A deck run without the variable or the file stops
with an ngspice error.

The table was made by the command below, which runs two decks at a time,
writes a log a run under ``build/crossings/CORNER/`` and the tables of
section 3 to ``build/crossings/table.rst``.

.. code-block:: sh

   make crossings

Each block is run with its shortest deck: ``core_tank``, ``quench_ramp``,
``dac_transfer``, ``det_threshold``, ``bias_settle`` and ``ctrl_cosim``. A
run fails when ngspice exits non-zero, prints an error line, or the deck
prints a non-zero failure count. The requirements are those that the macro
places on each block.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Requirement
     - Reason
   * - core
     - span_pct
     - at least 10%
     - bank tuning range about its own centre
   * - core
     - pout_clamp_dbm
     - at least 0 dBm
     - port power at the clamp current I_max of the quench deck at the same
       corner, interpolated in dB between the core deck's reads at 9.3 mA
       and 12 mA
   * - core, DAC
     - onset_code
     - 7 to 63
     - onset current of the core deck placed on the DAC's breakpoints of the
       quench deck (real tail current, overshoot included), in codes above
       code 0. The search sets range_err below its margin of 7 codes or at 63
   * - quench
     - ratio
     - 25 within 20%
     - fast to slow slope of the tail current, the technique's ratio of 25
   * - quench
     - slow_ns
     - at least 80 ns
     - slow window from the comparator trip, onset plus 3σ
   * - quench
     - i_max_ma, clamp_ns
     - at least 11 mA, at least 20 ns
     - clamp current and its length, which must cover the last 20 ns
   * - DAC
     - monotonic, step_min_lsb
     - 1, above 0
     - every code step raises the breakpoint
   * - DAC
     - settle_ns
     - below 400 ns
     - code and hold settle between two on-times
   * - detector
     - threshold_mv
     - found below 235 mV
     - a flag within the deck's amplitude sweep, far below the 0.78 V of a
       0 dBm tank
   * - detector
     - onset_first_idle, onset_after_idle
     - low
     - no flag on an idle tank, at start and after a large cycle
   * - bias
     - settle_ns
     - at most 100 ns
     - every bias output within 1% 100 ns after pd falls
   * - search logic
     - done, search_edges
     - 1, at most 7
     - the search ends within 7 quench periods of start

The core deck reads the free-running frequency at codes 0, 15, 16 and 31,
and runs port power and onset at the code nearest 2.440 GHz by its own
reads. The search logic's deck co-simulates the RTL against a bench onset
model, so it shows only that the logic and its output buffers work at the
corner's supply.


3. Results
==========

3.1 Core and coil
-----------------

The core and coil deck gives the bank's frequencies, the code nearest 2.440 GHz, the port power at the quench deck's clamp current and the onset current placed on the DAC's breakpoints. Its figures at each crossing stand beside the typical ones in the first row.

.. list-table:: Core and coil (schematic)
   :header-rows: 1

   * - Corner
     - span_pct (%)
     - f_code0_ghz (GHz)
     - f_code31_ghz (GHz)
     - near_code
     - pout_clamp_dbm (dBm)
     - onset_ma (mA)
     - onset_code (codes)
   * - required
     - at least 10
     -
     -
     -
     - at least 0 at I_max
     -
     - 7 to 63
   * - tt
     - 13.77
     - 2.963
     - 2.246
     - 20
     - 3.554
     - 2.745
     - 16.68
   * - ff_hot
     - 13.86
     - 2.965
     - 2.243
     - 20
     - 3.303
     - 3.294
     - 21.53
   * - ff_cold_high
     - 14.82
     - 2.852
     - 2.116
     - 14
     - 3.955
     - 2.228
     - 12.87
   * - ss_hot_low
     - 12.63
     - 3.081
     - 2.389
     - 27
     - 3.157
     - 3.148
     - 19.72
   * - sf_hot
     - 14
     - 2.974
     - 2.244
     - 20
     - 3.159
     - 3.482
     - 24.51
   * - sf_cold
     - 14.18
     - 2.992
     - 2.249
     - 20
     - 3.782
     - 1.986
     - 12.31
   * - fs_hot
     - 13.38
     - 2.935
     - 2.243
     - 19
     - 3.218
     - 3.543
     - 21.87
   * - fs_cold
     - 13.6
     - 2.958
     - 2.25
     - 20
     - 3.9
     - 2.02
     - 9.684
   * - ss_cold_low
     - 12.78
     - 3.1
     - 2.397
     - 28
     - 3.415
     - 1.786
     - 8.746
   * - ff_hot_low
     - 13.01
     - 3.104
     - 2.389
     - 28
     - 3.371
     - 2.779
     - 17.56

3.2 Quench generator
--------------------

The quench deck gives the tail current's slopes, slow window and clamp at code 32, and the real breakpoint current at codes 0 and 63. A figure in bold misses its requirement.

.. list-table:: Quench generator (schematic)
   :header-rows: 1

   * - Corner
     - slope_ratio
     - slow_ns (ns)
     - i_max_ma (mA)
     - clamp_ns (ns)
     - break_code0_ma (mA)
     - break_code63_ma (mA)
   * - required
     - 25 within 20%
     - at least 80
     - at least 11
     - at least 20
     -
     -
   * - tt
     - 26.82
     - 89.47
     - 12.5
     - 44.97
     - 0.999
     - 7.592
   * - ff_hot
     - 26.53
     - **79.68**
     - 12.52
     - 51.28
     - 1.092
     - 7.533
   * - ff_cold_high
     - 27.17
     - 108.4
     - 12.55
     - 23.74
     - 0.8794
     - 7.48
   * - ss_hot_low
     - 26.92
     - **73.51**
     - 12.32
     - 64.51
     - 1.098
     - 7.648
   * - sf_hot
     - 26.86
     - 87.52
     - 12.41
     - 43.92
     - 0.9392
     - 7.473
   * - sf_cold
     - 28.01
     - 104.2
     - 12.37
     - 35.08
     - 0.6826
     - 7.355
   * - fs_hot
     - 26.11
     - **75.73**
     - 12.41
     - 54.91
     - 1.355
     - 7.656
   * - fs_cold
     - 26.47
     - 92.01
     - 12.54
     - 45.6
     - 0.9999
     - 7.636
   * - ss_cold_low
     - 26.23
     - 84.48
     - 11.93
     - 59.59
     - 0.8683
     - 7.48
   * - ff_hot_low
     - 27.37
     - **70.18**
     - 12.52
     - 67.93
     - 0.9483
     - 7.516

3.3 Breakpoint DAC
------------------

The DAC deck gives the static transfer of the replica and the settling after a code step. The tail currents are computed from the replica, without the comparator's overshoot.

.. list-table:: Breakpoint DAC (schematic)
   :header-rows: 1

   * - Corner
     - monotonic
     - step_min_lsb (LSB)
     - tail0_ma (mA)
     - tail63_ma (mA)
     - settle_ns (ns)
   * - required
     - 1
     - above 0
     -
     -
     - below 400
   * - tt
     - 1
     - 0.9857
     - 1.089
     - 7.833
     - 16.81
   * - ff_hot
     - 1
     - 0.9578
     - 1.084
     - 7.789
     - 20.84
   * - ff_cold_high
     - 1
     - 0.9882
     - 1.166
     - 7.873
     - 19.97
   * - ss_hot_low
     - 1
     - 0.9816
     - 1.067
     - 7.82
     - 13.36
   * - sf_hot
     - 1
     - 0.9648
     - 1.133
     - 7.83
     - 16.89
   * - sf_cold
     - 1
     - 0.9938
     - 1.167
     - 7.898
     - 14.77
   * - fs_hot
     - 1
     - 0.9202
     - 1.152
     - 7.804
     - 34.87
   * - fs_cold
     - 1
     - 0.9916
     - 1.116
     - 7.861
     - 16.33
   * - ss_cold_low
     - 1
     - 0.9902
     - 1.477
     - 8.071
     - 52.14
   * - ff_hot_low
     - 1
     - 0.9867
     - 0.9797
     - 7.766
     - 13.21

3.4 Onset detector
------------------

The detector deck gives the threshold as a differential peak on the tank, the flag after an idle first on-time and after the idle on-time that follows a 0 dBm cycle, and the strobe delay of clk_ctrl.

.. list-table:: Onset detector (schematic)
   :header-rows: 1

   * - Corner
     - threshold_mv (mV)
     - onset_first_idle (V)
     - onset_after_idle (V)
     - clk_delay_ns (ns)
   * - required
     - found below 235
     - below 0.9
     - below 0.9
     -
   * - tt
     - 142.5
     - 4.502e-07
     - 3.848e-07
     - 20.85
   * - ff_hot
     - 147.5
     - 4.958e-05
     - 4.955e-05
     - 21.97
   * - ff_cold_high
     - 142.5
     - 7.097e-08
     - 8.2e-08
     - 24.09
   * - ss_hot_low
     - 142.5
     - 1.24e-06
     - 1.269e-06
     - 17.56
   * - sf_hot
     - 147.5
     - 2.025e-06
     - 2.037e-06
     - 20.6
   * - sf_cold
     - 137.5
     - 2.485e-09
     - -4.255e-08
     - 18.54
   * - fs_hot
     - 147.5
     - 2.701e-05
     - 2.7e-05
     - 23.8
   * - fs_cold
     - 137.5
     - -5.093e-08
     - -3.247e-08
     - 21.08
   * - ss_cold_low
     - 122.5
     - 3.969e-08
     - 2.928e-08
     - 17.45
   * - ff_hot_low
     - 142.5
     - 4.958e-05
     - 4.959e-05
     - 17.22

3.5 Bias
--------

The bias deck gives the slowest settling of the four bias outputs after pd falls and the detector's bias current.

.. list-table:: Bias (schematic)
   :header-rows: 1

   * - Corner
     - settle_ns (ns)
     - ib_det_ua (µA)
   * - required
     - at most 100
     -
   * - tt
     - 34.09
     - 10.05
   * - ff_hot
     - 37.63
     - 10.08
   * - ff_cold_high
     - 30.67
     - 10.04
   * - ss_hot_low
     - 36.87
     - 10.05
   * - sf_hot
     - 37.72
     - 10.08
   * - sf_cold
     - 29.84
     - 10.05
   * - fs_hot
     - 37.86
     - 10.04
   * - fs_cold
     - 29.97
     - 10
   * - ss_cold_low
     - 29.2
     - 10
   * - ff_hot_low
     - 36.56
     - 10.08

3.6 Search logic
----------------

The search logic's deck gives the code found against a bench onset at code 40, the done flag and the number of quench periods taken.

.. list-table:: Search logic (schematic)
   :header-rows: 1

   * - Corner
     - code_final
     - done
     - search_edges
   * - required
     -
     - 1
     - at most 7
   * - tt
     - 33
     - 1
     - 7
   * - ff_hot
     - 33
     - 1
     - 7
   * - ff_cold_high
     - 33
     - 1
     - 7
   * - ss_hot_low
     - 33
     - 1
     - 7
   * - sf_hot
     - 33
     - 1
     - 7
   * - sf_cold
     - 33
     - 1
     - 7
   * - fs_hot
     - 33
     - 1
     - 7
   * - fs_cold
     - 33
     - 1
     - 7
   * - ss_cold_low
     - 33
     - 1
     - 7
   * - ff_hot_low
     - 33
     - 1
     - 7

4. Cases that miss
==================

Every deck ran without error at every crossing. The core, the DAC, the
detector, the bias and the search logic meet their requirements at all of
them, and so does the quench generator's slope ratio. The quench
generator's slow window misses at four crossings, as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners that miss
     - Typical
     - Worst
   * - slow window
     - ff_hot, fs_hot, ss_hot_low, ff_hot_low
     - 89.5 ns
     - 70.2 ns at ff_hot_low

The slow window is set by the one-shot, a MIM discharged by a fixed current
to an inverter threshold, so it shortens with the MIM's low corner and with
the supply. Every crossing that misses combines 85 C with 1.71 V, and the
two worst add the low MIM corner, which no sign-off corner combines with the
lowest supply. At 70 ns the window falls 10 ns short of the 80 ns that
onset plus 3σ needs. The whole macro was then run at these four crossings
with 20 mismatch samples each (section 5). Onset lies inside the slow
segment in every run, so the budget's shortfall costs no row there.

Two figures pass with little margin. At ss_cold_low, onset sits 8.7
codes above the DAC's code 0, against the search's margin of 7, so a part
there is close to range_err. At ff_cold_high the clamp lasts 23.7 ns
against the 20 ns that the output window needs. Note that the core deck's
onset is read on the core alone with a 20 fF detector load per side, so its
code position is an estimate.

5. Onset of the whole macro
===========================

The 80 ns budget of the slow window stands for what the specification asks
of the macro: at the searched DAC code, onset must lie between the
breakpoint and the end of the slow segment. The sign-off's onset bench
(``bench/onset.py``) judges this on the whole macro through the locked rows
onset_above_break and onset_below_end, both at least 0%. It trims the bank
at 27 C and 1.8 V and holds the code at the corner, finds onset from the
tank's net conductance against tail current, finds the code on which the
search of ``rtl/rudq_ctrl.sv`` ends with the macro's own onset flag, and
reads the knees of the tail current in one on-time at that code.

The configuration ``studies/rudquench_crossings.toml`` includes the locked
limits and adds the four crossings as corners, defined as in
``bench/corners.txt``, so the locked rows are judged there unchanged, the
two mismatch rows with their 20 fixed-seed samples at each crossing. The
core is the drawn one, extracted with capacitance only, and the other blocks
are simulated from their schematics, as in sign-off. The tables were made
by the command below, which runs ``signoff sim
studies/rudquench_crossings.toml onset --corner CORNER --samples 20`` at
each crossing in turn, with its logs under
``build/studies/crossings/CORNER/``. The runs of record used the netlists and
layout of commit 8fe2e56 (the redrawn core, whose mirror diode units sit in
the tail row) and the same command, eight runs at a time.

.. code-block:: sh

   make crossings-macro

The first table gives the figures printed by the bench for the nominal draw
at each crossing. The margins are (onset - breakpoint) / onset and (end of
the slow segment - onset) / onset. The slow segment is the time between the
two knees of the tail current. The one-shot's slow window from the schematic
quench deck of section 3.2 was 79.7, 75.7, 73.5 and 70.2 ns at these four
crossings.

.. list-table:: Onset of the whole macro, nominal draw (extracted core)
   :header-rows: 1

   * - Corner
     - Bank code
     - Searched code
     - break_ma (mA)
     - onset_ma (mA)
     - end_ma (mA)
     - below_onset_pct (%)
     - above_onset_pct (%)
     - slope_ratio
     - Slow segment (ns)
   * - ff_hot
     - 14
     - 17
     - 2.859
     - 3.418
     - 4.014
     - 16.35
     - 17.46
     - 23.04
     - 76.7
   * - fs_hot
     - 14
     - 19
     - 3.226
     - 3.748
     - 4.329
     - 13.95
     - 15.48
     - 24.43
     - 72.9
   * - ss_hot_low
     - 22
     - 16
     - 2.833
     - 3.425
     - 4.186
     - 17.29
     - 22.19
     - 22.74
     - 70.6
   * - ff_hot_low
     - 22
     - 13
     - 2.346
     - 2.942
     - 3.690
     - 20.28
     - 25.41
     - 21.02
     - 67.2

.. list-table:: The 20 mismatch samples at each crossing (extracted core)
   :header-rows: 1

   * - Corner
     - Samples
     - Searched codes
     - below_onset_pct, least (%)
     - above_onset_pct, least (%)
     - slope_ratio, range
   * - ff_hot
     - 20
     - 15 to 23
     - 12.30
     - 16.35
     - 19.0 to 24.9 (1 outside 20 to 30)
   * - fs_hot
     - 20
     - 17 to 25
     - 10.79
     - 12.15
     - 18.9 to 25.7 (1 outside 20 to 30)
   * - ss_hot_low
     - 20
     - 13 to 22
     - 14.25
     - 17.68
     - 18.1 to 23.2 (4 outside 20 to 30)
   * - ff_hot_low
     - 20
     - 10 to 18
     - 17.96
     - 19.87
     - 17.3 to 21.7 (11 outside 20 to 30)

Onset lies inside the slow segment at all four crossings and in all 80
samples, so both onset rows and both mismatch rows are met there. The least
margins are 10.8% below onset and 12.2% above it, both at fs_hot. The slow
segment is shorter than the 80 ns budget at every crossing, yet it spans
1.10 to 1.34 mA of tail current for the nominal draw. The 80 ns budget stood
for exactly this condition, so it is replaced by the rows themselves.

The project's slope-ratio row (20 to 30) is met for the nominal draw at
every crossing, but 1 to 11 samples of 20 fall outside it at each, from
17.3 to 25.7, most of them at ff_hot_low, where the ratio sits near 21 for
the nominal draw. The row is open in the sign-off at ss_cold
(``signoff/pending``). On the core before its wiring was redrawn (commit
2ff0664) the same runs gave least margins of 12.8% and 9.0% and 1 to 9
samples outside the slope-ratio row.

6. Run time
===========

The tables of section 3 were made by ``make crossings`` on the netlists of
commit 8fe2e56: 60 runs of all decks, two at a time, in 969 s on 8 cores
shared with the onset runs of section 5. The longest single runs were
det_threshold, dac_transfer and core_tank, each one to two minutes under
that load.

The onset runs of section 5 took 71 to 166 s each, eight at a time on 8
cores shared with the block decks, and 269 to 390 s for the 21 runs of one
crossing (about 1,280 s for all four).
