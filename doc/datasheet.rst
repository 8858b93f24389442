.. ===========================================================================
.. datasheet.rst   Rudquench macro datasheet
.. ===========================================================================

=====================================================
Rudquench 2.44 GHz super-regenerative amplifier macro
=====================================================

1. Description
==============

Rudquench is the active reflector of a 2.44 GHz FMCW radar localization tag
on SKY130. A cross-coupled NMOS LC oscillator is switched on for 180 ns of
every 600 ns quench period. Its tail current rises quickly to a breakpoint
set just below oscillation onset, then 25 times more slowly through onset,
then quickly again to a clamp near 12 mA. The oscillation that builds up
during the slow segment starts from the antenna signal, so each burst keeps
the phase of a -75 dBm input, and the clamp lifts it to 0 dBm or more into
the 100 Ω antenna before the on-time ends.

The slow segment widens the Gaussian sensitivity window of the regenerative
growth by the square root of the slope ratio, which raises the linear-mode
regenerative gain without lowering the quench rate (the dual-slope quench of
"A K-band SiGe Super-Regenerative Amplifier for FMCW Radar Active Reflector
Applications", section II-B).

2. Ports
========

The macro has the following ports. Digital inputs are static or slow tester
levels, and each enters its block through a transistor inverter.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V
   * - ant_p, ant_n
     - inout
     - antenna, 100 Ω differential, through MIM coupling capacitors
   * - quench
     - input
     - quench clock, 600 ns period, 180 ns high (oscillator enabled)
   * - iref
     - input
     - reference current, 10 µA sunk into the macro
   * - pd
     - input
     - power-down, active high; the search logic keeps its code
   * - bank[4:0]
     - input
     - capacitor bank code, set by the tester
   * - start
     - input
     - rising edge starts the breakpoint search
   * - rst_n
     - input
     - logic reset, active low
   * - onset
     - output
     - oscillation flagged at the end of the last on-time
   * - done, range_err
     - output
     - search finished; search could not place the breakpoint

3. Blocks
=========

The analog top ``rudquench`` holds five blocks and the coil model. Each is one
hand-written subcircuit in ``spice/``.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Content
     - Main sizes
   * - rudq_coil
     - model of the off-core coil: two halves coupled with k = 0.5 and
       series loss for Q = 10
     - L_diff 2.0 nH, R_p about 307 Ω diff
   * - rudq_core
     - cross-coupled pair, tail of 48 mirror units on vtg and the mirror's
       two diode units in the same row, MIM tail capacitor, 5-bit binary
       MIM bank with series NMOS switches, fixed MIM, coupling MIM to the
       antenna
     - pair 12 fingers of 6/0.25 µm a side, tail 48 × 4/0.5 µm, tail
       capacitor 7.3 pF, bank unit 74 fF a side, fixed 0.86 pF diff,
       coupling 0.89 pF
   * - rudq_quench
     - ramp MIM reset to a pedestal, 25 + 1 unit current sinks (I_fast and
       I_slow), degenerated V-to-I subtracting from a 56-unit I_max source
       into vtg, the mirror input drawn in the core, continuous-time comparator
       against vbrk, one-shot ending the slow window, hold gating
     - V-to-I 16.5 mA/V of tail, slow window about 90 ns, I_max about
       12.5 mA
   * - rudq_dac
     - 6-bit binary current DAC of 80 units (one instance a bit, m and
       mult) into a replica of the V-to-I, giving vbrk, with an offset of
       three I_max source units
     - about 105 µA of breakpoint a code, 1.00 mA to 7.59 mA at tt
   * - rudq_det
     - NMOS peak followers on the tank against their own idle level,
       sampled on a capacitor in the off-time and lifted by a capacitor
       ratio, StrongARM clocked by quench falling, SR latch, unbiased RC
       strobe delay giving clk_ctrl
     - threshold about 140 mV diff peak, clk_ctrl about 21 ns after quench
       falls
   * - rudq_bias
     - NMOS diode on iref, mirrors to every block behind power-down switches
       that leave the gate lines biased
     - settles to 1% in under 35 ns after pd falls

3.1 Drawn core
--------------

The oscillator core ``rudq_core`` is drawn by ``layout/rudq_core.tcl``, a
Magic script that places the kit's device generators and wires them with
explicit paint. The pair is one row of 2-finger units of the two sides in
turn, with dummies at both ends and a gate contact at both ends of every
finger. The 48 tail units and the mirror's two diode units form one device
row with a dummy at each end, the diode units in the middle, all on one
metal2 source strap. The tail capacitor's four 30 µm MIMs lie below that
row, their bottom plates on the vss strap and their top plates joined to
the tail's drain plate by a metal5 sheet. The fixed and coupling
capacitors sit between the pair and the bank, next to the tank ports. The 31 bank rows are mirrored about
the tank's axis, the tank_n half a copy of the tank_p half. Each row holds
one unit: its switch is a single 16 µm finger along the row, and the first
row of a bit also holds that bit's two clamps. The tank nodes run on
metal 5. The core measures 85.66 × 375.38 µm (32,155 µm²) and passes
Magic's and KLayout's DRC and an LVS match in ``signoff run
signoff/rudquench_core.toml``. Its capacitance-only extraction adds about
0.2 pF across the tank, which the fixed capacitor already leaves out.

Every high-current path carries via arrays at its changes of level, and
the tail's source strap is tied along its whole length to a vss strap on
metal 3 and 4 that reaches the rail at both ends. The straps are sized for
15 mA of tail against the kit's average current density at 90 C
(2.8 mA/µm on metal 1 and 2, 6.8 mA/µm on metal 3 and 4, 0.29 mA a via1
cut). The tightest are the pair's drain strips, at 2.7 mA/µm and 0.25 mA a
cut.

.. figure:: rudq_core_layout.png

   The drawn core: the tail capacitor at the bottom, the tail array, the
   pair, the fixed and coupling capacitors and the mirrored bank rows with
   their switches across the axis.

4. Operation
============

4.1 Quench
----------

The quench generator shapes the tail current in every on-time. The table
gives the typical waveform, in tail current.

.. list-table::
   :header-rows: 1

   * - Segment
     - Tail current
     - Slope
     - Duration
   * - off
     - about 50 µA, ramp held at the pedestal
     -
     - 420 ns
   * - fast
     - 0 to the breakpoint
     - about 0.3 mA/ns (static)
     - about 12 ns
   * - slow
     - from the breakpoint
     - fast slope / 25
     - about 90 ns from the comparator trip
   * - fast again
     - to I_max, about 12.5 mA
     - fast slope
     - about 25 ns
   * - clamp
     - I_max
     - 0
     - about 45 ns, covering the last 20 ns

4.2 Trim
--------

Trim has two steps, both taken at the operating supply and temperature of
the application.

1. The tester holds quench high, so the tail stays at its clamp, and reads
   the free-running frequency at 27 C and 1.8 V. ``python/rudquench/trim.py``
   finds the last code whose frequency lies above 2.440 GHz, walking from
   code 15 with 1/f² taken as linear in the code, keeps whichever of that
   code and the next lies nearer 2.440 GHz and sets it on the bank pins.
   Frequency falls as the code rises, so the result is the code nearest
   2.440 GHz, as a binary search would find it, in four to seven reads. In simulation a read
   runs 11 ns from a kicked start at a fixed 20 ps step and counts the
   periods of its last 6 ns. The trapezoidal rule runs the tank slow at that
   step, so the read f_n is corrected to f = tan(π f_n h)/(π h), which agrees
   with a 2.5 ps reference within 0.18 MHz at codes 0, 15 and 31
   (``make freq-step``, extracted core, tt, 135 s, the core of commit
   17e3dea with its tail capacitor).
2. The tester raises start. The search logic holds the tail at the trial
   breakpoint (hold high) and tries DAC bits from the MSB, one per quench
   period. A set onset flag clears the bit under test. The last decision
   subtracts a margin of 7 codes, drops hold and raises done, at most 7
   periods after the start edge. A result below 7 or at 63 sets range_err,
   and the part must then be rejected. During the search the antenna must
   be quiet or carry an input of at most -55 dBm, the range over which the
   search at tt finds the same code (section 5.4).

The tester reads the frequency at the clamp, where the tail carries about
12 mA, while the tank regenerates near the onset current, where the
sensitivity window is centred. A 7.3 pF capacitor on the tail node keeps
the two together. Without it the common-source node swings at twice the
carrier at the clamp, and the pair shows about 10 fF less capacitance
than at the onset bias, which put the clamp frequency 7 to 12 MHz above the
window's centre. With it the tank's resonance at the onset bias lies within
1.7 MHz of the frequency that trim reads at every corner (section 5). The
window passes a Gaussian band of about 10 MHz (σ), so an input at the
trimmed frequency reaches the regeneration less than 0.1 dB down.

The tester steps and their limits are given in the following table. A part
that misses a limit is rejected.

.. list-table::
   :header-rows: 1
   :widths: 8 44 48

   * - Step
     - Tester action
     - Limit
   * - 1a
     - Hold quench high, set 1.8 V and 27 C, apply iref, pd low
     - tail at its clamp, supply current steady
   * - 1b
     - Read the free-running frequency at the codes that
       ``python/rudquench/trim.py`` asks for, and set the code it returns on
       bank[4:0]
     - four to seven reads; the held code reads 2.440 GHz within half a
       code step (9.2 MHz near 2.44 GHz at tt), else the part is out of
       the bank's range
   * - 2a
     - Set the application's supply and temperature, run quench, pulse rst_n
       low, keep the antenna quiet or below -55 dBm
     -
   * - 2b
     - Raise start and wait 8 quench periods (4.8 µs)
     - done high and range_err low after at most 7 periods
   * - 2c
     - Keep the bank code and the searched code, which the logic holds
     - repeat step 2 after rst_n, a loss of supply, or a change of more
       than ±20 C or ±50 mV

The code found by the search is valid for the supply and temperature at
which it was found. It holds through a change of up to ±20 C and ±50 mV
from those conditions. ``make held-drift`` searches at one end of that
drift about tt and runs the held code at the other, on the extracted core,
and onset stays inside the slow segment both ways, as the table shows. After
a larger change of temperature or supply the search must be repeated.

.. list-table::
   :header-rows: 1

   * - Direction
     - Search at
     - Run at
     - Code
     - Breakpoint below onset
     - End above onset
   * - warming
     - 1.85 V, 7 C
     - 1.75 V, 47 C
     - 10
     - 31.4%
     - 9.9%
   * - cooling
     - 1.75 V, 47 C
     - 1.85 V, 7 C
     - 14
     - 7.6%
     - 31.4%

Both rows come from one run of ``make held-drift`` (3 minutes) on the
netlists and layout of commit 8fe2e56.

4.3 Power-down
--------------

pd opens the output branches of the bias block and leaves its gate lines
biased, so the quench and detector currents return within 35 ns of pd
falling. The DAC's branch stays on through pd, because its gate line (then
4.3 pF) took 0.46 µs to recover, so about 50 µA still flows in power-down.
The DAC's three offset units sit on the quench's pfet line and return with
it. The search logic sees pd asynchronously: a running search is
aborted and the previous code restored. pd never changes a finished code, so
a burst after power-down needs no new search at unchanged conditions.

4.4 Search logic
----------------

The search logic ``rtl/rudq_ctrl.sv`` runs on clk_ctrl, which the detector
derives from quench through an unbiased RC delay, so it runs through pd.
clk_ctrl rises about 20 ns after quench falls, once the onset flag is
settled, and falls about 20 ns after quench rises. Its registers are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Register
     - Bits
     - Cleared by
     - Function
   * - start_sampled
     - 1
     - rst_n
     - start, taken on the falling edge of clk_ctrl
   * - start_seen
     - 1
     - rst_n
     - the sample at the rising edge before, for the start edge
   * - ready
     - 1
     - rst_n, pd
     - set at the first rising edge after pd falls, so the on-time after
       pd is never decided on
   * - searching
     - 1
     - rst_n, pd
     - a search runs, drives hold
   * - trial, mask
     - 6 + 6
     - rst_n, pd
     - code under test and the bit being decided
   * - result
     - 6
     - rst_n
     - held code, less the margin of 7
   * - done, range_err
     - 1 + 1
     - rst_n
     - search finished, result below 7 or at 63

start is a tester level with no phase to clk_ctrl, so it enters one register
on the falling edge, and the search reads only that register at the next
rising edge. A rise of start therefore starts the search at the first
rising edge that follows a falling edge after it, and done rises at most
7 quench periods and the 180 ns low phase of clk_ctrl after start rises,
within the 8 cycles of the specification. A start that rises less than a
quench period after pd falls is done within 8 periods of the later of the
two edges. pd clears the search state asynchronously,
so hold falls at once and the previous result drives the DAC again. done and
range_err then read 0 until a search ends. start acts on its rising edge
only and is ignored while a search runs.

5. Characteristics
==================

The table gives the figures of the benches of ``signoff/rudquench.toml`` in
the run of ``.ci/run`` on a clean clone of commit cee716a. The corners are
tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and
ff_cold (1.89 V, -40 C), with resistor and capacitor corners that follow the
process. The view column says what each figure was read on. Extracted means
the drawn core's capacitance-only extraction with the other blocks as
schematic, model means ``python/rudquench/model.py`` with its parameters
from simulations of that netlist at the corner, and estimate means a figure
from ``.noise``. The frequency and span come from the trim bench, the burst
figures from the burst bench, whose search runs ``rtl/rudq_ctrl.sv``
through d_cosim and whose antenna carries the macro's estimated noise, and
the onset figures from the onset bench. The logic and flow rows are taken
at one corner because their benches run no transistors or time their own
corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 7 5

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - View
     - Bench
   * - Free-running frequency, trimmed code held (GHz)
     - 2.415 to 2.465
     - 2.4363
     - 2.4355
     - 2.4337
     - 2.4362
     - extracted
     - trim
   * - Bank code found at 27 C, 1.8 V
     -
     - 14
     - 8
     - 8
     - 22
     - extracted
     - trim
   * - Bank span about its centre (%)
     - ≥ 10
     - 11.50
     - 12.20
     - 12.20
     - 10.78
     - extracted
     - trim
   * - Code 0 / code 31 frequency (GHz)
     - ≥ 2.684 / ≤ 2.196 at tt
     - 2.7414 / 2.1758
     - 2.6289 / 2.0570
     - 2.6268 / 2.0554
     - 2.8680 / 2.3100
     - extracted
     - trim
   * - Free-running frequency less the onset resonance (MHz)
     -
     - -1.4
     - -0.3
     - -1.7
     - +1.4
     - extracted
     - burst
   * - Least / largest phase step (deg)
     - 65 / 115
     - 80.5 / 105.5
     - 84.7 / 92.7
     - 86.6 / 100.6
     - 80.0 / 109.6
     - extracted
     - burst
   * - Peak output power, last 20 ns (dBm)
     - ≥ 0
     - 4.30
     - 4.21
     - 2.89
     - 4.93
     - extracted
     - burst
   * - First coherent burst after pd (µs)
     - ≤ 1.5
     - 0.71
     - 0.73
     - 0.72
     - 0.25
     - extracted
     - burst
   * - Search cycles
     - ≤ 8
     - 7
     - 7
     - 7
     - 7
     - extracted, RTL
     - burst
   * - Coherent bursts of 4
     - 4
     - 4
     - 4
     - 4
     - 4
     - extracted
     - burst
   * - Control on-times, output off the input step (deg)
     - ≤ 25 (own row)
     - 12.0
     - 7.2
     - 7.9
     - 5.6
     - extracted
     - burst
   * - Average power (mW)
     - ≤ 8 at tt
     - 5.90
     - 4.73
     - 5.70
     - 6.36
     - extracted
     - burst
   * - Onset current (mA)
     -
     - 2.87
     - 2.46
     - 4.83
     - 1.79
     - extracted
     - onset
   * - Breakpoint below onset (%)
     - ≥ 0
     - 22.5
     - 19.9
     - 10.3
     - 34.9
     - extracted
     - onset
   * - End of slow segment above onset (%)
     - ≥ 0
     - 25.0
     - 35.2
     - 11.9
     - 60.2
     - extracted
     - onset
   * - Tail slope ratio
     - 20 to 30 (own row)
     - 21.8
     - 30.04
     - 25.9
     - 12.6
     - extracted
     - onset
   * - Breakpoint below / end above onset, least of 20 mismatch samples at tt (%)
     - ≥ 0
     - 18.1 / 18.3
     -
     -
     -
     - extracted
     - onset
   * - Tail slope ratio, range of the 20 samples
     - 20 to 30 (own row)
     - 18.95 to 28.60
     -
     -
     -
     - extracted
     - onset
   * - Dual-slope regenerative gain (dB)
     - ≥ 8
     - 12.82
     - 14.13
     - 13.37
     - 9.74
     - model
     - model
   * - Envelope rise time, model against transistors (%)
     - ≤ 15 at tt
     - 0.41
     -
     -
     -
     - model, extracted
     - model
   * - Noise figure at the onset bias (dB)
     -
     - 7.65
     - 7.14
     - 7.38
     - 7.77
     - estimate
     - model
   * - Sensitivity at 3 dB SNR (dBm)
     - ≤ -95 (stretch)
     - -90.29
     - -91.92
     - -91.96
     - -89.65
     - model, estimate
     - model
   * - Failed checks of the logic bench
     - 0
     - 0
     -
     -
     -
     - RTL
     - logic
   * - Output bits unknown after reset
     - 0
     - 0
     -
     -
     -
     - RTL
     - logic
   * - Routing and antenna violations
     - 0
     - 0
     -
     -
     -
     - routed
     - flow
   * - Setup / hold slack, slow / fast corner (ns)
     - ≥ 0
     - 2.94 / 0.22, 3.57 / 0.19
     -
     -
     -
     - routed
     - flow

The first coherent burst after the second power-down, released 5 ns into an
on-time, came in that same on-time at ff_cold in this run. Its ramp runs no
slow segment, so its phase comes from the bias rather than the input, and
it landed within 25° of the settled phase by chance. At the other corners
the next burst was the first.

5.1 Mismatch at ss_hot
----------------------

``make mismatch-hot`` runs 20 fixed-seed mismatch samples at ss_hot, where
the tail current and gm are least and onset is highest, at bank code 8 (the
code the trim finds there). Each sample reads the clamp current and the port
power with the quench held high, the held breakpoint at DAC codes 0 and 63,
and the onset current. The table gives the spread over the samples
(extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Mean
     - Greatest
     - σ
   * - I_max (mA)
     - 11.26
     - 11.56
     - 11.89
     - 0.17
   * - Port power at the clamp (dBm)
     - 1.85
     - 2.12
     - 2.41
     - 0.15
   * - Held breakpoint at code 0 (mA)
     - 1.01
     - 1.36
     - 1.68
     - 0.18
   * - Held breakpoint at code 63 (mA)
     - 6.90
     - 7.31
     - 7.60
     - 0.16
   * - Onset current (mA)
     - 4.829
     - 4.834
     - 4.841
     - 0.003
   * - Code 63 above onset (%)
     - 42.6
     - 51.2
     - 57.2
     - 3.3
   * - Code 0 below onset (%)
     - 65.3
     - 71.8
     - 79.2
     - 3.8

I_max spreads by 1.4% (σ), against about 5% when the source's units were
copies made with ``m`` alone, and the clamp keeps at least 1.85 dBm at the
port in every sample, 1.85 dB above the pout limit. Code 63 stays at least
42.6% above onset, so the search does not run out of range at ss_hot. The
units are written as one instance a group with ``m=N mult=N``, whose spread
matches that of N separate units (``make unit-mult``: 2.06% against 1.97%
for the clamp source in 180 draws each). The table comes from ``make
mismatch-hot`` on the redrawn core of commit 8fe2e56, whose mirror diode
units sit in the tail row. On the core before, I_max read 11.27 to
12.03 mA and the clamp at least 1.88 dBm.

5.2 Curves
----------

The curves below are drawn by ``python/rudquench/plots.py`` (``make plots``)
from the waveforms that the typical runs of the onset and burst benches saved
in the run of section 5. All three are from the extracted core at tt. The
breakpoint and the end of the slow segment marked on the tail current are
those of the committed knee search.

.. figure:: bank_tuning.png

   Free-running frequency of every bank code with the quench held high, at
   1.8 V and 27 C (``make tuning-curve``, extracted core, tt, commit
   dcdc469, 32 reads in 4 minutes). The frequency falls at every code, by
   25.4 MHz from code 0 to 1 down to 12.6 MHz from code 30 to 31, from
   2.7414 GHz at code 0 to 2.1758 GHz at code 31. Near 2.44 GHz a code
   moves the frequency by 17.5 to 19.7 MHz.

.. figure:: quench_tail.png

   Tail current in the on-time after the search, at the searched code, with
   the breakpoint and end of the slow segment read by the onset bench and the
   onset current from the conductance points. The tail is the coil's
   common-mode current less the tail capacitor's, averaged over a carrier
   period.

.. figure:: onset_conductance.png

   Net differential conductance of the tank, antenna load included, against
   tail current. The tail is set by scaling the reference current with the
   quench held high.

.. figure:: burst_envelope.png

   Power envelope at the antenna port from the first power-down release on,
   with a -75 dBm input that is on from 30 ns before each on-time and whose
   phase steps 90 degrees each period, 0 and 180 degrees into the last two
   (control) on-times. The gap from 2.6 to 4.8 µs is the second
   power-down, 2.1 µs long. The long burst near 4.85 µs belongs to the
   on-time in which pd is released 5 ns after its start. Its ramp runs no
   slow segment, so it starts from the bias and not from the input.

5.3 Onset on the schematic
--------------------------

The specification takes onset from the schematic, whereas the onset rows of
section 5 are read on the extracted core. ``make onset-schematic`` runs the
onset bench at the four corners from ``studies/rudquench_schematic.toml``,
in which every block is simulated as schematic, the core included. The top
has carried no wire load on the tank nodes since the core was drawn, because
the extraction holds that wiring, so the configuration includes
``studies/tank_wire.sp``, the earlier estimate of 15 fF from each tank node
to vss. The schematic then lacks most of the 0.2 pF of drawn tank wiring,
and the trim sets six or seven more bank codes at every corner. The table gives each
figure as schematic / extracted. The extracted figures are those of
section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Bank code found at 27 C, 1.8 V
     - 21 / 14
     - 14 / 8
     - 14 / 8
     - 29 / 22
   * - Onset current (mA)
     - 2.756 / 2.874
     - 2.369 / 2.458
     - 4.670 / 4.833
     - 1.689 / 1.787
   * - Searched code
     - 11 / 12
     - 10 / 11
     - 29 / 31
     - 3 / 4
   * - Breakpoint below onset (%)
     - 21.6 / 21.7
     - 20.5 / 19.7
     - 11.1 / 10.0
     - 48.7 / 48.9
   * - End of slow segment above onset (%)
     - 27.3 / 26.1
     - 26.1 / 26.3
     - 11.5 / 11.8
     - 41.9 / 40.8
   * - Tail slope ratio
     - 26.5 / 26.3
     - 35.7 / 35.6
     - 26.0 / 25.9
     - not read / not read

Onset on the schematic lies 3% to 6% below onset on the extracted core,
and the search follows it with one or two codes less. The lesser of the two
margins is lower on the extracted core at ss_cold, ss_hot and ff_cold, by
0.8 to 1.1 points, and 0.1 point higher at tt. The extracted rows are
therefore kept as the stricter view. The schematic
figures come from one run of ``make onset-schematic`` (116 s of wall time,
four corners at a time, without mismatch samples) on the netlists of commit
8fe2e56, and the extracted ones from the run of section 5.

5.4 Searched code against the input level
-----------------------------------------

Each trial of the search starts its growth from what the antenna gives.
``make search-input`` repeats the onset bench's search and its run on-time
at tt on the extracted core, with the antenna quiet, at the bench's -75 dBm
and at -55 dBm. The quiet antenna is the thermal noise of its 100 Ω
source alone (F = 1), drawn with seed 1, and each trial of a
search sees the same draw. Onset (2.874 mA) and the bank code (14) are read
once. The two trials either side of the search's boundary are then repeated
with the tank saved, and the table gives the tank's differential amplitude
in the last 10 ns of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Quiet
     - -75 dBm
     - -55 dBm
   * - Searched code
     - 12
     - 12
     - 12
   * - Tank at code 19, not flagged (mV)
     - 136.1
     - 139.0
     - 144.1
   * - Tank at code 20, flagged (mV)
     - 159.5
     - 159.9
     - 165.4
   * - Breakpoint below onset (%)
     - 21.8
     - 21.7
     - 21.2
   * - End of slow segment above onset (%)
     - 30.1
     - 26.1
     - 30.8

The code is the same over the 40 dB range. Near the boundary the held
breakpoint lies above onset, so by the end of the trial the tank has grown
out of the input and approaches the amplitude that the held tail sustains.
The input moves that end amplitude at code 19 by 8 mV over the range,
against 21 to 24 mV from one code. Between 100 and 110 ns into the trial
the quiet antenna had brought the tank at code 19 to 81 mV, against 137 mV
at -75 dBm, so a shorter on-time would bring the input level back into the
decision. The margins, read on a run on-time that carries the same input,
move by up to 4.7 points and stay at least 21.2% at tt. Only tt and one
noise draw were run. The figures come from one run of ``make
search-input`` (276 s of wall time) on the redrawn core of commit 8fe2e56.
An earlier run on the core of commit e230a67 found the same code with the
same spread.

5.5 Wire resistance of the core
-------------------------------

Sign-off simulates the core's capacitance-only extraction. ``make
rc-study`` holds quench high at the bank code trimmed on that netlist and
reads the settled clamp, tank and port from 72 to 80 ns on it and on the
resistance-and-capacitance extraction of the same layout, at tt and
ss_hot. The study must be rerun after every change of the layout. The
table gives each figure as capacitance-only / resistive, from the run on
the layout of commit 17e3dea, with the tail capacitor (extracted core,
other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, code 14
     - ss_hot, code 8
   * - Clamp current (mA)
     - 12.421 / 12.208
     - 11.677 / 11.397
   * - Tank (V diff peak)
     - 1.258 / 1.145
     - 0.998 / 0.869
   * - Port power (dBm)
     - 4.35 / 3.44
     - 2.92 / 1.63
   * - Frequency (GHz)
     - 2.4363 / 2.4124
     - 2.4338 / 2.4095

The clamp holds within 3% of the capacitance-only figure at both corners,
and the port reaches 1.63 dBm at ss_hot (1.29 dB down) against the goal of
1.5 dBm. The port power falls by 0.91 dB at tt against the goal of 0.5 dB,
which stays in ``signoff/pending``. Of that loss about 0.3 dB lies in the pair's
fingers, whose gates the resistive extraction lumps at one node of about
400 Ω a finger, four times the distributed figure. Before the wiring was
redrawn the same study read -1.41 dBm at tt and -8.15 dBm at ss_hot on the
resistive extraction (``doc/failures.rst`` 3.6 to 3.9).

5.6 Search logic
----------------

The logic bench (``make logic``) runs ``rtl/rudq_ctrl.sv`` in Verilator
against a behavioural macro that flags onset when the code held in an
on-time lies above a threshold the testbench chooses, and that gives the
wrong flag on an on-time spoilt by pd. An independent reference in the
testbench predicts code, hold, done and range_err after every clk_ctrl edge
and every rise of pd. The bench then reads the synthesised netlist for the
loads of start, and an Icarus test resets the logic from power-up, in a
search and under pd. The following table gives what one run covers.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Count
   * - Searches from every held code (0 to 56, and 0 and 56 with range_err)
       against every threshold (-1 to 63), with start held through done,
       re-raised inside the search, or pulsed
     - 7,540 searches
   * - pd pulses of 50 to 550 ns at 120 phases of each of the 8 periods of a
       search, for every threshold
     - 686,400 pulses, 514,800 searches aborted
   * - start rising during pd or up to 599 ns after pd falls
     - 6,600
   * - Checks made, and failures
     - 30,563,220 and 0
   * - Loads of start in the synthesised netlist
     - 1, a register's D input
   * - Output bits unknown after reset (Icarus), of 360 sampled
     - 0

The logic is hardened by ``make flow`` through the stock OpenROAD flow on
sky130hd (``flow/config.mk``, ``flow/rudq_ctrl.sdc``) into a 70 × 70 µm block
of 121 standard cells (1,318 µm² without fill and taps), routed with no
routing or antenna violation. It is constrained at a 20 ns clock, about the
delay from quench falling to clk_ctrl, with the real duty of clk_ctrl.
onset must arrive 10 ns before clk_ctrl, and code, hold, done and range_err
must be valid 10 ns after it, a small part of the 400 ns in which the DAC
and the quench generator settle. The releases of rst_n and pd are timed for
recovery and removal, and start's wire to its register is held within
5 ns. The routed block is timed with its extracted parasitics, one corner
at a time and with a 5% derate. The table gives the worst slack.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (ss, 100 C, 1.60 V)
     - 2.94
     - 0.22
   * - fast (ff, -40 C, 1.95 V)
     - 3.57
     - 0.19

Both tables come from ``make logic`` (31 s) and ``make flow`` (101 s) on
commit 69a9ce7, and the run of section 5 printed the same figures (28 s
and 99 s).

.. figure:: rudq_ctrl_layout.png

   The routed search logic, 70 × 70 µm.

5.7 Model
---------

``python/rudquench/model.py`` integrates the complex envelope of the tank
over the tail current that the quench gives in one on-time:

   dA/dt = -((G_net(I_tail) + ΔG(I_tail, |A|)) / 2C + jΔω) · A + I_in / 2C

G_net is the net small-signal conductance of the tank against tail current,
and ΔG the pair's large-signal compression. The damping ζ = G_net / (2ω0C)
gives the sensitivity curve s(t) = exp(ω0 ∫ ζ dλ), taken from the time t_b
at which ζ falls through zero, where s is 1. Its Gaussian width is
σ = √(2C / (-dG/dI · dI/dt)) at t_b. The linear-mode regenerative gain is
K_r = ζ0 ω0 ∫ s dt ("Frequency-Domain Analysis of Super-Regenerative
Amplifiers", Bohorquez, Chandrakasan and Dawson). The noise-limited
sensitivity is kT·F·B_n·SNR at 3 dB SNR, with the noise bandwidth
B_n = ∫s² / (∫s)² in the same units.

The model bench (``make model``) takes every parameter from simulations of
the macro at the corner. G_net and the resonance come from AC points with
the quench held high, C from the slope of the tank's susceptance at
resonance, and ΔG from the growth of a kicked tank at two held tail
currents. The tail current comes from one run on-time at the DAC code that
the search would find, predicted from the onset current. It is the coil's
common-mode current less the tail capacitor's, averaged over a carrier
period, as in the onset bench. F is an estimate
from ``.noise`` at the onset bias, with the antenna as the source. At tt the
bench also runs a transistor transient of the on-time with a -75 dBm input
and compares the envelope's rise from -40 dBm to -10 dBm at the port. The
dual-slope gain compares K_r with that of the same quench whose slow source
runs at the fast slope. The following table gives the figures of the bench
(model, or estimate where marked, on the extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Dual-slope gain (dB, model)
     - ≥ 8
     - 12.82
     - 14.13
     - 13.37
     - 9.74
   * - K_r, dual / single slope (dB, model)
     -
     - 34.6 / 21.8
     - 35.3 / 21.2
     - 40.2 / 26.8
     - 29.9 / 20.1
   * - Window σ (ns, model)
     -
     - 15.61
     - 14.74
     - 26.27
     - 10.11
   * - Rise time error, model against transistors (%)
     - ≤ 15 at tt
     - 0.41
     -
     -
     -
   * - Noise figure at the onset bias (dB, estimate)
     -
     - 7.65
     - 7.14
     - 7.38
     - 7.77
   * - Sensitivity at 3 dB SNR (dBm, model, estimate)
     - ≤ -95 (stretch)
     - -90.29
     - -91.92
     - -91.96
     - -89.65

At ff_cold the breakpoint lies less than a milliampere above the ramp's
start, so the fast slope is fitted on the ramp's soft start and the
single-slope reference is slow, which makes the 9.74 dB low rather than
high. The sensitivity misses the stretch by 3 to 5 dB. Reaching -95 dBm at
tt would need a noise figure near 2.9 dB with this window, or a window near
43 ns with this noise figure (``doc/failures.rst`` 4.8). The burst bench
sizes its seeded antenna noise as 4kT·R·F with the same estimate of F, so
the coherent-burst rows see the macro's own noise.

.. figure:: model_envelope.png

   Port envelope in one on-time at tt, -75 dBm input, model against the
   transistor transient. The -40 dBm and -10 dBm lines bound the rise time.
   The compression is read at two tail currents inside the slow segment, so
   the model does not hold past it.

.. figure:: model_window.png

   Sensitivity curve s(t) of the dual-slope quench at tt and of the same
   quench with the slow source at the fast slope, with the Gaussian of
   width σ.

The figures and curves come from the model bench in the run of section 5
(107 to 185 s a corner).

5.8 Phase spread from noise
---------------------------

ngspice devices are silent in a transient, so the burst bench puts the
macro's noise at the antenna: its 100 Ω source carries seeded noise of
density 4kT·R·F in every on-time, with F estimated from ``.noise`` at the
onset bias in the same run, and the input sits on the free-running
frequency that trim reads (section 4.2). ``make phase-spread`` runs the
burst bench at ss_cold, where the phase rows had the least margin, with ten
noise seeds and no mismatch, and tabulates the four phase steps between
bursts 8 to 12 of each run. The table gives them in degrees.

.. list-table::
   :header-rows: 1

   * - Seed
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Coherent bursts
   * - 1
     - 84.70
     - 91.08
     - 88.64
     - 92.66
     - 4
   * - 2
     - 88.96
     - 100.96
     - 86.24
     - 82.79
     - 4
   * - 3
     - 95.04
     - 91.53
     - 83.83
     - 88.53
     - 4
   * - 4
     - 94.61
     - 90.73
     - 93.41
     - 80.51
     - 4
   * - 5
     - 84.20
     - 99.45
     - 84.44
     - 90.18
     - 4
   * - 6
     - 102.00
     - 80.19
     - 94.02
     - 85.57
     - 4
   * - 7
     - 84.82
     - 94.10
     - 82.96
     - 96.83
     - 4
   * - 8
     - 81.68
     - 93.70
     - 93.61
     - 93.11
     - 4
   * - 9
     - 94.29
     - 85.82
     - 88.57
     - 91.81
     - 4
   * - 10
     - 88.53
     - 88.80
     - 86.91
     - 93.20
     - 4

The 40 steps have a mean of 89.83° and a standard deviation of 5.44°, from
80.19° to 102.00°, against 65° to 115°, and every run kept 4 of 4 coherent
bursts. The table comes from one run of ``make phase-spread`` (2,171 s of
wall time, five runs at a time beside other runs) on the circuit of commit
17e3dea, extracted core, other blocks schematic. Without the tail
capacitor the burst bench read 63.5° to 107.0° and 3 coherent bursts of 4
at ss_cold (seed 1, commit 2cf8170, ``doc/failures.rst`` 1.15).

5.9 Time step of the bursts
---------------------------

``make burst-step`` runs the burst bench at tt with the antenna noise off,
once with the burst on-times at their 20 ps step and once at 5 ps, so that
only the step moves the figures. The table compares them.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps
     - 5 ps
   * - Phase against the input, bursts 8 to 12 and 17 to 19 (deg)
     - 134.98 to 135.09
     - 135.46 to 135.54
   * - Least / largest phase step (deg)
     - 89.90 / 90.11
     - 89.97 / 90.06
   * - Control error (deg)
     - 0.00
     - 0.01
   * - Peak output power (dBm)
     - 4.296
     - 4.302
   * - First coherent burst after pd (µs)
     - 0.706
     - 0.706

Without noise every burst keeps the input's phase within 0.1°, and the
quarter step moves a phase by at most 0.6° and the power by 0.01 dB, so the
steps of section 5 and 5.8 are set by the noise alone. The runs took
1,847 s of wall time, two at a time, on the core of commit 17e3dea with its
tail capacitor (extracted core, other blocks schematic). An earlier run
with the noise of seed 1 on, before the tail capacitor (commit 206b038),
moved single burst phases by up to 21°, because the tank's simulated
frequency rises by 18 MHz at the finer step and the same draw reaches the
window differently. That is a change of draw rather than an error of the
step.

6. Verification status
======================

Every row of the specification is built. The oscillator core is drawn,
passes DRC and LVS, and every bench of the macro simulates its
capacitance-only extraction, with the other blocks as schematic. The burst
bench runs the search logic in ngspice through d_cosim, with the macro's
noise at the antenna as estimated from ``.noise``. The model, the search
logic's own bench, its reset test and its routed flow are built, and the
four planted faults (the bank and the slow ramp sink in circuits, the pair
straps in the layout, the pd clear in the logic) are caught.

Rows of the project's own stay open in ``signoff/pending``: the tail's
slope ratio at the corners and in the 20 samples at tt, which read 18.95 to
28.60 once the tail is read without the tail capacitor's current
(``doc/failures.rst`` 1.3 to 1.3.2), and the port power at tt on the
resistance-and-capacitance extraction of the core (section 5.5). An off
bank switch sees up to 2.43 V from gate to switch node at ff_cold with the
quench held high, above the kit's 1.95 V, and no bench reads it yet
(``doc/failures.rst`` 1.15). The stretch sensitivity of -95 dBm is missed by 3 to 5 dB
(section 5.7) and gates nothing.
