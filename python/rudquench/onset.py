# ============================================================================
# onset.py   searched breakpoint against the tank's onset current
# ============================================================================

import collections
import sys

import numpy as np

from rudquench import measure, testbench, trim
from rudquench.spice import SpiceError, StepPlan
from rudquench.testbench import QUENCH_PERIOD_NS

FIRST_ON_NS   = 100
RESET_NS      = 50
START_NS      = 400
RUN_ON_TIME   = 8
SAVED         = ("ant_p ant_n done range_err hold code0 code1 code2 code3 code4 code5 "
                 "xdut.iref xdut.ib_det "
                 "l.xdut.xcoil.l_half_p#branch l.xdut.xcoil.l_half_n#branch")

# Step plan. Search on-times only need the growth of the tank, whose sign a
# coarser trapezoidal step keeps, and the run on-time only the tail current.
# The input sits on the tank's simulated frequency at that step.
SEARCH_STEP   = 50e-12
COARSE_STEP   = 500e-12
STEP_LEAD_NS  = 5

# Bias nets of the top level whose DC value carries the sample's mismatch.
# They are the same in every analysis at 10 uA of reference current.
WITNESS_NETS  = ("xdut.iref", "xdut.ib_det")
WITNESS_RTOL  = 1e-4

Conditions = collections.namedtuple("Conditions", "vdd temp")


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
# Search and run transient
# ----------------------------------------------------------------------------

def search_body(code, frequency):
    return (testbench.supplies(ramp_ns=20)
            + testbench.bank_pins(code)
            + testbench.quench_clock(FIRST_ON_NS)
            + testbench.antenna_source(testbench.EMF_75DBM, frequency)
            + testbench.logic(RESET_NS, START_NS)
            + testbench.top())


def step_plan():
    windows = [(on_start(index) - STEP_LEAD_NS * 1e-9, on_end(index) + 2e-9, SEARCH_STEP)
               for index in range(RUN_ON_TIME + 1)]
    return StepPlan(COARSE_STEP, windows)


def read_code(session, time, at_time, vdd):
    """Searched code at at_time; fails unless done is set and range_err is not."""
    bits = [session.vector(f"v(code{bit})") for bit in range(6)]
    threshold = 0.5 * vdd
    at = np.searchsorted(time, at_time)
    code = sum(int(bits[bit][at] > threshold) << bit for bit in range(6))
    done = session.vector("v(done)")[at] > threshold
    range_err = session.vector("v(range_err)")[at] > threshold
    print(f"searched code {code}, done {done}, range_err {range_err}")
    if not done:
        raise measure.MeasureError("the search did not finish")
    if range_err:
        raise measure.MeasureError("the search ended with range_err set")
    return code


def search_code(session, conditions):
    """Search transient alone, up to the run on-time; returns the searched code."""
    session.checked(f"option temp={conditions.temp}")
    session.checked("save " + SAVED)
    plan = step_plan()
    plan.windows = plan.windows[:-1]
    session.tran(plan, on_start(RUN_ON_TIME))
    return read_code(session, session.vector("time"), on_start(RUN_ON_TIME) - 1e-9,
                     conditions.vdd)


def search_and_run(session, corner, chip):
    stop = on_end(RUN_ON_TIME) + 10e-9
    session.checked(f"option temp={corner.temp}")
    session.checked("save " + SAVED)
    session.tran(step_plan(), stop)
    time = session.vector("time")

    # witness in the quiet off-time before the run on-time
    quiet = on_start(RUN_ON_TIME) - 10e-9
    chip.check([float(np.interp(quiet, time, session.vector(f"v({net})")))
                for net in WITNESS_NETS], "search")

    code = read_code(session, time, on_start(RUN_ON_TIME), corner.vdd)
    tail = tail_current(session)
    keep = (time >= on_start(RUN_ON_TIME) - 20e-9) & (time <= on_end(RUN_ON_TIME) + 20e-9)
    np.savez_compressed(corner.folder / "run_waveforms.npz", time=time[keep], tail=tail[keep],
                        port=(session.vector("v(ant_p)") - session.vector("v(ant_n)"))[keep],
                        start=on_start(RUN_ON_TIME))
    knees = measure.ramp_knees(time, tail, on_start(RUN_ON_TIME) - 5e-9, on_end(RUN_ON_TIME))
    t_break, i_break, t_end, i_end, _, _ = knees
    fast, slow = measure.slope_ratio_parts(time, tail, t_break, i_break, t_end)
    print(f"run on-time: break at {(t_break - on_start(RUN_ON_TIME)) * 1e9:.1f} ns, "
          f"slow segment {1e9 * (t_end - t_break):.1f} ns, fast {fast * 1e-6:.3f} mA/ns, "
          f"slow {slow * 1e-6:.4f} mA/ns")
    return code, i_break, i_end, fast / slow


# ----------------------------------------------------------------------------
# Net tank conductance against tail current
# ----------------------------------------------------------------------------
# The quench is held high, so the tail sits at its clamp, which is a fixed
# multiple of the reference current. Sweeping iref then sets the tail at DC
# with every device of the macro in its operating state.

IREF_SWEEP_UA = (0.5, 1.0, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5)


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
    testbench.require_logic()
    chip = SameChip()
    session = testbench.open_session("trim", testbench.free_running_bench())
    chip.check(witness_op(session), "trim")
    trimmed = trim.run_in(session, corner, span=False)
    bank = trimmed["bank_code"]
    frequency = measure.trapezoidal_simulated_frequency(trimmed["freq_ghz"] * 1e9, SEARCH_STEP)
    print(f"bank code {bank}, free-running {trimmed['freq_ghz']:.4f} GHz, input at "
          f"{frequency / 1e9:.4f} GHz (the tank's frequency at a {SEARCH_STEP * 1e12:.0f} ps step)")

    testbench.load(session, "search", search_body(bank, frequency))
    code, i_break, i_end, ratio = search_and_run(session, corner, chip)

    testbench.load(session, "conductance", conductance_body(bank))
    session.checked("alterparam iref_ua=10")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    chip.check(witness_op(session), "conductance")
    i_onset, sweep = onset_current(session, corner, trimmed["freq_ghz"] * 1e9)
    np.savez_compressed(corner.folder / "conductance.npz", sweep=np.array(sweep),
                        onset=i_onset, i_break=i_break, i_end=i_end)
    below, above = measure.onset_margins(i_break, i_end, i_onset)
    return {
        "searched_code":   code,
        "break_ma":        i_break * 1e3,
        "end_ma":          i_end * 1e3,
        "onset_ma":        i_onset * 1e3,
        "slope_ratio":     ratio,
        "below_onset_pct": below,
        "above_onset_pct": above,
    }


def main():
    return testbench.bench_main("onset", run)


if __name__ == "__main__":
    sys.exit(main())
