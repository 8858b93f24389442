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
     - cross-coupled pair, tail of 48 mirror units on vtg, 5-bit binary MIM
       bank with series NMOS switches, fixed MIM, coupling MIM to the antenna
     - pair 60/0.25 µm, tail 48 × 4/0.5 µm, bank unit 70 fF a side,
       coupling 0.89 pF
   * - rudq_quench
     - ramp MIM reset to a pedestal, 25 + 1 unit current sinks (I_fast and
       I_slow), degenerated V-to-I subtracting from a 26-unit I_max source
       into the tail mirror input, continuous-time comparator against vbrk,
       one-shot ending the slow window, hold gating
     - V-to-I 16.5 mA/V of tail, slow window about 90 ns
   * - rudq_dac
     - 6-bit binary current DAC into a replica of the V-to-I, giving vbrk
     - about 66 µA of breakpoint a code, 1.56 mA to 5.75 mA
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
     - settles to 1% in under 30 ns after pd falls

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
     - to I_max, about 11.7 mA
     - fast slope
     - about 25 ns
   * - clamp
     - I_max
     - 0
     - about 47 ns, covering the last 20 ns

4.2 Trim
--------

Trim has two steps, both taken at the operating supply and temperature of
the application.

1. The tester holds quench high, so the tail stays at its clamp, and reads
   the free-running frequency at 27 C and 1.8 V. ``python/rudquench/trim.py``
   does a binary search of the bank code for the frequency nearest
   2.440 GHz, compares the result with both neighbours and sets the code on
   the bank pins. Frequency falls as the code rises. A read takes 100 ns from
   a kicked start, counted over its last 40 ns.
2. The tester raises start. The search logic holds the tail at the trial
   breakpoint (hold high) and tries DAC bits from the MSB, one per quench
   period. A set onset flag clears the bit under test. The last decision
   subtracts a margin of 7 codes, drops hold and raises done, at most 7
   periods after the start edge. A result below 7 or at 63 sets range_err,
   and the part must then be rejected.

The code found by the search is valid for the supply and temperature at
which it was found. Onset moves by about 1 mA between -40 C and 85 C, more
than the slow segment holds, so the search must be repeated after a change
of temperature or supply. The drift a held code tolerates has not been
simulated yet and is listed in ``signoff/pending``.

4.3 Power-down
--------------

pd opens the output branches of the bias block and leaves its gate lines
biased, so the quench and detector currents return within 30 ns of pd
falling. The search logic sees pd asynchronously: a running search is
aborted and the previous code restored. pd never changes a finished code, so
a burst after power-down needs no new search at unchanged conditions.

5. Characteristics
==================

RESULTS_TABLE

6. Verification status
======================

Figures not yet met, and parts not built yet, are listed in
``signoff/pending`` and printed by CI. The oscillator core is not drawn yet,
so every figure above is taken on the schematic with estimated wire loads.
The noise of the antenna source in the burst bench is the thermal noise of
its 100 Ω, without the device noise that a ``.noise`` estimate would add.
