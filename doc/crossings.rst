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
macro. Every figure in this document comes from a schematic simulation of a
block deck in ``bench/``, with estimated wire loads and no extracted layout.
None of these runs is part of the sign-off or of CI.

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
     - 12.3
     - 2.761
     - 2.156
     - 14
     - 2.987
     - 2.667
     - 15.92
   * - ff_hot
     - 12.38
     - 2.763
     - 2.154
     - 14
     - 2.791
     - 3.174
     - 21.12
   * - ff_cold_high
     - 13.21
     - 2.65
     - 2.031
     - 8
     - 3.306
     - 2.202
     - 12.94
   * - ss_hot_low
     - 11.32
     - 2.88
     - 2.294
     - 21
     - 2.606
     - 3.072
     - 18.65
   * - sf_hot
     - 12.5
     - 2.77
     - 2.154
     - 14
     - 2.652
     - 3.355
     - 24.1
   * - sf_cold
     - 12.65
     - 2.784
     - 2.159
     - 14
     - 3.174
     - 1.949
     - 11.1
   * - fs_hot
     - 11.97
     - 2.739
     - 2.153
     - 13
     - 2.722
     - 3.414
     - 21.64
   * - fs_cold
     - 12.15
     - 2.757
     - 2.159
     - 14
     - 3.286
     - 1.982
     - 8.664
   * - ss_cold_low
     - 11.43
     - 2.896
     - 2.302
     - 22
     - 2.801
     - 1.762
     - 7.197
   * - ff_hot_low
     - 11.63
     - 2.898
     - 2.294
     - 21
     - 2.888
     - 2.691
     - 16.2

3.2 Quench generator
--------------------

The quench deck gives the tail current's slopes, slow window and clamp at code 32, and the real breakpoint current at codes 0 and 63. A figure in bold misses its requirement.

.. list-table:: Quench generator (schematic)
   :header-rows: 1

   * - Corner
     - ratio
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
     - **33.82**
     - 89.45
     - 11.67
     - 46.94
     - 1.137
     - 7.188
   * - ff_hot
     - **30.58**
     - **79.69**
     - 11.7
     - 53.2
     - 1.169
     - 7.15
   * - ff_cold_high
     - **33.39**
     - 108.4
     - 11.7
     - 25.35
     - 0.9493
     - 7.047
   * - ss_hot_low
     - **35.32**
     - **73.52**
     - 11.51
     - 66.81
     - 1.31
     - 7.263
   * - sf_hot
     - **30.98**
     - 87.52
     - 11.59
     - 45.87
     - 1.05
     - 7.075
   * - sf_cold
     - **35.54**
     - 104.3
     - 11.52
     - 37.12
     - 0.8788
     - 6.952
   * - fs_hot
     - **32.36**
     - **75.7**
     - 11.6
     - 56.91
     - 1.402
     - 7.259
   * - fs_cold
     - **36.15**
     - 92.01
     - 11.69
     - 47.52
     - 1.147
     - 7.215
   * - ss_cold_low
     - **41.98**
     - 84.49
     - 11.12
     - 61.87
     - 1.082
     - 7.034
   * - ff_hot_low
     - **32.24**
     - **70.2**
     - 11.7
     - 70.29
     - 1.149
     - 7.146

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
     - 0.9938
     - 1.154
     - 7.399
     - 20.34
   * - ff_hot
     - 1
     - 0.9832
     - 1.125
     - 7.379
     - 28
   * - ff_cold_high
     - 1
     - 0.995
     - 1.166
     - 7.404
     - 24.71
   * - ss_hot_low
     - 1
     - 0.9918
     - 1.173
     - 7.406
     - 15.77
   * - sf_hot
     - 1
     - 0.9857
     - 1.173
     - 7.402
     - 20.71
   * - sf_cold
     - 1
     - 0.9972
     - 1.215
     - 7.429
     - 15.97
   * - fs_hot
     - 1
     - 0.9686
     - 1.159
     - 7.385
     - 61.92
   * - fs_cold
     - 1
     - 0.9962
     - 1.175
     - 7.41
     - 19.68
   * - ss_cold_low
     - 1
     - 0.9953
     - 1.462
     - 7.538
     - 57.54
   * - ff_hot_low
     - 1
     - 0.9907
     - 1.104
     - 7.378
     - 15.86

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
     - -2.211e-08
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
     - 26.63
     - 10.05
   * - ff_hot
     - 29.36
     - 10.08
   * - ff_cold_high
     - 24.13
     - 10.04
   * - ss_hot_low
     - 28.59
     - 10.05
   * - sf_hot
     - 29.48
     - 10.08
   * - sf_cold
     - 23.31
     - 10.05
   * - fs_hot
     - 29.61
     - 10.04
   * - fs_cold
     - 23.38
     - 10
   * - ss_cold_low
     - 22.64
     - 10
   * - ff_hot_low
     - 28.27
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

Every deck ran without error at every crossing, and the core, the DAC, the
detector, the bias and the search logic meet their requirements at all of
them. The quench generator misses two of its own, as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners that miss
     - Typical
     - Worst
   * - slope ratio in tail current
     - every corner, tt included
     - 33.8
     - 42.0 at ss_cold_low
   * - slow window
     - ff_hot, fs_hot, ss_hot_low, ff_hot_low
     - 89.5 ns
     - 70.2 ns at ff_hot_low

The slope ratio is the open case of the tail mirror's pole, measured in tail
current rather than on the ramp (24.9 at typical on the ramp). The slow
window is set by the one-shot, a MIM discharged by a fixed current to an
inverter threshold, so it shortens with the MIM's low corner and with the
supply. Every crossing that misses combines 85 C with 1.71 V, and the two
worst add the low MIM corner, which no sign-off corner combines with the
lowest supply. At 70 ns the window falls 10 ns short of the 80 ns that
onset plus 3σ needs.

Two figures pass with little margin. At ss_cold_low, onset sits 7.2 codes
above the DAC's code 0, against the search's margin of 7, so a part there is
close to range_err. At ff_cold_high the clamp lasts 25.4 ns against the 20 ns
that the output window needs. Note that the core deck's onset (2.67 mA at
typical) is read on the core alone with a 20 fF detector load per side, so
its code position is an estimate. The onset bench on the whole macro gives the
sign-off figure.

5. Run time
===========

``make crossings`` took 37 minutes of wall time for 60 runs on 8 shared
cores, two runs at a time (72 CPU-minutes). The longest single runs were
det_threshold (up to 170 s), dac_transfer (up to 138 s) and core_tank (up to
112 s).
