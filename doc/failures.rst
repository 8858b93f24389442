.. ===========================================================================
.. failures.rst   design failures met, with cause and fix
.. ===========================================================================

=========================
Rudquench design failures
=========================

Each entry names the failure as it was seen, its cause and the fix taken. An
entry whose fix is still open says so and points to its row in
``signoff/pending``.

1. Circuits
===========

1.1 Resistor sheet value
------------------------

The first sizing of the RC strobe delay and the V-to-I degeneration assumed
about 2 kΩ/sq for res_high_po. The kit's model gives about 320 Ω/sq at
w = 0.35 µm plus the heads (358 Ω/sq measured on a 98 µm body). Both
resistors were resized from simulated values.

1.2 No headroom for an NMOS V-to-I into a PMOS mirror
-----------------------------------------------------

A degenerated NMOS V-to-I whose drain current is folded by a PMOS mirror into
the tail diode needs a PMOS gate drive of about 1 V plus the V-to-I's own
headroom, which the 1.71 V supply does not give at ss_cold. The quench now
feeds vtg from a fixed PMOS source of 26 units (I_max) and lets the V-to-I
subtract from it. The ramp falls, discharged by NMOS unit sinks, and the
clamp is reached when the V-to-I cuts off, so no clamp comparator is needed.

1.3 Slope ratio in tail current
-------------------------------

The ramp voltage has a slope ratio of 24.6, but the tail current read in
``bench/quench_ramp.sp`` showed 33.5. The single mirror input diode on vtg
drove the gates of 48 tail units (about 0.9 pF), a pole of 1.5 to 3 ns. The
tail lagged the ramp by about 0.5 mA at the breakpoint and caught up during
the fast segment, which inflated the measured fast slope. In the whole
macro the onset bench read ratios of 32 (ff_cold) to 48 (ss_cold).

The mirror input is now two tail units (a 24:1 mirror), and the I_max
source, the V-to-I and the trickle are doubled with it, so the tail currents
are unchanged and the pole is halved. The ramp MIM went from 23 to 21 µm a
side, because the doubled V-to-I gates had slowed the ramp by about 9%. The
deck now takes the ratio as the fast slope over the last milliampere before
the switch to I_slow, divided by the slow slope fitted across the slow
segment from 10 ns after the switch. The table gives it at code 32 and
code 63.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 32
     - Code 63
   * - tt
     - 26.8
     - 25.7
   * - ss_cold
     - 24.8
     - 24.6
   * - ss_hot
     - 25.5
     - 25.6
   * - ff_cold
     - 29.3
     - 27.2

Below a breakpoint of about 2 mA the ratio cannot be read this way. At
ff_cold and code 8 the fast segment lasts about 5 ns, a few mirror time
constants at these currents, so the tail reaches only about 1 mA at the
switch against 1.63 mA of static breakpoint and makes up the rest in the
first 4 ns of the slow segment. Onset at ff_cold lies in this range.

The onset bench now also prints the ratio by this definition at the
searched code. At tt it searched code 10 (breakpoint 2.04 mA, onset
2.67 mA) and read 23.4, while the knee finder's own ratio, whose fast slope
is the 98th percentile of the whole on-time, read 46.7.

On the extracted core the onset bench reads 26.1 at tt, 35.4 at ss_cold,
26.0 at ss_hot and 15.8 at ff_cold at the searched code (the waveforms of
the whole sign-off run, knees as in 2.14), and 23.3 to 26.9 in the first
four samples at tt, against the project's row of 20 to 30. At ss_cold the
fast segment is still slowed by the vtg pole, and at ff_cold the searched
breakpoint of 1.1 mA lies in the soft start, where the last milliampere is
not yet at the fast slope. Open, listed in ``signoff/pending``: the next
step is a mirror input of four units with the sources scaled again, which
halves the pole once more.

In the run of ``.ci/run`` on a clean clone of commit f3dfbae the onset
bench searched code 4 at ff_cold, whose breakpoint of 0.95 mA lies less
than a milliampere above the ramp's start, so the ratio is not read there
(2.16); the other corners read as above, and the 20 samples at tt 20.5 to
38.0, five of them outside 20 to 30. Two attempts are recorded (the single
diode, 33 to 48; the two-unit mirror input, above). The four-unit input is
the third (1.3.1).

1.3.1 Four-unit mirror input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third attempt made the mirror input four tail units (a 12:1 mirror),
which halves the pole of vtg again, in a copy of ``spice/rudq_quench.sp``.
The clamp source (112 units), the V-to-I (16 units) and the trickle (four
units) were doubled with it, so the tail currents stay. Every unit kept its
size and was a separate instance (1.11),
because a pfet of twice the width falls in another model bin and gives 1.6
to 1.9 times the current over the corners, and the V-to-I unit must stay
the DAC's replica. The switches on vtg, vi_d and max_d were made twice as
wide, the ramp MIM went from 21 to 17.8 µm a side for the doubled V-to-I
gates, and the macro had 785 MOSFETs instead of 713.

The faster mirror showed a fault of the rising edge. Between quench_b and
on the clamp source drives vtg alone and the V-to-I drain floats, which
kicked the tail by more than 1 mA and took the ramp below the breakpoint
at low codes. In the attempt the edge ran through four gates: on joins the
V-to-I, on_b releases its dump and joins the source, on_d releases the
source's dump. The kick in the quench deck at code 12 was then 0.38 mA at
tt and 0.24 mA at ss_cold. The present two-unit circuit kicks the tail by
0.50 and 0.82 mA there.

A copy of the quench deck also read the ratio at code 12, near onset at
tt. The following table gives the schematic, two-unit input first. The
two readings of 8.5 are not the circuit's ratio. The kick crossed the
level a milliampere below the switch, where the deck starts its fast
slope.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 12
     - Code 32
     - Code 63
     - I_max (mA)
     - Break, code 0 (mA)
     - Break, code 63 (mA)
   * - tt
     - 29.6 / 25.8
     - 26.8 / 25.8
     - 25.7 / 26.2
     - 12.50 / 12.50
     - 1.00 / 1.02
     - 7.59 / 7.60
   * - ss_cold
     - 8.5 / 28.5
     - 24.8 / 25.6
     - 24.6 / 26.1
     - 11.90 / 11.90
     - 0.93 / 0.97
     - 7.29 / 7.30
   * - ss_hot
     - 24.6 / 22.1
     - 25.5 / 25.2
     - 25.6 / 26.2
     - 12.30 / 12.30
     - 1.41 / 1.40
     - 7.57 / 7.59
   * - ff_cold
     - 8.5 / 27.1
     - 29.3 / 26.9
     - 27.2 / 27.0
     - 12.58 / 12.58
     - 0.72 / 0.80
     - 7.43 / 7.43
   * - ff_hot_low
     - 24.3 / 23.6
     - 27.4 / 25.4
     - 26.5 / 26.4
     - 12.52 / 12.52
     - 0.95 / 0.96
     - 7.52 / 7.52

The slow window was unchanged (89.5 ns at tt, 70.2 ns at ff_hot_low). The
quench and bias drew 3.91 mW at tt in the deck, against 2.25 mW.

The onset bench on the extracted core gave the following figures, the
clean-clone run above first. The runs took 16 to 30 minutes, two at a
time on a loaded machine, against 16 to 19 minutes in that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Break (mA)
     - End (mA)
     - Onset (mA)
     - Below onset (%)
     - Above onset (%)
     - Ratio
   * - tt
     - 12 / 12
     - 2.27 / 2.31
     - 3.63 / 3.67
     - 2.88 / 2.88
     - 21.4 / 20.0
     - 25.8 / 27.4
     - 26.1 / 26.0
   * - ss_cold
     - 11 / 10
     - 2.01 / 1.96
     - 3.09 / 3.12
     - 2.47 / 2.47
     - 18.6 / 20.4
     - 25.2 / 26.7
     - 35.4 / 29.8
   * - ss_hot
     - 32 / 31
     - 4.44 / 4.35
     - 5.49 / 5.46
     - 4.89 / 4.89
     - 9.1 / 11.1
     - 12.4 / 11.7
     - 26.0 / 25.8
   * - ff_cold
     - 4 / 4
     - 0.95 / 1.12
     - 2.70 / 2.66
     - 1.81 / 1.81
     - 47.4 / 38.3
     - 49.3 / 47.0
     - not read / 9.6

At tt, ss_cold and ss_hot the ratio came inside 20 to 30, at ss_cold near
the top, because the tail still catches up with the ramp at the break. At
ff_cold the searched breakpoint of 1.12 mA lies 1.06 mA above the tail's
level before the edge, so the last milliampere is the whole fast segment of
5 ns, with the kick and the soft start in it, and the ratio read 9.6. A
faster mirror cannot mend that reading, which comes from the low onset at
ff_cold. The burst bench (supply power, about 7.6 mW expected at tt against
8 mW) and the 20 samples were not run on the attempt.

The attempt was not taken into the macro. It still misses the row at
ff_cold, and it costs 72 MOSFETs, about 10% more run time on run-time
targets that are already missed, and about 1.7 mW of the 8 mW supply
budget. The row stays listed in ``signoff/pending`` after three attempts,
with the best figures of the present circuit (26.1, 35.4 and 26.0 at tt,
ss_cold and ss_hot, not read at ff_cold) and of the attempt (26.0, 29.8,
25.8 and 9.6).

1.3.2 Slope ratio of the tail units' own current
------------------------------------------------

With the tail capacitor (1.15) the coil's common-mode current also carries
the capacitor's current, so the benches now read the tail as that current
less the capacitor's, averaged over a carrier period. The 20 samples at tt
then read 18.95 to 28.60, three below 20. The same reading on the core
without the capacitor gives 17.4 to 25.1: the earlier 20.8 to 28.1 came from
a knee threshold that the burst's ripple raised to about twice the true
fast slope, which put the break earlier on the mirror's rounded knee. The
spread comes from the quench's single-unit slow sink against 25 fast units
that share one draw. Open in ``signoff/pending``.

1.4 Clamp shorter than budget
-----------------------------

The clamp lasted 47 ns at typical against the 50 ns budget, because the knee
into the clamp is soft (about 8 ns to 99%) and the tail starts late by the
vtg pole of 1.3. The faster mirror input of 1.3 did not lengthen it. The
ramp now starts 14% above the clamp source (1.12), which costs about 2 ns,
and the larger I_max takes the ramp further down. In ``bench/quench_ramp.sp``
the clamp lasts 45.0 ns at tt, 23.8 ns at ss_cold, 30.5 ns at ss_hot and
60.5 ns at ff_cold, so the last 20 ns of the on-time are at the clamp at
every corner. Open: the budget of 50 ns at typical is not met.

1.5 Tail headroom at ss_cold
----------------------------

The tail node sat at 0.476 V at ss_cold with 12 mA, against 0.5 V in the
budget, set by the pair's gate-source voltage at 6 mA a side. Closed by the
pair of 1.13: with 72 µm a side ``bench/core_tank.sp`` at ss_cold reads
0.509 V at the operating point and at least 0.512 V while oscillating at
12 mA (schematic core).

1.6 StrongARM decision tied to the time step
--------------------------------------------

With a strong tail the StrongARM resolved within one or two simulator steps,
so its decision near threshold changed with the step size. The tail was made
deliberately weak (w = 0.42, l = 1), and the decision now holds at 10 ps and
60 ps steps.

1.7 Offset from the SR latch
----------------------------

Driving the NAND latch straight from the StrongARM outputs loaded them
unequally with the latch state, which gave about 6 mV of state-dependent
offset and hysteresis at the detector threshold. Two inverters on each
output now isolate the latch, leaving about 1 mV of systematic offset.

1.8 Breakpoint DAC short of onset at ss_hot
-------------------------------------------

The search ended with range_err at ss_hot, in both the burst and the onset
bench. Onset there is 6.32 mA (res and cap high raise the antenna loading
through the larger coupling MIM, and gm/ID is lowest), while code 63 gave
5.82 mA of breakpoint. The DAC unit current was raised (reference line 26 to
18 units) and the offset lowered (90 to 48 units). The held breakpoint then
spanned 1.33 to 6.99 mA at ss_hot and 0.92 to 7.16 mA at ff_cold, whose onset
is 1.91 mA. The redrawn DAC of 1.10 keeps this transfer.

1.9 Detector threshold lost to mismatch
---------------------------------------

In the 20 mismatch samples of the onset bench at tt, 4 of the first 12
ended their search with range_err at code 0, and one placed the breakpoint
1.3% above onset. The detector's threshold is an 11 mV gap between the
rectified idle level and the replica, which the mismatch of the small
followers and of the StrongARM pair exceeds: one sample read the idle peak
0.1 mV above the replica, so every trial was flagged. The separate replica
was removed. A reference capacitor now tracks the rectifier's own idle level
during the off-time, so the follower and sink mismatch cancel, and two small
MIM capacitors lift it by a fixed 20 mV when it is isolated. The StrongARM
pair grew from 2/0.3 to 4/1 µm. ``bench/det_mismatch.sp`` finds the threshold
between 127.5 and 157.5 mV diff peak in all 20 seeds, with no idle tank
flagged.

1.10 DAC units drawn with a shared draw
---------------------------------------

The same samples moved the held breakpoint at a fixed code by up to 0.9 mA.
The DAC's units are minimum pfets with one mismatch draw for each bit, for
the reference line and for the offset, about 9% of current each, so the MSB
weight can err by several LSB and the DAC can lose monotonicity. The DAC is
now 133 singly drawn units of 1/6 µm (19 for the reference line, 51 for the
offset and 63 for the bits), and idle bits are steered to ground rather than
switched off, so their nodes do not kick the gate line. In 20 seeds of
``bench/dac_transfer.sp`` every DAC is monotonic and the worst DNL is
0.27 LSB. The larger gate line (4.3 pF) then needed 0.46 µs to recover from
pd, so the DAC's bias branch now stays on through pd.

1.11 Clamp and breakpoint offset on separate draws
--------------------------------------------------

The I_max source (26 units as one instance with m) and its diode (m=2) took
one mismatch draw each, and the DAC's offset came from the DAC's own line,
so the clamp and the breakpoint at code 63 moved independently. In 10
seeds of the quench at ss_hot, I_max had a standard deviation of 0.73 mA
(6.3%) and the code-63 breakpoint one of 0.58 mA. At about 1.3 dB/mA this
takes pout below 0 dBm and code 63 below onset at ss_hot.

Every unit whose ratio sets a figure is now a separate instance: the I_max
source, the diodes of both quench lines, the pedestal, the one-shot source
and the bias mirror to the quench line. The quench's pfet line is fed
40 µA into four diodes. The DAC's offset is three units of that line
instead of 51 units of the DAC line, so an error of the line moves the
clamp and the offset together and cancels in the breakpoint. To keep the
span, the DAC's reference line went from 19 to 17 units. In the same 10
seeds the standard deviation is 0.22 mA (1.8%) for I_max and 0.18 mA for
the code-63 breakpoint. ``bench/dac_transfer.sp`` reads a worst DNL of
0.014 LSB at tt without mismatch, and the DAC stays monotonic.

1.12 Port power margin at ss_hot
--------------------------------

The burst's peak port power was 0.66 dBm at ss_hot with I_max at about
11.7 mA, too little margin for the clamp's mismatch of 1.11. The I_max
source went from 26 to 28 units a mirror input unit, which raises I_max by
7% (12.50 mA at tt, 12.30 mA at ss_hot, 11.90 mA at ss_cold and 12.58 mA
at ff_cold in ``bench/quench_ramp.sp``, whose tail drain is held at 0.9 V).
The pedestal went from 7 to 8 units so that the ramp still starts above the
clamp source. The held breakpoint at tt now spans 1.00 to 7.59 mA, 1.41 to
7.57 mA at ss_hot and 0.72 to 7.43 mA at ff_cold. The quench and bias draw
2.25 mW at tt against 1.28 mW before, most of it in the branches that were
doubled in 1.3. On the extracted core the burst bench reads 2.05 dBm at
ss_hot (2.87 to 3.66 dBm at the other corners) and 5.92 mW of supply power
at tt, and the 20 samples of ``make mismatch-hot`` keep at least 1.84 dBm at
the clamp.

1.13 Pair drawn as one long finger
----------------------------------

Each side of the pair was one 60 µm finger of 0.25 µm poly, about 11.6 kΩ of
gate from end to end. Against its gate capacitance that is an ω R_g C_gs of
1.5 to 5.9 at 2.44 GHz, which the kit's models (no gate resistance) and a
capacitance-only extraction never show, and one finger cannot be drawn
interdigitated. The pair is now 12 fingers of 6 µm a side, drawn as six
2-finger units, contacted at both gate ends (about 96 Ω a finger, ω R_g C_gs
about 0.02). The wider pair also lowers the gate-source voltage at the clamp,
so the tail node rose by about 40 mV (0.603 V at tt with 12 mA).

1.14 Tank wiring of the drawn core
----------------------------------

The first extraction of the drawn core put about 320 fF of wiring on each
tank node (72 fF between the two, the rest to the switch nodes, vss and the
antenna pins), about 0.2 pF across the tank. Code 0 fell from 2.79 GHz to
2.62 GHz at tt, below the bank_top limit of 2.684 GHz, and the whole bank
moved down by six codes. The fixed MIM pair, which sets the frequency and
not the span, was cut from 16.3 to 14.7 µm a side to take the wiring's
place. On the extracted core the tank bench then reads 2.803 and 2.183 GHz
at codes 0 and 31 at tt.


1.15 Sensitivity window off the free-running frequency
------------------------------------------------------

With the input at the frequency that trim reads at the clamp, the phase rows
failed at ss_cold (least step 63.5°, 3 coherent bursts of 4). The tank
regenerates at its resonance at the onset bias, which lay 7.7, 12.1, 2.5
and 12.1 MHz below the clamp frequency at tt, ss_cold, ss_hot and ff_cold.
A split of the tank's admittance by device group (a scratch deck, not
kept) showed the pair alone losing about 10 fF at the clamp, through the common-source node's swing at
twice the carrier, not through its gate area (l = 0.15 left it unchanged).
A 7.3 pF MIM on the tail node holds that node and brings the offset within
1.7 MHz at every corner (extracted core). Every burst row is met. The
benches now read the tail current without the capacitor's (1.3.2). The
clamp swing rose about 1 dB. With the quench held high (a scratch deck on
the extracted core) an off bank switch sees up to 2.26 V from gate to
switch node at tt and 2.43 V at ff_cold, above the kit's 1.95 V, as it did
before at a lower swing. The pair stays within 1.75 V. Open in
``signoff/pending``.


2. Benches
==========

2.1 Floating ground in the first top-level bench
------------------------------------------------

The first free-running read of the whole macro gave nodes above the supply
(iref at 3.0 V, vtg at 2.3 V) and no oscillation. The bench had left the
macro's vss port unconnected. The benches now tie vss to ground.

2.2 No DC state at a breakpoint
-------------------------------

The onset rows need the tail at chosen currents in DC. With hold high the
quench stops its sources at the comparator trip, but in an operating point
the ramp is not held by anything and falls to the clamp. The conductance
points therefore hold the quench high and scale the reference current, since
the clamp is a fixed multiple of iref.

2.3 Noise source stopping the transient
---------------------------------------

The burst transient stopped at 50 ns with a timestep too small. The seeded
noise source of the antenna places a breakpoint every 50 ps, and its
accumulated time lands within rounding of the reset edge at 50 ns. Its
samples are now offset by 0.37 ps from the round-number breakpoints.

2.4 Onset below the conductance sweep at ff_cold
------------------------------------------------

At ff_cold the net tank conductance was already negative at the lowest point
of the sweep (2.06 mA of tail), so the bench found no sign change. The sweep
now starts at 0.5 µA of reference current (about 0.8 mA of tail).

2.5 Knee finder caught by a soft start
--------------------------------------

At ss_hot the onset bench reported a breakpoint of 0.09 mA and a slow
segment of 0.9 ns. The tail's first nanoseconds rise in steps while the
mirror input charges the tail gates, and the finder took the first pause in
that soft start for the slow segment. It now takes the longest slow run with
fast samples on both sides. A unit test with such a pause is in
``tests/test_measure.py``.

2.6 Burst bench past its time limit
-----------------------------------

The first whole burst run at tt did not finish within 30 minutes. The antenna
noise was held for 50 ps a sample, and every jump forced ngspice into short
steps, which halved the simulated time per minute. The samples are now held
for 200 ps, with their variance raised by the sinc² loss at the carrier so
that the density there is still 4kTR (a unit test checks it by periodogram),
and the bench's limit is 45 minutes. The ff_cold run takes 30 minutes in CI.
Every held sample was still a breakpoint, which cut the step after it. The
seeded samples are now joined by straight lines in a ``pwl`` function of
time inside each on-time and zero between them, which sets no breakpoint,
with their variance raised by the sinc⁴ loss of the joining.


2.7 Block decks tied to one kit path and corner
-----------------------------------------------

Every block deck named the kit by its install path (``/opt/pdk``) and held
the typical corner, 1.8 V and 27 C in its own lines, so the decks could not
run on a machine whose kit lies elsewhere, nor at any other corner. The kit's
``sky130.lib.spice`` has no section that crosses a process with a
resistor and capacitor corner: tt, ss, ff, sf and fs carry nominal res/cap,
and ll, hh, hl and lh carry tt devices. Two ``.lib`` lines would load the
models twice. ``bench/corner.py`` now writes ``build/corners/NAME/corner.spice``
(and ``corner_mm.spice`` with mismatch) from the process section with its
res/cap files swapped, paths under ``$PDK_ROOT``, plus ``corner_vdd`` and
``.temp``. Every deck includes ``$RUDQ_CORNER/corner.spice`` and stops with
an error when the variable or the file is missing.

2.8 Core deck's gm/ID probe lost with the split pair
----------------------------------------------------

When the pair was split into six units a side, ``bench/core_tank.sp`` still
probed ``xpair_p``. Every onset point printed ngspice errors, onset_gm_id
read 0, and the deck still reported ``failures = 0``, because the probe was
not counted. It now probes ``xpair_p1``, and ``bench/blocks.py`` fails a run
on any error line that ngspice prints, besides its exit status and the
deck's own failure count.

2.9 Onset below the core deck's sweep at sf_cold
------------------------------------------------

At sf, 1.89 V and -40 C the core deck found no onset, because the net tank
conductance was already negative at 2.0 mA, the lowest point of its sweep.
The sweep now runs from 0.75 mA to 7.0 mA of tail current, which also holds
the 6.3 mA onset seen at ss_hot on the whole macro.

2.10 Core deck read at the wrong bank code off typical
------------------------------------------------------

The core deck took port power and onset at code 15 or 16, whichever was
nearer 2.440 GHz. At the capacitor corners the trimmed code lies near 8
(high) or 21 (low), so the deck read 90 to 150 MHz away from 2.440 GHz,
where the coil's parallel loss is another, and its onset was off by up to
0.12 mA (2.95 mA against 3.07 mA at ss_hot_low). The deck now places the code nearest 2.440 GHz from its reads at
codes 15 and 16, with the bank taken as linear in 1/f², and runs a read of
its own there (2.4307 GHz at code 14 at typical, 2.4346 GHz at code 22 at
ss_cold_low).

2.11 Frequency read slow by the trapezoidal rule
------------------------------------------------

Every free-running frequency was read at a 20 ps step, at which the
trapezoidal rule runs an LC tank slow by tan⁻¹(ωh/2)/(ωh/2): 27.8, 18.7 and
13.4 MHz at codes 0, 15 and 31 against a 2.5 ps reference at tt (extracted
core). The held code at ff_cold then ran about 19 MHz above its printed
figure. Reads now run at a fixed 20 ps step, checked point by point, and are
corrected with f = tan(π f_n h)/(π h), which leaves 0.82, 0.38 and 0.18 MHz
against the reference (``make freq-step``). The bank unit was widened from 5.75 to
5.9 µm, so code 31 sits 11 MHz below the bank_bottom limit on the
extracted core.

Benches that drive the tank at a chosen step place the input on the tank's
simulated frequency at that step, atan(π f h)/(π h), so input and tank stay
on one frequency in the simulation.

2.12 Run time of the whole-macro transients
--------------------------------------------

In a loaded run the burst and onset benches reached their time limits, and
an onset run of the old benches did not finish within 30 minutes at tt. The
cost is about 12 ms of device evaluation a step alone and 20 to 27 ms with
eight runs on the machine, with about 9,000 steps in every on-time.

Each transient now runs under a step plan set through the shared library's
step callback (``ngSpice_Init_Sync``), which clips the step inside chosen
windows and lets it grow to 0.5 ns outside. Two findings limited the gain.
With the search logic co-simulated and the 2.44 GHz input present, ngspice
holds steps near 36 ps through the whole off-time and rejects one step in
three, whatever the clip, trtol or the bridges' delays: one quench period
took 23,990 points and 268 s against 11,567 points and 128 s with the
logic's outputs held static. The input bridges alone show it, and only
while the carrier is present; a bridge in a small deck does not, and an RC
filter in front of the bridges does not help. Inside an on-time the step
stays near 20 ps whatever the clip while both are present.

The fixes taken:

* The burst bench's carrier is on only from 30 ns before each on-time to
  its end, where the tank forgets its state within a few nanoseconds. One
  period then takes 11,436 points.
* The onset bench runs its search as single on-times without the logic,
  from the settled DC state of an off-time, at a 60 ps step, where the
  trapezoidal rule keeps the sign of the tank's growth and so its onset.
  It walks from a code predicted by two short held-breakpoint trials to
  the flag boundary, which reaches the code of the successive
  approximation of rtl/rudq_ctrl.sv for a flag that rises with the code
  (checked against the RTL in Icarus at every threshold). The burst bench
  runs the logic itself.
* Devices whose voltages did not move are bypassed (15% in one period),
  and the relative tolerance is 2e-3.
* Trim reads last 11 ns.

The targets of 30 minutes and 180 CPU-minutes for the whole of ``make
test`` are not met; the README records the times of the last whole run. The
comparison of the new settings with the old ones at tt was not completed:
the old benches did not finish within their limits on the loaded machine,
so no figure of the old settings on the present circuit exists.

The burst bench's limit stood at 240 minutes, less than three times its
longest recorded run (92 minutes, in a loaded run), while the README said it
was three times; it is now 280 minutes.

With a step callback, ngspice trims its last step short of the final time
and can stall there with a timestep too small. Every transient runs two
coarse steps past its stop, and only a stall after the stop is taken as its
end.

2.13 Onset bench probing device names
-------------------------------------

The onset bench read ``@c.xdut.xcore...`` capacitor values for its same-chip
check and for the de-embedding of the coupling capacitors, which the flat,
renumbered extracted core does not have. The same-chip check now compares DC
values of top-level nets (iref, ib_det) across its analyses, and the tank
conductance is read with the test current driven into the tank nodes, so
nothing is de-embedded. The witness net is the bench's own iref net, since a
port of the macro takes the name of the net it is connected to.


2.14 Knee finder caught by the clamp's ripple
---------------------------------------------

At the 60 ps search step the onset bench at ff_cold took a 0.4 ns pause in
the clamp for the slow segment and then failed. The burst's ripple on the
tail current at the clamp sets the 98th percentile of the slope, which the
knee finder takes as the fast slope, so the real ramp read as slow, and the
knees moved with the window's end (0.23 mA at tt). The knees are now sought
only up to where the tail first reaches 65% of its peak in the on-time,
which gave breakpoints of 1.12 to 4.44 mA at the four corners on the saved
waveforms of the whole run, each 0.1 to 0.2 mA above its earlier reading.


2.15 Where the run time of an on-time goes
-------------------------------------------

Probes of single on-times on the extracted netlist at tt (one ngspice run
each, beside a whole sign-off run, so at a load of about 9 on 8 cores) and
of the saved decks of a whole onset run. They were run to find the lever
for the targets of 2.12; none of them changed the benches.

* The netlist holds 713 MOSFETs: 317 in the drawn core (217 of them bank
  switch fingers, 155 of 3.2 µm and 62 of 1 µm), 201 in the quench, 122 in
  the DAC, 76 in the detector and 20 in the bias. Device evaluation is two
  thirds of the time of a step.
* One on-time of the trial deck (no logic) at a 20 ps clip: 9,519 points,
  3.2 Newton iterations a point, 189 s. Device bypass off: 8% slower.
  abstol 1e-10 and vntol 1e-5: 3% fewer iterations. trtol 30: no rejected
  points, 1% fewer points. The 20 ps clip sets the count of points, so no
  tolerance gives a real gain.
* The burst deck up to the end of on-time 1: 15,017 points inside the
  on-times and 2,679 outside, so the on-times are 85% of the run.
* One on-time of the burst deck at a 60 ps clip: with the co-simulated
  logic, 7,836 points in the on-time at a median step of 21.9 ps and 3,456
  of 12,799 points rejected; with the logic's outputs as fixed sources and
  no XSPICE instance, 3,307 points at 53.9 ps. With only the input bridges
  left in the deck (no d_cosim, no output bridges) it took 7,830 points,
  and with the whole logic but clk_ctrl and onset bridged from constant
  sources 7,836. The mere presence of XSPICE event instances holds the step
  near 22 ps, whatever the bridged nets do, and so it does with ngspice's
  own tmax of 60 ps and no step callback; this is why a longer clip in the
  burst bench's search on-times saved nothing. At the bench's 20 ps clip
  the input bridges cost 12,330 timepoints (1,374 rejected) against 9,836
  (74 rejected) without XSPICE, while the burst itself is the same: -20 dBm
  at 22.40 ns in both, phase 62.8° against 59.5°, 3.17 against 3.18 dBm.
* An onset run at tt (times of its deck files): trim 3.3 min, conductance
  sweep 2.9 min, six search trials 9.5 min, run on-time 1.8 min.
* In the onset bench's run on-time the 60 ps clip gave steps of 54 ps
  median (51 ps at the 10th percentile), so the tank runs about 1.3% above
  the input, which is placed on the tank's frequency at 60 ps. The trial's
  decision is the tank's own growth, to which the input is only the seed;
  its effect on the searched code was not measured.
* The same on-time at a 5 ps clip (input on the 5 ps frequency) reached
  -20 dBm at 105.4 ns against 93.7 ns at 20 ps, with a phase against the
  input of +65° against -5° and a final power of 3.25 against 3.17 dBm; at
  20 ps, abstol and vntol alone moved the -20 dBm time by 8.8 ns and the
  phase by 14°. The timing and phase of one burst from rest are that
  sensitive to the numerics; the judged figures are differences between
  bursts of one run, which were not rerun at 5 ps.

Next steps, not taken: drive rudq_ctrl from the bench through the step
callback (the Verilated model called at clk_ctrl edges, code and hold as
external sources), which takes XSPICE out of the deck and lets the search
on-times run at a longer step with their own input frequency; and bank
switches with fewer, wider fingers.


2.16 Onset run voided by an unreadable slope ratio
---------------------------------------------------

The CI run of the previous submission ended SIGNOFF FAIL on the spec check.
A whole sign-off run on a copy of that tree showed the cause: at ff_cold
the onset bench's search ended on code 4 (code 5 in the earlier single
run), whose breakpoint of 0.95 mA lies less than a milliampere above the
ramp's start (0.01 mA), so the slope ratio, which fits the last milliampere
of fast slope before the break, raised an error. The bench exited 1 and
all three onset rows at ff_cold read "not measured", the two locked ones
with them. The bench now prints why the ratio was not read and leaves that
figure out, so the slope_ratio row reads not measured at ff_cold and stays
listed in ``signoff/pending``, while the onset margins, which need only the
knees, are judged (47.4% below and 49.3% above onset, from that run's saved
waveform). A unit test feeds the bench's reader a ramp whose break lies
0.6 mA above its start.


2.17 Search logic run beside the transient
-------------------------------------------

The XSPICE bridges of the co-simulated logic held the search on-times of the
burst bench near 22 ps whatever the step plan (2.15). The burst bench now
runs the Verilated ``rtl/rudq_ctrl.sv`` itself (``bench/ctrl_step.cpp``,
built by ``make rtl``) beside the transient: ngspice hands the bench the
levels of clk_ctrl, rst_n, start, pd and onset at every accepted time point,
the logic is evaluated with the bridges' thresholds (0.4 and 0.6 of vdd),
and its outputs drive code, hold, done and range_err as external sources
that change 110 ps after the point that saw the edge and ramp over 100 ps,
with a short step window there. A unit test checks the search against the
successive approximation at several thresholds, range_err, the delay and
the ramp.

The first whole burst runs of this bench never started the search: ngspice
sends no values per accepted point unless the caller also gives it the
callback for the vectors' description at the start of a run, so the logic
was never evaluated and its outputs stayed at reset. The bench would have
failed on "the code never changed in the search"; the runs were stopped
when a small deck showed no evaluations. The session now registers that
callback too, and the small deck showed the search running before the
whole runs were repeated.

The step plan then changed in two places:

* The search on-times (0 to 7) run at a 60 ps clip with the input on the
  tank's frequency at 60 ps, as in the onset bench's trials, and the input
  is retuned to the 20 ps frequency 50 ns after on-time 7.
* A burst on-time kept 20 ps until 3 ns after the port first reached
  0 dBm, never before the 10 ns phase fit after its first -20 dBm, and
  ran at 60 ps at the clamp. That was dropped again, see below.
* The power at the clamp is the largest amplitude of sines fitted to
  two-period blocks on the simulated points, at the window's own
  frequency. On the saved 20 ps waveforms of the earlier run this reads
  3.23, 2.93, 2.11 and 3.73 dBm at tt, ss_cold, ss_hot and ff_cold against
  3.18, 2.87, 2.05 and 3.66 dBm from the envelope, whose linear resampling
  of the trace loses about 0.05 dB. The bench fails an on-time whose phase
  fit or 0 dBm time falls on a step longer than 20 ps.

Runs of the burst bench at tt and ss_hot with the 60 ps clamp step, on this
machine with six to eight other runs beside them, against the clean-clone
run of commit 37ed093:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt now
     - ss_hot before
     - ss_hot now
   * - Searched code
     - 12
     - 12
     - 31
     - 32
   * - Least / largest phase step (deg)
     - 83.32 / 95.01
     - 83.13 / 95.33
     - 87.6 / 92.5
     - 85.93 / 93.02
   * - Peak output power (dBm)
     - 3.18
     - 3.26
     - 2.05
     - 2.20
   * - First coherent burst (µs)
     - 0.7096
     - 0.7096
     - 0.28
     - 0.2805
   * - Control error (deg)
     - 6.28
     - 6.42
     - 2.1
     - 1.92
   * - Average power (mW)
     - 5.919
     - 5.919
     - 5.70
     - 5.72
   * - Wall time (min)
     - 66
     - 59
     - 64
     - 57

Every figure stays within 2°, 0.2 dB and one code. The search at ss_hot
now ends on code 32, the code that the onset bench's 60 ps trials find
there, where the 20 ps co-simulation had found 31. The run has 45% fewer
time points (71,000 against 101,000 from on-time 8 on at tt, and about a
third of the search on-times' points), but its time fell by only 10%. In
single runs a time point at the 60 ps clip cost about 38 ms against 21 ms
at 20 ps (3.8 against 3.2 Newton iterations a point, 14% of the points
rejected against under 1%), so the coarser step saves less than its count
of points. The targets of 2.12 remain out of reach with the present device
count.

With both changes and those of 2.18, the clean-clone run of ``.ci/run`` on
commit 5e83b5d (8 cores, the run alone) took 3312 s of wall time and
22,808 s of CPU time for ``signoff run signoff/rudquench.toml`` (5611 s and
40,681 s in the run of record before), with burst runs of 41 to 43 minutes,
onset runs of 5.9 to 12.7 minutes and trim runs of 2.5 to 4.2 minutes. The
targets of 30 minutes, 180 CPU-minutes and 15 minutes a run are still
missed.

In that run the clamp power of successive on-times at the 60 ps clamp step
came out 0.03 to 0.31 dB above the 20 ps block fit of the earlier run
(3.78 to 4.04 dBm against 3.73 dBm at ff_cold, alternating between
on-times; 3.05 against 2.93 dBm at ss_cold), and harmonics in the fitted
basis or longer blocks did not change that, so the error lies in the
coarse trapezoidal steps through the clamped swing. The burst on-times now
stay at 20 ps to their end again, and the power figures of that run are
not used. The search on-times stay at 60 ps.

The clean-clone run of ``.ci/run`` on commit ed622cd, with the burst
on-times at 20 ps to their end, read the clamp power within 0.02 dB in
every on-time (3.25, 2.93, 2.12 and 3.74 dBm at tt, ss_cold, ss_hot and
ff_cold), and every other figure as in the run of 5e83b5d. It took 3373 s
of wall time and 24,484 s of CPU time for ``signoff run
signoff/rudquench.toml``, with burst runs of 44 to 49 minutes, onset runs
of 6.6 to 12.6 minutes and trim runs of 2.3 to 3.6 minutes, and 3471 s for
the whole of ``.ci/run``.


2.18 Onset bench and trim reads
-------------------------------

An onset run at tt made 28,411 transient points, 23 resets of the deck and
3,609 AC points, about 20 CPU-minutes under load, and the bench runs 24
times in a sign-off. Three changes cut that work without changing the
decision or the deck:

* Every search trial runs with hold high, so its tail current from 40 to
  60 ns into the on-time is its code's held breakpoint. The two separate
  held trials at codes 16 and 48 are dropped, and each trial's own reading
  steers the next one toward the code whose breakpoint lies 0.35 mA above
  onset, the excess at which the flag was seen to set in the trials of the
  last whole run (0.32 to 0.40 mA at the corners). A prediction only
  chooses the next trial among the codes still open, so it can cost trials
  but cannot change the result, which is that of the successive
  approximation of ``rtl/rudq_ctrl.sv`` for a flag that rises with the
  code (a unit test checks every threshold).
* The tank conductance is bracketed from two points of reference current
  and narrowed by secant steps to 0.25 mA of tail (four or five points
  against nine), with a 21-point AC sweep over ±5% of the frequency
  against 401 points over ±20%, and the reference current is changed with
  ``alter`` after a single reset.
* Trim walks from code 15 with 1/f² taken as linear in the code, steered by
  the reads at both ends of the bank where the trim bench makes them, and
  compares the last code above 2.440 GHz with the next (four reads at tt
  against seven).

Runs of the onset bench on the extracted core, on this machine with other
runs beside them: at tt 12,676 transient points and 6 resets, 502 to
630 CPU-seconds against 1,203 before, with the same searched code (12) and
knees, and onset and margins within 0.07 of a point (2.8826 mA, 21.33% and
25.83% against 2.8841 mA, 21.37% and 25.77%); at ff_cold 18,290 points
against 25,592, code 4 as before, margins 47.39% and 49.34% against 47.42%
and 49.28%; the first two mismatch samples at tt give the codes, knees and
ratios of the last whole run with margins within 0.07 of a point. The trim
bench gives identical figures at tt and ff_cold in four and seven reads.

A ``reset`` reloads the whole deck with its models, 16 to 18 s against 2 s
for an operating point, but a transient run without one reads the
frequency 18 kHz off, so the transients still reset.


2.19 Run time set by the count of model instances
--------------------------------------------------

Every sky130 MOSFET instance expands the kit's subcircuit with its own copy
of the binned models, so each instance costs parse time at every load or
reset and memory and load time at every point. A 24 ns free-running
transient of the trim deck at a 20 ps step (1,210 points, about 4,400
Newton iterations, netlist of the last whole run) took 17.7 to 19.8 s with
a 17 s subcircuit expansion and 1.1 GB of memory. Copies of that netlist
edited only for the probe gave:

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Netlist of the probe
     - Instances
     - Transient, s
   * - as drawn and written
     - 812
     - 17.7 to 19.4
   * - parallel units of the schematic blocks as one instance each
     - 618
     - 11.6 to 14.5
   * - that, with one device a bank switch and one clamp a bit and side
     - 421
     - 6.9 to 7.8
   * - that, with the tail units also merged in pairs
     - 395
     - 7.4 to 7.5

The tail, pair and MIM units made no difference, and the bank's switch
fingers and clamps, which carry the tank's swing, made most of it. ngspice's
HSPICE mode (``ngbehavior=hsa``, the kit's own init file) cut the expansion
to 3 s but made the points slower, so it is not used.

Two changes were made:

* In the schematic blocks, parallel units with the same nodes are one
  instance with ``m=N mult=N``. ``m`` multiplies the instance, and the
  kit's mismatch term divides its one draw by sqrt(l·w·mult), so the
  instance varies as the sum of N units does. ``m`` alone, as in the first
  circuit, gives every copy a full unit's draw (design review C1).
  ``make unit-mult`` checks it with 180 draws of each mirror at tt: the
  clamp source (4:56 pfet units) has a spread of 1.97% as separate units
  and 2.06% as m and mult, and the ramp sinks (10:25 nfet units) 3.74% and
  3.90%, equal within the sampling error of about 5% of the spread.
* The bank's unit switch is one finger of 16 µm across its row in place of
  five of 3.2 µm, and the clamps are one device a bit and side (1 to 16
  µm) in place of one a row (layout section 3.5). The extracted core falls
  from 317 to 141 MOSFETs.

With the schematic change alone the burst bench at tt gave exactly the
figures of the last whole run in 25.3 minutes, and the onset bench the same
code, knees and onset, with above_onset_pct 26.75% against 25.83% (the
end of the slow segment read 0.026 mA later) in 4.3 minutes against 7.8.

With both, one on-time of the burst deck (300 ns, search step) took 24 s
against 42 s with the schematic change alone, at 7.4 Newton iterations a
point. A burst run took 17 minutes at tt and at ff_cold with six other runs
beside it, an onset run 2.4 minutes at tt and 2.4 to 3.6 minutes at ff_hot
under the same load, and a trim run 49 s.

The burst bench also ran a short transient to find the first clk_ctrl
edge, then reset the deck and ran again with start placed 1 ns after that
edge. The tester now raises start itself beside the transient, from the
accepted points of clk_ctrl, so the first transient and its reset are
gone.

2.20 Session options dropped by every reset
-------------------------------------------

The session set ``bypass=1`` and ``reltol=2e-3`` by command after loading a
deck (2.12). A ``reset`` drops every option set by command, and every trim
read, search trial, run on-time and conductance sweep resets its deck, as
did the burst bench before its main transient. So the judged analyses ran
at ngspice's defaults (reltol 1e-3), and the options held only in the first
analysis after a load, which no bench judged. It came out when the burst
bench lost its reset (2.19): at tt the -20 dBm times of the bursts moved by
up to 24 ns, the least phase step fell from 87.1° to 75.6° and the average
power from 5.92 to 5.78 mW, and at ss_hot the least phase step was 66.8°.
The options are gone, so every analysis runs at the defaults, as the judged
ones always did.

The same burst run at tt with ``.options reltol=5e-4`` in the deck gave
phase steps of 84.7° to 98.6° against 87.1° to 91.5° at the default,
control error 3.4° against 7.6°, and the same pout (3.21 dBm) and power
(5.92 mW), in 19.1 minutes against 17.3. The phase steps are therefore
known to about 7° from the tolerance alone, on top of the time step
(2.15). At tt the least phase step keeps 22.1° from its 65° limit at the
default, 19.7° at 5e-4 and 10.6° at 2e-3. No tolerance below 5e-4 was
run, so the figures are not shown to be converged.

2.21 Burst run over the 15 minute target
----------------------------------------

In the clean-clone run of commit e230a67 a burst run took 18.7 to 20.2
minutes with eight runs at a time, against a target of 15 minutes for any
single run, while the whole sign-off took 24 minutes and 166 CPU-minutes
and so met its own targets. The burst limit had been set to 60 minutes
from a 17 minute run with six runs beside it, less than three times the
20.2 minutes of that run, and is now 70.

Three attempts are recorded: step plans with a coarse step outside the
on-times and 60 ps in the search (2.12, 2.15), the logic beside the
transient in place of XSPICE (2.17), and the count of model instances with
the start tester (2.19). They took the burst run from 92 to 20 minutes.
What is left is the 17 on-times themselves, nine of them at 20 ps. Runs
of the 60 ps step in the clamp (2.17) and of the relative tolerance (2.20)
moved the judged figures, so neither step nor tolerance was loosened
further. The case stays in ``signoff/pending``.

A probe, not adopted, ran the burst on-times at 60 ps for their first 30 ns
and from 135 to 155 ns, away from the phase fit, the 0 dBm time and the
last 20 ns, with three runs on the machine. At tt it took 12.0 minutes
against 13.4 for the bench as committed beside it, with phase steps of
86.8° to 92.4° against 87.1° to 91.5°, control error 7.4° against 7.6°
and pout 3.205 against 3.206 dBm; at ss_hot 85.5° to 95.6° against 86.8°
to 95.6° and 2.18 dBm at both. The first coherent burst after the
mid-on-time release moved from 0.26 to 0.71 µs at tt and from 0.28 to
0.73 µs at ss_hot, because that burst's phase lies near the 25° edge of a
coherent burst. An 11% saving does not bring a loaded burst run under 15
minutes on its own.

2.22 Step control cut by the XSPICE instances
---------------------------------------------

The burst bench runs ``rtl/rudq_ctrl.sv`` through d_cosim again, as the
specification has it, and the Python stepping of 2.17 is gone. The 22 ps
step that any XSPICE instance held (2.15) comes from ngspice itself. When a
deck holds an ``A`` device, ngspice sets trtol to 1 in place of 7 and
prints "Reducing trtol to 1 for xspice 'A' devices". ``.options trtol=7``
in the deck is overridden, and only the shell variable ``xtrtol`` restores
it. A 200 ns RC deck driven at 2.44 GHz (tmax 1 ns) gave these counts of
points:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Deck
     - Points
   * - no XSPICE instance
     - 3,658
   * - one idle adc_bridge
     - 8,159
   * - one idle adc_bridge, ``.options trtol=7``
     - 8,159
   * - one idle adc_bridge, ``set xtrtol=7``
     - 3,658

The burst bench sets ``xtrtol`` to 7 before its transient, because every
burst figure was read at 7, and it fails when ngspice does not print the
override. A 60 ps search on-time then takes about 3,400 points, against
7,836 with the logic co-simulated at trtol 1 in 2.15. The bridges state
the thresholds and delays of 2.17 (0.4 and 0.6 of vdd, 10 ps into the
logic, 100 ps in d_cosim, 100 ps output edges).

2.23 Tester start on the logic's own digital net
------------------------------------------------

The tester's start now comes from a d_dff in the deck, clocked by the
logic's clk_ctrl bridge, that raises start 1 ns after the first clk_ctrl
edge past on-time 0. In the first deck its output and the logic's input
bridge for start drove the same digital net, so start sat at the bridge's
unknown level (0.9 V) and the search never started. A small deck with a
bench onset model showed it in a second. The logic's digital nets now carry
a ``d_`` prefix and the flip-flop has its own output net, and
``tests/test_logic.py`` runs that small deck at five thresholds against the
successive approximation.

2.24 Release on-time after a long power-down
--------------------------------------------

The second pd of the burst bench now lasts 2.1 µs (3.5 quench periods,
three on-times asleep) and is released 5 ns into on-time 16, against
300 ns into on-time 13 before. The on-times asleep run at the coarse step
with the input off, and the control on-times moved to 18 and 19. In the
release on-time the ramp runs no slow segment. At tt vtg rises from 0.6 V
to the clamp within 15 ns of the release, the tail reaches 14.9 mA against
a settled clamp of 13.2 mA, and vbrk overshoots to 1.30 V against 1.256 V.
That burst does not start from the input, and its phase
lands 34°, 106°, 20° and 35° from the settled offset at tt, ss_cold,
ss_hot and ff_cold, against 24.6° at tt after the 300 ns pd. Only at ss_hot
does it count as coherent, and elsewhere the first coherent burst is the
next one. first_burst_us at tt is 0.71 µs against 0.26 µs, within the
1.5 µs limit, and the other corners keep their figures (0.73, 0.28 and
0.70 µs).

The four runs of the bench of d778518 (``signoff sim``, extracted core
with the other blocks as schematic, one to three runs on 8 cores) gave the
searched codes and cycles of before, with the same trials (32, 16, 24, 20,
18, 19 at tt). The phase steps, pout and power equal the README table at
its rounding, and the control error moved with its on-times (5.4°, 4.8°,
1.7° and 6.2° against 7.6°, 4.3°, 4.3° and 7.8° at tt, ss_cold, ss_hot
and ff_cold).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Wall time (s)
     - 472
     - 528
     - 501
     - 488
   * - Accepted points
     - 130,685
     - 130,819
     - 130,574
     - 131,148

The bench of 7032018, run at tt on the same machine in part beside these
runs, took 473 s with 126,919 points. Each 20 ps on-time takes 9,358
points, each 60 ps search on-time about 3,400, each off-time about 960 and
each on-time asleep about 420, so the step plan alone sets the count, and
the three added periods cost 3,766 points.

2.25 Mismatch samples started by a study run
--------------------------------------------

The first schematic onset run at tt (``signoff sim`` with ``--corner tt``
and no ``--samples``) also started the 20 mismatch samples that the locked
onset rows ask for, three runs at a time, where the study had two cores.
It was stopped after 34 s. ``make onset-schematic`` and ``make
search-input`` now pass ``--samples 0``, and the four corners of the
schematic study run two at a time with ``-j 2`` (``JOBS=2``).

2.26 Input off the centre of the sensitivity window
---------------------------------------------------

Once the antenna noise was sized from ``.noise``, the burst bench at ss_cold
missed the phase rows (seeds 2 to 7 read 62.0° to 115.6°). The bench was
then changed to put its input on the tank's resonance at the onset bias,
which the specification does not allow, and the rows passed there. The
input is back on the free-running frequency that trim reads, where the
unchanged core read 63.5° and 3 coherent bursts of 4 at ss_cold (seed 1).
The circuit was mended instead (section 1.15).

2.27 Tail current read through the tail capacitor
-------------------------------------------------

With the tail capacitor the onset bench's knee finder put the break at 72 to
100 ns at three corners, and the model read 0 dB of dual-slope gain at
ss_cold and ff_cold. The coil's common-mode current, which the benches read
as the tail, now also carried the capacitor's current at twice the carrier,
and at the 60 ps on-time step that ripple read as steep slopes. A mean over
a carrier period alone moved the knee threshold and with it the slope ratio
(1.3.2). The benches now take the capacitor's own current out and average
what is left over one carrier period.


3. Layout
=========

3.1 Gate contacts alternating on the pair
-----------------------------------------

The kit's generator puts a gate contact at only one end of each finger, top
and bottom in turn, when the gate is shorter than 0.26 um. The pair's
0.25 um fingers therefore had one contact each, against the strapping at
both finger ends that the gate resistance estimate assumes. The pair is
placed with ``min_allc 0.2``, which gives every finger a contact at both
ends. The poly heads are then 0.21 um apart, exactly the poly spacing rule.

3.2 Finger pitch of the 0.15 um devices
---------------------------------------

The switch, clamp and inverter straps were first drawn at a finger pitch of
0.44 um (gate length plus 0.29 um). The generator widens a 0.15 um finger to
its minimum effective length of 0.185 um, so the pitch is 0.48 um. The clamp
gate straps missed the switch gate bar, and LVS showed every clamp with a
floating gate. The straps now use 0.48 um.

3.3 Shared diffusion with the dummies
-------------------------------------

Dummy fingers drawn in the same diffusion as the tail or the pair share
their inner strip with a real source, so they are not wholly shorted and LVS
keeps them as extra devices. The dummies are separate two-finger cells whose
guard rings abut the array, with every strip and gate on vss.

3.4 Minimum metal1 area at unused gate pads
-------------------------------------------

The first DRC run reported 82 metal1 areas under 0.083 um² at the single
gate pads that were left unconnected on the clamps and inverters. The clamp
gates are now strapped to the switch gate bars at both ends, and the
inverter pads that carry no strap are extended.

3.5 Bank switch as one finger
-----------------------------

The unit switch was five 3.2 µm fingers across the row, and every row had
its own two 1 µm clamps, 217 of the core's 317 devices and most of a
transient's time (2.19). It is now one 16 µm finger along the row with gate
contacts at both ends, and each bit has one clamp a side of its unit count
in µm in its first row. The finger does not fit between the unit MIMs, so
they moved out 5.4 µm a side and the core grew to 81.5 × 306.7 µm.

Each switch node now carries 4.64 µm² and 32.6 µm of junction against 3.10
µm² and 21.1 µm, and the longer strips add about 1.4 fF to vss a unit and
side. Code 0 fell from 2.807 to 2.767 GHz at tt and the tank bench's least
span from 11.74% to 11.05% at ff_cold, against 10%. Holding the metal2
buses 0.7 µm off the finger and the metal5 tank sheets off the switches won
back about 20 MHz of it. Code 31 stayed at 2.185 GHz, and 2.44 GHz still
falls between codes 14 and 15 at tt, so the fixed MIM was not retuned.

3.6 Wire resistance of the high-current paths
---------------------------------------------

Sign-off simulates the capacitance-only extraction, which shows no wire
resistance. The 48 tail sources returned to vss through one 1 µm metal2
bus whose only via2 to the rail sat 31.7 µm past the array (about 5.5 Ω,
and over the kit's current density at 12 mA), while the mirror input sat in
the quench block on the ideal vss. The pair's drains reached the metal5
tank sheets through single-cut via stacks. ``make rc-study`` holds the
quench high at the code trimmed on the capacitance-only netlist and reads
the clamp, the tank and the port from 72 to 80 ns on both extractions. On
the layout of commit 7032018 its held_clamp bench printed the figures
below. The resistive runs took 6.4 minutes at tt and 5.4 minutes at
ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Extraction
     - Clamp (mA)
     - Tank (V diff peak)
     - Port (dBm)
     - Frequency (GHz)
   * - tt, 15
     - c
     - 12.359
     - 1.1142
     - 3.30
     - 2.4339
   * - tt, 15
     - rc
     - 9.509
     - 0.6643
     - -1.41
     - 2.4120
   * - ss_hot, 8
     - c
     - 11.666
     - 0.9196
     - 2.23
     - 2.4448
   * - ss_hot, 8
     - rc
     - 9.241
     - 0.2847
     - -8.15
     - 2.4237

3.7 Via arrays, source strap and mirror input in the tail row
-------------------------------------------------------------

The first redraw gave every strip of the tail and the pair its own column
of via1 (four cuts on a tail strip, five on a pair strip) and laid metal3
plates over the metal2 buses with via2 along their whole length. The tail
sources return through a 2.7 µm metal2 strap tied by two rows of via2 to a
metal3 and metal4 vss strap, which runs from the rail to past the right
dummy. The two mirror input units moved from ``rudq_quench`` into the tail
row, round its middle drain strip, so they share the tail's source strap.
The pair's tank buses reach metal4 straps over their own half of the row
and the metal5 sheets by via4 right above the pair, where the tank ports
are now labelled. The tail current reaches the pair through a metal3 plate
across the row and a 4 µm riser each side. Every strap stays under the
kit's average current density at 15 mA of tail (2.8 mA/µm on metal1 and
metal2, 6.8 mA/µm on metal3 and metal4, 0.29 mA a via1 cut, from the
``DCCURRENTDENSITY`` entries of ``sky130_fd_sc_hd__nom.tlef`` at 90 °C).

``make rc-study`` on this layout printed the figures below (code 14 at tt,
since the redrawn core trims there).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp c / rc (mA)
     - Tank c / rc (V)
     - Port c / rc (dBm)
     - Frequency c / rc (GHz)
   * - tt
     - 12.360 / 12.148 (-1.7%)
     - 1.120 / 0.874
     - 3.37 / 1.03
     - 2.4453 / 2.4290
   * - ss_hot
     - 11.667 / 11.211 (-3.9%)
     - 0.920 / 0.470
     - 2.21 / -3.79
     - 2.4379 / 2.4236

The clamp came back, but the port power did not. Runs of the held-clamp
command on the resistive netlist of this layout at tt, with groups of its
resistors divided by 1000, placed the loss. With the tank nets' wires alone
made ideal the port read 2.77 dBm, with the pair's own terminals alone 1.35
dBm, and with the tail, vss and vtg nets ideal 1.17 dBm. The tank's
circulating current (about 36 mA at 1.1 V) flowed to the fixed capacitors
over about 1.1 Ω of metal5 sheet a side, because they sat at the far end of
the bank from the pair and the coil's connection.

3.8 Fixed and coupling capacitors beside the pair
-------------------------------------------------

The fixed and coupling capacitors moved from above the bank to between the
pair and the first bank row, so the floorplan from the bottom is now tail,
pair, fixed and coupling capacitors, bank. The core's outline did not
change, since the bank moved up by what the capacitors took. The fixed
capacitor's top plate now lies 0.04 Ω from the tank port against 1.04 Ω
before. ``make rc-study`` printed the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp c / rc (mA)
     - Tank c / rc (V)
     - Port c / rc (dBm)
     - Frequency c / rc (GHz)
   * - tt, code 14
     - 12.359 / 12.191 (-1.4%)
     - 1.120 / 1.035
     - 3.37 / 2.55 (-0.82 dB)
     - 2.4454 / 2.4212
   * - ss_hot, code 8
     - 11.667 / 11.348 (-2.7%)
     - 0.919 / 0.817
     - 2.21 / 1.08 (-1.13 dB)
     - 2.4379 / 2.4122

Of the 0.82 dB left at tt, the tank nets' wires made ideal gave back 0.23
dB and the pair's own terminals 0.33 dB. Magic's resistance extraction
places each finger's gate at one node between its two end contacts, about
400 Ω a 6 µm finger against about 100 Ω for the distributed gate, and that
node alone moved the frequency by 24 MHz.

3.9 Tank sheets widened over the bias resistors
-----------------------------------------------

Along the bank the metal5 sheets were widened outward from 6.9 to 18.5 µm,
over the bias resistors. ``make rc-study`` then printed 2.54 dBm against
3.34 dBm at tt (-0.80 dB, clamp -1.4%) and 1.10 dBm against 2.19 dBm at
ss_hot (-1.09 dB, clamp -2.7%). The sheets added tank capacitance, which
lowered the trimmed frequency at tt by 8 MHz on the capacitance-only
netlist and the least span of the tank bench from 10.99% to 10.95% at
ff_cold, for 0.02 dB. The widening was therefore not kept, and the core is
that of 3.8.

After three attempts the resistive extraction still reads 0.8 dB below the
capacitance-only one at tt and 1.08 dBm at ss_hot, against 0.5 dB and 1.5
dBm. Most of what is left lies in the terminals of the pair's fingers (0.33
dB at tt), whose gates Magic lumps at about four times their distributed
resistance. Shorter pair fingers would lower it for the same width, at the
cost of a new pair row.

4. Model
========

4.1 Linear envelope ahead of the transistors
--------------------------------------------

The first model bench run at tt gave an envelope rise time of 31.4 ns
against 48.5 ns on the transistors, 35% short. The linear model followed
the transistor envelope within about 1 ns from -70 dBm to -20 dBm. Above
that the transistor envelope stalls near -12 dBm until the slow segment
ends, because the pair compresses. Near onset the net conductance is only
a few tenths of a millisiemens negative, so a small loss of large-signal
transconductance stops the growth. The bench now measures that compression
in a block transient (quench held high, the tank kicked by a short current
pulse, G_net read from the growth rate against amplitude), and the model
adds it to the small-signal conductance.

4.2 Compression table held past its end
---------------------------------------

With one compression table, read 1.25 mA above onset, the rise time came
out 12.8% short. A second table was added 0.6 mA above onset, where the
compression at a given amplitude is about 1.4 times larger, and the error
grew to 16.4%. The lower table ends at its own settled amplitude (194 mV),
and holding its value above that understated the compression where the
envelope passed -10 dBm. A table now continues past its end as the next
table up rises, and the error is 3.2%.

4.3 Operating point after a transient
-------------------------------------

The second compression bias read 4.167 mA of tail where 4.124 mA was set,
and its small-signal G_net -1.223 mS against -1.158 mS, when its operating
point followed the first compression transient on the same deck. The
macro's latches can settle in another state from that starting guess. Each
compression transient now runs on a freshly loaded deck, and its
small-signal value is interpolated from the sweep taken before any
transient.

4.4 Tail slope at onset from two samples
----------------------------------------

The first run printed a window of 9.2 ns at tt, where the slow slope
(14.9 µA/ns) and the conductance slope at onset (1.09 S/A) give 15.6 ns.
The tail slope had been taken from the two samples either side of onset,
which carry the ripple of the sampled tail. It is now fitted over 4 ns
about onset.

4.5 Short ramp below the breakpoint at ff_cold
----------------------------------------------

The first ff_cold run printed a dual-slope gain of 0 dB. The breakpoint
sits less than a milliampere above the ramp's start there, so the fast
slope could not be fitted over the last milliampere before it, and the
bench took the quench for its own single slope. The fast slope is now
fitted over 80% of the ramp below the break where the ramp is that short.
It then reads 0.206 mA/ns on the soft start of the ramp, below the true
fast slope, so the single-slope reference is slow and the 10.2 dB printed
is low rather than high.

4.6 Planted fault crashed the bench
-----------------------------------

After the change of 4.5, the planted fault with equal ramp sinks ended the
model bench with an error at tt and ss_cold in place of a low figure. The
knee finder had taken the soft start of the ramp for a slow segment, and
the fit over the short ramp below that break then failed. A quench whose
fast slope can be read neither way is now taken as its own single slope,
and the fault prints 0 dB at all four corners.

4.7 Text line read as a figure
------------------------------

A summary line of the model bench that began "K_r = zeta0 omega0 ..." was
taken by signoff as a figure named k_r with no number. The bench's text
lines now hold no "name = " pattern, and only the figures do.

4.8 Sensitivity short of the stretch
------------------------------------

The noise-limited sensitivity (model, estimate) reads -90.3 dBm at tt,
-91.9 dBm at ss_cold and ss_hot and -89.7 dBm at ff_cold, against the
stretch of -95 dBm. At tt the window is 15.6 ns wide, its noise bandwidth
19.4 MHz and the noise figure 7.65 dB (estimate from .noise at the onset
bias). Reaching -95 dBm with this window needs a noise figure near 2.9 dB,
or with this noise figure a noise bandwidth near 6.5 MHz (a window near
43 ns, a slow slope about eight times lower). Neither was attempted, and the
stretch row gates nothing.

5. Logic
========

5.1 Search length after pd
--------------------------

The first run of the logic bench failed 1,969 checks, each of them the limit
of 7 quench periods from the start edge to done, in searches whose start rose
less than a quench period after pd fell. The logic acts on start only at a
clk_ctrl edge that a whole quench period free of pd leads up to, because the
on-time after pd must not be decided on, and those searches ended 4.202 to
4.798 µs after start rose, against 4.2 µs. The logic was kept. The bench
applies the 7 period limit to start edges that come at least a quench period
after pd falls, and a limit of 8 periods from the later of start rising and
pd falling to every other search. A tester that needs the 7 period search
must raise start at least 600 ns after pd falls.

5.2 Restarted start never sampled low
-------------------------------------

The bench's searches that lower and raise start again inside a search left
start low for 300 ns between two clk_ctrl edges, so the logic never sampled
it low and the case did not test that a search ignores start. A copy of
``rtl/rudq_ctrl.sv`` whose start edge did not depend on the search running
passed the whole bench. start is now held low across one clk_ctrl edge and
raised again before the next, at each of the first five periods of a search,
and that copy fails 18,321 checks.

5.3 Start taken by several registers
------------------------------------

start is a tester level with no phase to clk_ctrl, and the logic took it
straight into the search flag, the trial code, the mask, done, range_err
and its own edge register, through the start-edge term. Reading the RTL for
the flow constraints showed that a rise within a gate delay of a clk_ctrl
edge could be taken by some of those registers and missed by others. With
the edge register set and the search flag not, the start is lost until start
falls and rises again. With the search flag set and the mask not, the search
never ends and hold stays high until pd or rst_n. The zero-delay benches
cannot show either case. In the synthesised netlist start drove an AND gate
and an enabled flop.

One register now takes start on the falling edge of clk_ctrl, 20 ns into
the on-time, and the search reads only that register at the next rising
edge, so the sample has about 180 ns to settle. A rise 1 ns after a rising
edge, as in the burst bench, still starts the search at the next rising edge
and gives 7 search cycles. A rise just after a falling edge waits a period
for its sample, so done comes at most 7 periods and the 180 ns low phase
after the rise, within the 8 cycles of the specification. A two-flop
synchroniser on the rising edge would have cost a whole period. The logic
bench now samples start on the falling edge in its reference, drives
clk_ctrl with the circuit's duty, and reads from the synthesised netlist
that start drives the D input of one register and nothing else
(``start_loads``). The flow's constraints take start off timing, and the
half-period path from that register is timed in the low phase.

5.4 Planted pd fault that did not synthesise
--------------------------------------------

The first logic fault turned the pd-gated reset into ``if (!rst_n || pd)``
under an edge list of clk_ctrl and rst_n. Yosys rejects that form, because
the condition matches no signal of the edge list, so the netlist check of
5.3 stopped the bench with an error rather than a count. The fault now
clocks the search state on clk_ctrl alone with the same clear, a
synchronous clear that synthesises, and the bench reads 7,763,036 failures
and 28 unknown outputs on it.

6. Flow
=======

6.1 Empty reports from a clean route
------------------------------------

After the first run of the flow on ``rudq_ctrl``, the router's
DRC report ``5_route_drc.rpt`` and the antenna report ``drt_antennas.log``
were both empty files. Each lists violations only, so an empty file could not
tell a clean route from a step that never wrote its report. The script now
reads the last violation count (DRT-0199) and the last antenna net and pin
counts (ANT-0002, ANT-0001) from the route log, where a missing line fails
the run, and it requires the markers of the DRC report to equal the log's
count.

