# ============================================================================
# onset.py   searched breakpoint against the tank's onset current
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from rudquench import measure, testbench, trim
from rudquench.spice import SpiceError, StepPlan
from rudquench.testbench import QUENCH_PERIOD_NS

FIRST_ON_NS   = 20
SAVED         = "ant_p ant_n onset clk_ctrl iref xdut.ib_det"

# Step plan. Search on-times only need the growth of the tank, whose sign a
# coarser trapezoidal step keeps, and the run on-time only the tail current.
# The input sits on the tank's simulated frequency at that step.
SEARCH_STEP   = 60e-12
COARSE_STEP   = 500e-12
STEP_LEAD_NS  = 5
DECISION_NS   = 40
KNEE_SHARE    = 0.65
HELD_WINDOW   = (40e-9, 60e-9)

# Bias nets of the top level whose DC value carries the sample's mismatch.
# They are the same in every analysis at 10 uA of reference current.
WITNESS_NETS  = ("iref", "xdut.ib_det")
WITNESS_RTOL  = 1e-4



def on_start(index):
    return (FIRST_ON_NS + QUENCH_PERIOD_NS * index) * 1e-9


def on_end(index):
    return on_start(index) + testbench.QUENCH_HIGH_NS * 1e-9


def tail_current_dc(session):
    """Tail current at an operating point, the common-mode current of the two coil halves."""
    return (session.vector("l.xdut.xcoil.l_half_n#branch")
            - session.vector("l.xdut.xcoil.l_half_p#branch"))


def tail_current(session, capacitors=None):
    """Tail current in a transient: the coil's common-mode current less the tail capacitor's.

    The tail capacitor carries the common-source node's current at twice the
    carrier, which reaches the coil's centre tap and is no part of the quench.
    Its currents must have been saved (tail_saves).
    """
    capacitors = tail_capacitors() if capacitors is None else capacitors
    tail = tail_current_dc(session)
    for name, sign in capacitors:
        tail = tail - sign * session.vector(name)
    return tail


def tail_capacitors(netlist=None):
    """(vector, sign) of each capacitor of rudq_core between tail and vss in the netlist.

    The netlist is the bench's own cells file, schematic or extracted. The
    sign makes each current flow from tail to vss.
    """
    if netlist is None:
        path = os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise SpiceError("SIGNOFF_NETLIST is not set")
        netlist = pathlib.Path(path).read_text()
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "rudq_core"]]
    if len(starts) != 1:
        raise measure.MeasureError(f"{len(starts)} rudq_core subcircuits in the netlist")
    capacitors = []
    for line in lines[starts[0] + 1:]:
        words = line.lower().split()
        if words[:1] == [".ends"]:
            return capacitors
        if words[:1] == [".subckt"]:
            break
        if len(words) < 4 or not words[0].startswith("x") or words[3] != "sky130_fd_pr__cap_mim_m3_1":
            continue
        nodes = words[1:3]
        if sorted(nodes) == ["tail", "vss"]:
            sign = 1 if nodes[0] == "tail" else -1
            capacitors.append((f"@c.xdut.xcore.{words[0]}.c1[i]", sign))
    raise measure.MeasureError("rudq_core has no .ends")


def tail_saves(capacitors=None):
    """Vectors that tail_current reads, for a save command."""
    capacitors = tail_capacitors() if capacitors is None else capacitors
    return " ".join(["l.xdut.xcoil.l_half_p#branch", "l.xdut.xcoil.l_half_n#branch"]
                    + [name for name, _ in capacitors])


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
# bench finds that code by walking from a prediction, which takes two to
# four on-times in place of six, and checks the flag on both sides of it.
# The burst bench runs the logic itself beside its transient.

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


def search_result(highest, bits=CODE_BITS, margin=MARGIN_CODES):
    """(code, range_err) of the search logic from the highest unflagged code, -1 for none."""
    top = (1 << bits) - 1
    if not -1 <= highest <= top:
        raise measure.MeasureError(f"highest unflagged code {highest} is outside 0 to {top}")
    out_of_range = highest < margin or highest == top
    return (0 if highest < margin else highest - margin), out_of_range


def trial_body(bank, code, hold, frequency, antenna=None):
    """Deck of one on-time, with the -75 dBm input unless antenna is another source's text."""
    if antenna is None:
        antenna = testbench.antenna_source(testbench.EMF_75DBM, frequency)
    return (testbench.supplies()
            + testbench.bank_pins(bank)
            + testbench.quench_clock(FIRST_ON_NS)
            + testbench.static_logic(code, hold, parametric=True)
            + antenna
            + testbench.top())


class Trials:
    """One on-time at a time on a loaded trial deck, with the code set by alterparam."""

    def __init__(self, session, corner, saved=SAVED):
        self.session = session
        self.corner = corner
        self.saved = saved + " " + tail_saves()

    def on_time(self, code, stop):
        for bit in range(CODE_BITS):
            self.session.checked(f"alterparam code{bit}={(code >> bit) & 1}")
        self.session.checked("reset")
        self.session.checked(f"option temp={self.corner.temp}")
        self.session.checked("save " + self.saved)
        plan = StepPlan(COARSE_STEP, [(on_start(0) - STEP_LEAD_NS * 1e-9, on_end(0) + 2e-9,
                                       SEARCH_STEP)])
        self.session.tran(plan, stop)
        return self.session.vector("time")

    def held(self, code, window=HELD_WINDOW):
        """Tail current with code held and hold high, where the ramp stops at the breakpoint."""
        time = self.on_time(code, on_start(0) + window[1])
        return self.held_tail(time, code, window)

    def held_tail(self, time, code, window=HELD_WINDOW):
        start = on_start(0)
        keep = (time >= start + window[0]) & (time <= start + window[1])
        if np.count_nonzero(keep) < 4:
            raise measure.MeasureError(f"fewer than 4 points of held tail current at code {code}")
        return float(np.median(tail_current(self.session)[keep]))

    def flagged(self, code):
        """Onset flag where clk_ctrl rises after the on-time, and the held tail current.

        The trial runs with hold high, so its tail over HELD_WINDOW is the
        code's held breakpoint, which steers the next trial.
        """
        time = self.on_time(code, on_end(0) + DECISION_NS * 1e-9)
        clk = self.session.vector("v(clk_ctrl)")
        edge = measure.crossing(time, clk, 0.5 * self.corner.vdd, "rise", after=on_end(0))
        flag = float(np.interp(edge + 1e-9, time, self.session.vector("v(onset)")))
        return flag > 0.5 * self.corner.vdd, self.held_tail(time, code)


# Held breakpoint against code, and the excess over the onset current at
# which the flag sets within one on-time. Both were read from the held
# trials at codes 16 and 48 of the last whole sign-off run, drawn core
# extracted. The excess was 0.32 to 0.40 mA at the four corners and 0.0 to
# 0.47 mA over the 20 samples. They only order the trials and never decide
# one.
HELD_ZERO     = 1.10e-3
HELD_STEP     = 0.105e-3
FLAG_EXCESS   = 0.35e-3


def flag_predictor(i_onset):
    """Code at which the flag is expected to set, from held breakpoints read so far."""
    target = i_onset + FLAG_EXCESS

    def predict(readings):
        codes = sorted(readings)
        held = [readings[code] for code in codes]
        if not codes:
            return (target - HELD_ZERO) / HELD_STEP
        step = HELD_STEP
        if len(codes) > 1:
            fitted = np.polyfit(codes, held, 1)[0]
            if fitted > 0:
                step = fitted
        nearest = min(codes, key=lambda code: abs(readings[code] - target))
        return nearest + (target - readings[nearest]) / step

    return predict


def search_code(session, corner, bank, frequency, i_onset, antenna=None):
    """Searched code at the corner; fails on range_err."""
    testbench.load(session, "trial", trial_body(bank, 0, 1, frequency, antenna))
    session.checked(f"alterparam vdd={corner.vdd}")
    trials = Trials(session, corner)
    held = {}

    def decide(code):
        flag, held[code] = trials.flagged(code)
        return flag, held[code]

    highest, decisions = measure.boundary_walk(decide, flag_predictor(i_onset),
                                               (1 << CODE_BITS) - 1)
    code, range_err = search_result(highest)
    print("search trials: " + ", ".join(f"{t}{'*' if f else ''} ({held[t] * 1e3:.3f} mA)"
                                        for t, f in decisions)
          + f" (* flagged, held breakpoint), code {code}, range_err {range_err}")
    if range_err:
        raise measure.MeasureError("the search ended with range_err set")
    return code


def run_knees(session, corner, bank, code, frequency, chip=None, antenna=None):
    """Breakpoint, end of the slow segment and slope ratio of one on-time at code."""
    testbench.load(session, "run", trial_body(bank, code, 0, frequency, antenna))
    session.checked(f"alterparam vdd={corner.vdd}")
    time = Trials(session, corner).on_time(code, on_end(0) + 10e-9)
    if chip is not None:
        chip.check([float(np.interp(on_start(0) - 10e-9, time, session.vector(f"v({net})")))
                    for net in WITNESS_NETS], "run")
    # What is left is the tail units' own current, whose swing at twice the
    # carrier grows with the burst; the quench's tail is its mean over a period.
    tail = measure.period_mean(time, tail_current(session), 1.0 / frequency)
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

IREF_GRID_UA  = (0.5, 1.5, 3.0, 4.5, 6.0, 7.5)
IREF_FIRST_UA = (1.5, 3.0)
ONSET_CLOSE   = 0.25e-3

# The resonance sits within 0.5% of the trimmed frequency at every corner,
# a tenth of the span swept.
AC_SPAN       = 0.05
AC_POINTS     = 21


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
    # The source is altered in place of alterparam, because the reset that a
    # parameter needs reloads the whole deck with its models (about 16 s).
    # The operating point comes out the same to the last digit. Transients
    # keep their resets, since they come out slightly different without.
    session.checked(f"alter iiref dc = {iref_ua * 1e-6:.9g}")
    session.checked(f"option temp={corner.temp}")
    session.checked("op")
    tail = float(tail_current_dc(session)[0])
    session.checked(f"ac lin {AC_POINTS} {(1 - AC_SPAN) * frequency} "
                    f"{(1 + AC_SPAN) * frequency}")
    freq = np.real(session.vector_complex("frequency"))
    volts = session.vector_complex("v(xdut.tank_p)") - session.vector_complex("v(xdut.tank_n)")
    tank = 1.0 / volts
    resonance = measure.root(freq, np.imag(tank))
    conductance = float(np.interp(resonance, freq, np.real(tank)))
    return tail, conductance, resonance


def onset_current(session, corner, frequency, chip=None):
    """Tail current at zero net tank conductance, and the (iref, tail, conductance) points.

    One reset takes up any parameter altered since the deck was loaded, and
    the witness nets are checked at the deck's 10 uA where chip is given.
    """
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    if chip is not None:
        chip.check(witness_op(session), "conductance")

    def evaluate(iref_ua):
        tail, conductance, resonance = conductance_at(session, corner, iref_ua, frequency)
        print(f"iref {iref_ua:6.3f} uA: tail {tail * 1e3:.3f} mA, net tank conductance "
              f"{conductance * 1e3:+.4f} mS at {resonance / 1e9:.4f} GHz")
        return tail, conductance

    return measure.bracketed_root(evaluate, IREF_GRID_UA, IREF_FIRST_UA, ONSET_CLOSE)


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
    i_onset, sweep = onset_current(session, corner, trimmed["freq_ghz"] * 1e9, chip)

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
