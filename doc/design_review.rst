.. ===========================================================================
.. design_review.rst   plan review findings and their coverage
.. ===========================================================================

=======================
Rudquench plan review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown on a concrete case
and checked by hand calculation. The table gives the case, its severity, the
fix taken and the run that covers it. A run marked *not built yet* is listed
in ``signoff/pending`` until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - An NMOS-only pair gives (2/π)·I·R_diff on the tank, half the
       complementary-pair law. A 5.5 mA end current gives -4.5 dBm and a
       7 mA clamp -2.4 dBm.
     - high
     - Tail clamped near 12 mA, at least 11 mA at every corner. A one-shot
       ends the slow window and the fast source lifts the tail to the clamp.
       A linear V-to-I feeds the tail mirror.
     - ``burst`` pout_dbm at every corner; ``bench/core_tank.sp`` port power
       against tail current
   * - R2
     - The comparator overshoot (fast slope times delay) lifts every real
       breakpoint. At ff_cold code 0 plus overshoot sits at onset, so onset
       falls in the fast segment.
     - high
     - DAC span quoted in real breakpoint current, overshoot included. The
       search subtracts a margin and flags range_err at either end.
     - ``onset`` at ff_cold, printing break_ma, onset_ma and the code
   * - R3
     - break_ma taken at a DC point with the ramp at vbrk leaves the
       overshoot out, so a breakpoint above onset can pass.
     - medium
     - break_ma and end_ma are read from the run transient at the searched
       code, where the tail's slope changes.
     - ``onset``; ``tests/test_measure.py`` knee finder on a synthetic ramp
       and margins with the knee before and after onset
   * - R4
     - Judging the first burst by its step from the previous burst needs a
       reference from another cycle, and the counted burst ends at 1.48 to
       1.57 µs in the worst release phase.
     - medium
     - Each burst is judged against its own cycle's input phase and timed to
       its 0 dBm point. Two releases, 150 ns before and 5 ns after an
       on-time starts, and the later counts.
     - ``burst`` first_burst_us at every corner
   * - R5
     - Bias settling of 300 ns after pd leaves the next on-time with its bias
       16% off, and that burst is lost.
     - medium
     - pd opens series switches in the output branches and leaves the mirror
       gate lines biased.
     - ``burst`` first_burst_us; ``bench/bias_settle.sp`` settling to 1%
   * - R6
     - A two-flop synchroniser on start costs two quench periods, so the
       search ends in the 9th or 10th cycle.
     - high
     - start's rising edge is sampled once, by one register on the falling
       edge of clk_ctrl. The last decision also subtracts the margin, so
       the code settles within 7 cycles and the low phase of clk_ctrl.
     - ``burst`` search_cycles with start 1 ns after a clk_ctrl edge;
       ``bench/ctrl_cosim.sp``; ``logic`` timing of done and the loads of
       start
   * - R7
     - pd and start seen only at clk_ctrl edges: a short pd pulse leaves a
       decision made on recovering bias, and start held high restarts the
       search.
     - medium
     - pd is seen asynchronously, aborts a search and restores the previous
       code. The first on-time after pd makes no decision. start acts on its
       edge and is ignored during a search.
     - ``logic`` bench with pd pulses of 50 to 550 ns at 120 phases of
       every search period, and start held high through done; planted
       fault ``pd_sampled_at_edges``
   * - R8
     - A bank spanning exactly 10% at typical falls to 9.3 to 9.7% at
       ff_cold, and the LSB at the capacitor high corner breaks ±8 MHz.
     - medium
     - Span about 11.5% at typical. Budget ±10.8 MHz of residual and
       ±14 MHz of supply and temperature drift.
     - ``trim`` span_pct at ff_cold; ``trim`` freq_ghz at ss_hot and
       ss_cold with the neighbouring codes printed
   * - R9
     - A 10% to 90% rise time is mostly ramp, so a factor-2 error of the
       model's regenerative slope passes the 15% row.
     - medium
     - Rise time from the -40 dBm to the -10 dBm crossing at the port.
     - ``model`` rise_error_pct at tt; ``tests/test_model.py``, in which
       gm/ID scaled by 0.5 or 2 moves the rise time by more than 15%; the
       planted circuit fault ``slow_sink_units`` on dual_slope_gain
   * - R10
     - A whole run was estimated at 35 to 60 minutes on 8 cores and the
       burst run at 11 to 36 minutes.
     - medium
     - One ngspice session per command bench, short trim reads from a kick,
       the onset search driven by the input alone.
     - CI wall time and the longest run in the README's results table
   * - R11
     - The -95 dBm stretch is out of reach as planned, and the burst SNR
       gives 7.5° rms of phase step.
     - medium
     - Slower slope for a wider window, a longer pair for lower γ, sigma_ns
       and nf_db printed, the stretch recorded as an analysed miss if short.
     - ``model`` sigma_ns, nf_db and sensitivity_dbm at every corner (the
       stretch is missed, ``doc/failures.rst`` 4.8); ``make phase-spread``,
       ten noise seeds of the burst bench at tt (datasheet 5.8)

2. Second review
================

A later reading of the plan raised three more cases. The two that held for
the plan are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - The DAC stopped at 4.7 mA while onset at ss_hot needs about 5.1 mA
       with the flag margin. Every trial kept its bit, the result 63 set
       range_err, and no figure read it.
     - high
     - DAC span moved to 1.13 to 7.17 mA of held breakpoint at tt (1.33 to
       6.99 mA at ss_hot, where onset is 6.32 mA). The burst and onset
       benches fail when range_err is set or done stays low.
     - ``onset`` and ``burst`` at ss_hot
   * - S2
     - A code searched at 27 C is reused after the part cools to -40 C,
       where onset falls into the first fast segment.
     - medium
     - A held code keeps onset in the slow segment through ±20 C and
       ±50 mV; the datasheet tells the user to search again after a
       larger change.
     - ``make held-drift``: a code searched at one end of ±20 C and
       ±50 mV and run at the other, both ways (datasheet 4.2)

The third case held that ngspice draws the mismatch again at every reset, so
that one sample's search, run and DC points would come from different chips.
It did not hold here: with the seed given as an option in the deck, a reset,
an alterparam and a new load of the same netlist all repeat the same draw. The
onset bench still reads the values of three coupling and tank capacitors in
each of its analyses and fails when they differ, so a change of device order
cannot pass unseen.

3. Review of the first circuit
==============================

The first circuit, with every transistor row met on the schematic at the four
corners, was reviewed by reading its netlists, benches and measurements and
by block runs at single corners. The table gives each finding with its
failing case, the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - Copies made with ``m`` share one mismatch draw, so at ss_hot the
       clamp current I_max moved by about 5% (σ) and code 63 by up to
       0.70 mA between seeds. The 0.66 dBm pout margin at ss_hot went
       negative for one seed and the search could end in range_err.
     - high
     - Every ratio-setting group of current-source and mirror units varies
       as that many separate units: at first each unit was its own
       instance, now each group is one instance with ``m=N mult=N``, whose
       one draw the kit divides by sqrt(mult) (``make unit-mult``). I_max
       and the DAC's offset hang on one reference line so that their errors
       cancel in the breakpoint.
     - ``make mismatch-hot`` (20 seeds at ss_hot, recorded in the
       datasheet); ``make unit-mult``; ``burst`` pout_dbm at every corner on
       the extracted core
   * - C2
     - A burst that locks to the quench edge in place of the input steps by
       -360°·frac(f·600 ns) a period, 93.6° at ss_cold, which passes the
       locked phase-step rows.
     - high
     - The burst bench adds two control on-times whose input steps by 0°
       and by 180°. The output step must follow each within 25°, and no
       burst counts as coherent when it does not.
     - ``burst`` control_error_deg at every corner, row control_follow
   * - C3
     - The onset bench read ``@c.xdut.xcore...`` device parameters, which
       the flat, renumbered extracted core does not have.
     - high
     - The same-chip check compares DC values of top-level nets (iref,
       ib_det) across the analyses. The net tank conductance is read with
       the test current driven straight into the tank nodes, so no
       coupling capacitor is de-embedded.
     - ``onset`` at every corner and in 20 samples on the extracted core
   * - C4
     - The pair was one 60 µm finger of 0.25 µm poly, about 11.6 kΩ of gate
       against 2.44 GHz, and could not be drawn interdigitated.
     - high
     - 12 fingers of 6 µm a side, drawn as 2-finger units, interdigitated
       with dummies and contacted at both gate ends (ω R_g C_gs about 0.02).
       The wider pair raises the tail node by about 40 mV.
     - LVS of the drawn core; R_g estimate beside the device in
       ``spice/rudq_core.sp``
   * - C5
     - A whole sign-off run took about 410 CPU-minutes, and all four burst
       runs reached their limit under load.
     - high
     - Transients run under a step plan set through the shared library's
       step callback: 20 ps inside the burst on-times, 60 ps in the search
       on-times, up to 0.5 ns outside, where the carrier is switched off.
       The burst bench ran the search logic beside the transient in place
       of XSPICE, until the cost of XSPICE was traced to trtol (D2). Trim reads last 11 ns and walk from code 15. The onset
       bench runs its search as single on-times steered by their own held
       breakpoints, with a short conductance sweep. Parallel units of the
       schematic blocks are one instance each, and the bank switch is one
       finger, which took the extracted core from 317 to 141 devices. The
       sign-off now takes 24 minutes and 166 CPU-minutes, within the
       targets, but a burst run takes 20 minutes against 15 (README,
       ``doc/failures.rst`` 2.19 and 2.21).
     - CI prints the sign-off runs' wall and CPU time; README records them
   * - C6
     - The tail's slope ratio read 33 to 48 against the ramp's 25, because
       one diode on vtg drives the 48 tail gates.
     - medium
     - A faster mirror input. The onset bench prints slope_ratio, the fast
       slope over the last milliampere before the breakpoint over the slow
       slope fitted across the slow segment.
     - ``onset`` slope_ratio at every corner and in the samples, rows
       slope_ratio and slope_ratio_mismatch (20 to 30)
   * - C7
     - Block decks named the kit's install path, and two were not run by
       ``make blocks``.
     - low
     - Every deck takes the kit from PDK_ROOT through a generated include,
       and ``make blocks`` runs every deck.
     - ``make blocks``
   * - C8
     - The trapezoidal rule at a 20 ps step runs the tank 0.77% slow, so
       every frequency was read about 19 MHz low. bank_bottom was
       2.198 GHz in truth, and the held code at ff_cold 2.469 GHz.
     - high
     - Frequencies are read at a fixed 20 ps step and corrected with
       f = tan(π f_n h)/(π h). The bank unit was widened to 5.9 µm.
     - ``trim`` at every corner; ``make freq-step`` against a 2.5 ps
       reference at codes 0, 15 and 31
   * - X1
     - Crossed corners (ff at 1.71 V and 85 C, ss at 85 C with res and cap
       low, sf and fs at both supply and temperature ends) were never run.
     - medium
     - ``make crossings`` runs each block's deck there. Where the
       one-shot's slow window misses its 80 ns budget (the four hot 1.71 V
       crossings), ``make crossings-macro`` runs the whole macro's onset
       bench with 20 mismatch samples, and every onset row holds.
     - ``make crossings``, ``make crossings-macro``, tables in
       ``doc/crossings.rst``

4. Review of the drawn core
===========================

The macro with its drawn core, every transistor row met on the
capacitance-only extraction, was reviewed by reading its netlists, layout
script, benches and the waveforms of a clean-clone run, with block runs at
single corners and a resistance-and-capacitance extraction of the core. The
table gives each finding with its failing case, the fix taken and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - The tail sources returned to vss through one 1 µm metal2 bus with a
       single via2 31.7 µm past the array, the mirror input sat in the
       quench block on the ideal vss, and the pair's drains reached the
       metal5 tank through single-cut stacks. On the resistive extraction
       at tt with quench held high the clamp fell from 12.36 to 9.51 mA and
       the port power from 3.30 to -1.42 dBm, and at ss_hot from 2.23 to
       -8.25 dBm.
     - high
     - Via arrays at every change of level on the tank and tail paths, the
       tail sources on a full-width strap tied along its length to a vss
       strap that reaches the rail at both ends, the mirror's diode units
       moved from the quench block into the tail row on the same strap, the
       fixed and coupling capacitors beside the pair, straps sized for
       15 mA. The resistive extraction now reads the clamp 1.4% and 2.7%
       low at tt and ss_hot, and the port 0.82 dB low at tt and 1.08 dBm at
       ss_hot, short of the 0.5 dB and 1.5 dBm goals after three attempts
       (``signoff/pending``, ``doc/failures.rst`` 3.6 to 3.9).
     - ``make rc-study`` at tt and ss_hot (datasheet), rerun after every
       layout change
   * - D2
     - The search ran in a Verilated library stepped from Python beside
       the transient, not in ngspice through d_cosim.
     - medium
     - The burst deck runs ``rtl/rudq_ctrl.sv`` through d_cosim with its
       bridges stated (0.4 and 0.6 of vdd, 10 ps in, 100 ps in d_cosim,
       100 ps edges). The 22 ps step came from ngspice cutting trtol to 1
       for XSPICE devices, and ``set xtrtol=7`` keeps the tolerance at which
       every burst figure was read, so the run time is unchanged
       (``doc/failures.rst`` 2.22).
     - ``burst`` searched_code and search_cycles at every corner
   * - D3
     - The onset rows are read on the extracted core, and no schematic
       onset run existed. At ss_hot the schematic trims to bank code 14
       with onset near 4.67 mA, against code 8 and 4.82 mA extracted.
     - low
     - The extracted rows stay, as the stricter view. The schematic onset
       bench is recorded beside them.
     - ``make onset-schematic`` (datasheet)
   * - D4
     - Both power-down pulses were shorter than a quench period, so
       first_burst_us never saw a part that had slept.
     - medium
     - The second pd lasts 2.1 µs, three on-times asleep, and is released
       5 ns into an on-time. first_burst_us takes the later of the two
       releases (``doc/failures.rst`` 2.24).
     - ``burst`` first_burst_us at every corner
   * - D5
     - The searched code depends on the antenna level during the search.
       At tt the trials at codes 18 and 19 ended at 104 and 135 mV against
       a threshold near 140 mV.
     - medium
     - The datasheet's tester steps state the antenna condition of the
       search, from a study with the antenna quiet and at -55 dBm.
     - ``make search-input`` at tt (datasheet)
   * - E1
     - The burst bench's input sat on the onset resonance, 12.1 MHz below
       the trimmed frequency at ss_cold.
     - high
     - Input at the trimmed frequency, and a 7.3 pF tail capacitor that
       centres the window there.
     - ``burst`` at every corner, ``make phase-spread`` at ss_cold
