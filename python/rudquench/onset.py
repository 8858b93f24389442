# ============================================================================
# onset.py   searched breakpoint against the tank's onset current
# ============================================================================

import sys

import numpy as np

from rudquench import measure, testbench, trim
from rudquench.spice import SpiceError, StepPlan
from rudquench.testbench import QUENCH_PERIOD_NS

FIRST_ON_NS   = 20
SAVED         = ("ant_p ant_n onset clk_ctrl iref xdut.ib_det "
                 "l.xdut.xcoil.l_half_p#branch l.xdut.xcoil.l_half_n#branch")

# Step plan. Search on-times only need the growth of the tank, whose sign a
# coarser trapezoidal step keeps, and the run on-time only the tail current.
# The input sits on the tank's simulated frequency at that step.
SEARCH_STEP   = 60e-12
COARSE_STEP   = 500e-12
STEP_LEAD_NS  = 5
DECISION_NS   = 40
KNEE_SHARE    = 0.65

# Bias nets of the top level whose DC value carries the sample's mismatch.
# They are the same in every analysis at 10 uA of reference current.
WITNESS_NETS  = ("iref", "xdut.ib_det")
WITNESS_RTOL  = 1e-4



def on_start(index):
    return (FIRST_ON_NS + QUENCH_PERIOD_NS * index) * 1e-9


def on_end(index):
    return on_start(index) + testbench.QUENCH_HIGH_NS * 1e-9


def tail_current(session):
    """Tail current as the common-mode current of the two coil halves."""
    return (session.vector("l.xdut.xcoil.l_half_n#branch")
            - session.vector("l.xdut.xcoil.l_half_p#branch"))


class SameChip:
    """Fails when an analysis runs on another mismatch draw than the first."""

    def __init__(self, tolerance=WITNESS_RTOL):
        self.reference = None
        self.tolerance = tolerance

    def check(self, values, where):
        values = [float(v) for v in values]
        if len(values) != len(WITNESS_NETS) or not all(np.isfinite(values)):
            raise measure.MeasureError(f"no witness values at {where}: {values}")
        if self.reference is None:
            self.reference = values
        elif not np.allclose(values, self.reference, rtol=self.tolerance, atol=0):
            raise measure.MeasureError(f"mismatch draw changed at {where}: {values} against "
                                       f"{self.reference}")


def witness_op(session):
    session.checked("op")
    return [session.value(f"v({net})") for net in WITNESS_NETS]


# ----------------------------------------------------------------------------
# Search and run on-times
# ----------------------------------------------------------------------------
# Every trial of the search is one on-time from the settled DC state of an
# off-time, with the trial code on the DAC pins and hold high, as the search
# logic drives them. The decision is the macro's own onset flag where
# clk_ctrl rises, which is where the logic samples it.
#
# While the flag rises with the code, the successive approximation of
# rtl/rudq_ctrl.sv ends on the highest unflagged code less the margin. The
# bench finds that code by walking from a prediction, which takes two or
# three on-times in place of six, and checks the flag on both sides of it.
# The burst bench runs the logic itself in co-simulation.

CODE_BITS     = 6
MARGIN_CODES  = 7


def successive_approximation(flagged, bits=CODE_BITS, margin=MARGIN_CODES):
    """Search of rudq_ctrl: (code, range_err, trials) for a decision function of the trial code."""
    top = (1 << bits) - 1
    mask = 1 << (bits - 1)
    trial = mask
    trials = []
    while True:
        flag = bool(flagged(trial))
        trials.append((trial, flag))
        decided = trial & ~mask if flag else trial
        if mask == 1:
            out_of_range = decided < margin or decided == top
            return (0 if decided < margin else decided - margin), out_of_range, trials
        trial = decided | (mask >> 1)
        mask >>= 1


def walk_search(flagged, start, bits=CODE_BITS, margin=MARGIN_CODES):
    """The search's result from the highest unflagged code, walking from start.

    Returns (code, range_err, trials) as successive_approximation does for a
    flag that rises with the code.
    """
    top = (1 << bits) - 1
    code = min(max(int(start), 0), top)
    trials = []

    def decide(trial):
        flag = bool(flagged(trial))
        trials.append((trial, flag))
        return flag

    if decide(code):
        while code > 0 and decide(code - 1):
            code -= 1
        highest = code - 1
    else:
        while code < top and not decide(code + 1):
            code += 1
        highest = code
    out_of_range = highest < margin or highest == top
    return (0 if highest < margin else highest - margin), out_of_range, trials


def trial_body(bank, code, hold, frequency):
    return (testbench.supplies()
            + testbench.bank_pins(bank)
            + testbench.quench_clock(FIRST_ON_NS)
            + testbench.static_logic(code, hold, parametric=True)
            + testbench.antenna_source(testbench.EMF_75DBM, frequency)
            + testbench.top())


class Trials:
    """One on-time at a time on a loaded trial deck, with the code set by alterparam."""

    def __init__(self, session, corner):
        self.session = session
        self.corner = corner

    def on_time(self, code, stop):
        for bit in range(CODE_BITS):
            self.session.checked(f"alterparam code{bit}={(code >> bit) & 1}")
        self.session.checked("reset")
        self.session.checked(f"option temp={self.corner.temp}")
        self.session.checked("save " + SAVED)
        plan = StepPlan(COARSE_STEP, [(on_start(0) - STEP_LEAD_NS * 1e-9, on_end(0) + 2e-9,
                                       SEARCH_STEP)])
        self.session.tran(plan, stop)
        return self.session.vector("time")

    def held(self, code, window=(40e-9, 60e-9)):
        """Tail current with code held and hold high, where the ramp stops at the breakpoint."""
        start = on_start(0)
        time = self.on_time(code, start + window[1])
        tail = tail_current(self.session)
        keep = (time >= start + window[0]) & (time <= start + window[1])
        if np.count_nonzero(keep) < 4:
            raise measure.MeasureError(f"fewer than 4 points of held tail current at code {code}")
        return float(np.median(tail[keep]))

    def flagged(self, code):
        time = self.on_time(code, on_end(0) + DECISION_NS * 1e-9)
        clk = self.session.vector("v(clk_ctrl)")
        edge = measure.crossing(time, clk, 0.5 * self.corner.vdd, "rise", after=on_end(0))
        flag = float(np.interp(edge + 1e-9, time, self.session.vector("v(onset)")))
        return flag > 0.5 * self.corner.vdd


PREDICT_CODES = (16, 48)


def search_code(session, corner, bank, frequency, i_onset):
    """Searched code at the corner; fails on range_err.

    The walk starts at the code whose held breakpoint, interpolated between
    two short trials, meets the onset current.
    """
    testbench.load(session, "trial", trial_body(bank, 0, 1, frequency))
    session.checked(f"alterparam vdd={corner.vdd}")
    trials = Trials(session, corner)
    low, high = PREDICT_CODES
    i_low, i_high = trials.held(low), trials.held(high)
    if i_high <= i_low:
        raise measure.MeasureError(f"held breakpoint does not rise with the code: "
                                   f"{i_low * 1e3:.3f} mA at {low}, {i_high * 1e3:.3f} mA at {high}")
    start = round(low + (i_onset - i_low) * (high - low) / (i_high - i_low))
    print(f"held breakpoint {i_low * 1e3:.3f} mA at code {low}, {i_high * 1e3:.3f} mA at code "
          f"{high}; walk from code {start}")
    code, range_err, decisions = walk_search(trials.flagged, start)
    print("search trials: " + ", ".join(f"{t}{'*' if f else ''}" for t, f in decisions)
          + f" (* flagged), code {code}, range_err {range_err}")
    if range_err:
        raise measure.MeasureError("the search ended with range_err set")
    return code


def run_knees(session, corner, bank, code, frequency, chip=None):
    """Breakpoint, end of the slow segment and slope ratio of one on-time at code."""
    testbench.load(session, "run", trial_body(bank, code, 0, frequency))
    session.checked(f"alterparam vdd={corner.vdd}")
    time = Trials(session, corner).on_time(code, on_end(0) + 10e-9)
    if chip is not None:
        chip.check([float(np.interp(on_start(0) - 10e-9, time, session.vector(f"v({net})")))
                    for net in WITNESS_NETS], "run")
    tail = tail_current(session)
    np.savez_compressed(corner.folder / "run_waveforms.npz", time=time, tail=tail,
                        port=session.vector("v(ant_p)") - session.vector("v(ant_n)"),
                        start=on_start(0))
    # The burst's ripple on the tail at the clamp, sampled at the search step,
    # reads as steep slopes, so the knees are sought before the tail reaches
    # KNEE_SHARE of its peak.
    on = (time >= on_start(0)) & (time <= on_end(0))
    if not on.any():
        raise measure.MeasureError("no samples in the run on-time")
    above = np.nonzero(on & (tail > KNEE_SHARE * tail[on].max()))[0]
    knees = measure.ramp_knees(time, tail, on_start(0) - 5e-9, float(time[above[0]]))
    t_break, i_break, t_end, i_end, _, _ = knees
    print(f"run on-time: break at {(t_break - on_start(0)) * 1e9:.1f} ns, "
          f"{i_break * 1e3:.3f} mA, slow segment {1e9 * (t_end - t_break):.1f} ns")
    return i_break, i_end, read_slope_ratio(time, tail, t_break, i_break, t_end)


def read_slope_ratio(time, tail, t_break, i_break, t_end):
    """Slope ratio of the run on-time, or None where it can't be read.

    Below a breakpoint about a milliampere above the ramp's start there is no
    last milliampere of fast slope to fit. The reason is printed and the
    figure is left out, so its row reads as not measured while the onset
    margins, which need only the knees, are still judged.
    """
    try:
        fast, slow = measure.slope_ratio_parts(time, tail, t_break, i_break, t_end)
    except measure.MeasureError as error:
        print(f"slope ratio not read: {error}")
        return None
    print(f"fast {fast * 1e-6:.3f} mA/ns, slow {slow * 1e-6:.4f} mA/ns")
    return fast / slow


# ----------------------------------------------------------------------------
# Net tank conductance against tail current
# ----------------------------------------------------------------------------
# The quench is held high, so the tail sits at its clamp, which is a fixed
# multiple of the reference current. Sweeping iref then sets the tail at DC
# with every device of the macro in its operating state.

IREF_SWEEP_UA = (0.5, 1.5, 3.0, 4.5, 6.0, 7.5)


def conductance_body(code):
    return (testbench.supplies()
            + testbench.bank_pins(code)
            + testbench.quench_held()
            + testbench.static_logic()
            + testbench.antenna_load()
            + testbench.top(TANK_PROBE))


# ac test current straight into the tank nodes, so the antenna is seen
# through the coupling capacitors as the tank sees it
TANK_PROBE = """
* tank test current
iprobe   xdut.tank_n xdut.tank_p dc 0 ac 1
"""


def conductance_at(session, corner, iref_ua, frequency):
    session.checked(f"alterparam iref_ua={iref_ua}")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    session.checked("op")
    tail = float(tail_current(session)[0])
    session.checked(f"ac lin 401 {0.8 * frequency} {1.2 * frequency}")
    freq = np.real(session.vector_complex("frequency"))
    volts = session.vector_complex("v(xdut.tank_p)") - session.vector_complex("v(xdut.tank_n)")
    tank = 1.0 / volts
    resonance = measure.root(freq, np.imag(tank))
    conductance = float(np.interp(resonance, freq, np.real(tank)))
    return tail, conductance, resonance


def onset_current(session, corner, frequency):
    points = []

    def sweep(currents):
        for iref_ua in currents:
            tail, conductance, resonance = conductance_at(session, corner, iref_ua, frequency)
            print(f"iref {iref_ua:6.3f} uA: tail {tail * 1e3:.3f} mA, net tank conductance "
                  f"{conductance * 1e3:+.4f} mS at {resonance / 1e9:.4f} GHz")
            points.append((iref_ua, tail, conductance))
        points.sort()
        irefs, tails, conductances = (np.array(column) for column in zip(*points))
        return measure.root(irefs, conductances), tails, conductances

    # coarse sweep, then points about the first estimate
    estimate, _, _ = sweep(IREF_SWEEP_UA)
    _, tails, conductances = sweep((estimate - 0.1, estimate, estimate + 0.1))
    return measure.root(tails, conductances), points


def run(corner):
    chip = SameChip()
    session = testbench.open_session("trim", testbench.free_running_bench())
    chip.check(witness_op(session), "trim")
    trimmed = trim.run_in(session, corner, span=False)
    bank = trimmed["bank_code"]
    frequency = measure.trapezoidal_simulated_frequency(trimmed["freq_ghz"] * 1e9, SEARCH_STEP)
    print(f"bank code {bank}, free-running {trimmed['freq_ghz']:.4f} GHz, input at "
          f"{frequency / 1e9:.4f} GHz (the tank's frequency at a {SEARCH_STEP * 1e12:.0f} ps step)")

    testbench.load(session, "conductance", conductance_body(bank))
    session.checked("alterparam iref_ua=10")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    chip.check(witness_op(session), "conductance")
    i_onset, sweep = onset_current(session, corner, trimmed["freq_ghz"] * 1e9)

    code = search_code(session, corner, bank, frequency, i_onset)
    i_break, i_end, ratio = run_knees(session, corner, bank, code, frequency, chip)
    np.savez_compressed(corner.folder / "conductance.npz", sweep=np.array(sweep),
                        onset=i_onset, i_break=i_break, i_end=i_end)
    below, above = measure.onset_margins(i_break, i_end, i_onset)
    result = {
        "searched_code":   code,
        "break_ma":        i_break * 1e3,
        "end_ma":          i_end * 1e3,
        "onset_ma":        i_onset * 1e3,
        "slope_ratio":     ratio,
        "below_onset_pct": below,
        "above_onset_pct": above,
    }
    return {name: value for name, value in result.items() if value is not None}


def main():
    return testbench.bench_main("onset", run)


if __name__ == "__main__":
    sys.exit(main())
