# ============================================================================
# onset.py   searched breakpoint against the tank's onset current
# ============================================================================

import sys

import numpy as np

from rudquench import measure, testbench, trim
from rudquench.spice import SpiceError
from rudquench.testbench import QUENCH_PERIOD_NS

FIRST_ON_NS   = 100
RESET_NS      = 50
START_NS      = 400
RUN_ON_TIME   = 8
MAX_STEP_PS   = 20
KNEE_LAG_S    = 0.5e-9
SAVED         = ("ant_p ant_n done range_err hold code0 code1 code2 code3 code4 code5 "
                 "l.xdut.xcoil.l_half_p#branch l.xdut.xcoil.l_half_n#branch")

# MIM capacitors whose value carries the sample's mismatch
MISMATCH_PROBES = ("@c.xdut.xcore.xcouple_p.c1[capacitance]",
                   "@c.xdut.xcore.xcouple_n.c1[capacitance]",
                   "@c.xdut.xcore.xfixed_a.c1[capacitance]")


def on_start(index):
    return (FIRST_ON_NS + QUENCH_PERIOD_NS * index) * 1e-9


def on_end(index):
    return on_start(index) + testbench.QUENCH_HIGH_NS * 1e-9


def tail_current(session):
    """Tail current as the common-mode current of the two coil halves."""
    return (session.vector("l.xdut.xcoil.l_half_n#branch")
            - session.vector("l.xdut.xcoil.l_half_p#branch"))


def mismatch_values(session, probes=MISMATCH_PROBES):
    values = []
    for probe in probes:
        printed = session.checked(f"print {probe}")
        found = [line for line in printed if "=" in line]
        if not found:
            raise SpiceError(f"no value for {probe}")
        values.append(float(found[-1].split("=")[1]))
    return values


class SameChip:
    """Fails when an analysis runs on another mismatch draw than the first."""

    def __init__(self):
        self.reference = None

    def check(self, session, where):
        session.checked("op")
        values = mismatch_values(session)
        if self.reference is None:
            self.reference = values
        elif not np.allclose(values, self.reference, rtol=1e-9, atol=0):
            raise measure.MeasureError(f"mismatch draw changed at {where}: {values} against "
                                       f"{self.reference}")


# ----------------------------------------------------------------------------
# Search and run transient
# ----------------------------------------------------------------------------

def search_body(code, frequency):
    return (testbench.supplies(ramp_ns=20)
            + testbench.bank_pins(code)
            + testbench.quench_clock(FIRST_ON_NS)
            + testbench.antenna_source(testbench.EMF_75DBM, frequency, 0.0, 1e9)
            + testbench.logic(RESET_NS, START_NS)
            + testbench.top())


def search_and_run(session, corner):
    stop = on_end(RUN_ON_TIME) + 10e-9
    session.checked(f"option temp={corner.temp}")
    session.checked("save " + SAVED)
    session.checked(f"tran {MAX_STEP_PS}p {stop * 1e9:.1f}n 0 {MAX_STEP_PS}p")
    time = session.vector("time")
    bits = [session.vector(f"v(code{bit})") for bit in range(6)]
    threshold = 0.5 * corner.vdd
    at = np.searchsorted(time, on_start(RUN_ON_TIME))
    code = sum(int(bits[bit][at] > threshold) << bit for bit in range(6))
    done = session.vector("v(done)")[at] > threshold
    range_err = session.vector("v(range_err)")[at] > threshold
    print(f"searched code {code}, done {done}, range_err {range_err}")
    if not done:
        raise measure.MeasureError("the search did not finish")
    if range_err:
        raise measure.MeasureError("the search ended with range_err set")
    tail = tail_current(session)
    keep = (time >= on_start(RUN_ON_TIME) - 20e-9) & (time <= on_end(RUN_ON_TIME) + 20e-9)
    np.savez_compressed(corner.folder / "run_waveforms.npz", time=time[keep], tail=tail[keep],
                        port=(session.vector("v(ant_p)") - session.vector("v(ant_n)"))[keep],
                        start=on_start(RUN_ON_TIME))
    knees = measure.ramp_knees(time, tail, on_start(RUN_ON_TIME) - 5e-9, on_end(RUN_ON_TIME))
    t_break, i_break, t_end, i_end, fast, slow = knees
    # The knee finder marks the break half its slope window late.
    last = measure.slope_before(time, tail, t_break - KNEE_LAG_S)
    print(f"run on-time: break at {(t_break - on_start(RUN_ON_TIME)) * 1e9:.1f} ns, "
          f"slow segment {1e9 * (t_end - t_break):.1f} ns, fast {fast * 1e-6:.3f} mA/ns, "
          f"slow {slow * 1e-6:.4f} mA/ns, ratio {fast / slow:.1f}")
    print(f"run on-time: fast over the last mA before the break {last * 1e-6:.3f} mA/ns, "
          f"slope ratio {last / slow:.1f}")
    return code, i_break, i_end


# ----------------------------------------------------------------------------
# Net tank conductance against tail current
# ----------------------------------------------------------------------------
# The quench is held high, so the tail sits at its clamp, which is a fixed
# multiple of the reference current. Sweeping iref then sets the tail at DC
# with every device of the macro in its operating state.

ANTENNA_OHMS  = 100.0
IREF_SWEEP_UA = (0.5, 1.0, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5)
COUPLING      = ("@c.xdut.xcore.xcouple_p.c1[capacitance]",
                 "@c.xdut.xcore.xcouple_n.c1[capacitance]")


def conductance_body(code):
    return (testbench.supplies()
            + testbench.bank_pins(code)
            + testbench.quench_held()
            + testbench.static_logic()
            + testbench.antenna_probe()
            + testbench.top())


def tank_admittance(frequency, port_admittance, coupling_p, coupling_n):
    """Tank admittance with its antenna load, from the admittance at the antenna port.

    The port sees the 100 ohm antenna in parallel with the tank behind the two
    coupling capacitors in series. Both are taken off, then the antenna is put
    back as the tank sees it through the capacitors.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    series = coupling_p * coupling_n / (coupling_p + coupling_n)
    behind = port_admittance - 1.0 / ANTENNA_OHMS
    with np.errstate(invalid="ignore", divide="ignore"):
        tank_alone = 1.0 / (1.0 / behind - 1.0 / (1j * omega * series))
    antenna_seen = 1.0 / (ANTENNA_OHMS + 1.0 / (1j * omega * series))
    return tank_alone + antenna_seen


def conductance_at(session, corner, iref_ua, frequency):
    session.checked(f"alterparam iref_ua={iref_ua}")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    session.checked("op")
    tail = float(tail_current(session)[0])
    coupling = [float(v) for v in mismatch_values(session, COUPLING)]
    session.checked(f"ac lin 401 {0.8 * frequency} {1.2 * frequency}")
    freq = np.real(session.vector_complex("frequency"))
    volts = session.vector_complex("v(ant_p)") - session.vector_complex("v(ant_n)")
    tank = tank_admittance(freq, 1.0 / volts, *coupling)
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
    chip.check(session, "trim")
    trimmed = trim.run_in(session, corner, span=False)
    bank, frequency = trimmed["bank_code"], trimmed["freq_ghz"] * 1e9
    print(f"bank code {bank}, input at {frequency / 1e9:.4f} GHz")

    testbench.load(session, "search", search_body(bank, frequency))
    chip.check(session, "search")
    code, i_break, i_end = search_and_run(session, corner)

    testbench.load(session, "conductance", conductance_body(bank))
    chip.check(session, "conductance")
    i_onset, sweep = onset_current(session, corner, frequency)
    np.savez_compressed(corner.folder / "conductance.npz", sweep=np.array(sweep),
                        onset=i_onset, i_break=i_break, i_end=i_end)
    below, above = measure.onset_margins(i_break, i_end, i_onset)
    return {
        "searched_code":  code,
        "break_ma":       i_break * 1e3,
        "end_ma":         i_end * 1e3,
        "onset_ma":       i_onset * 1e3,
        "below_onset_pct": below,
        "above_onset_pct": above,
    }


def main():
    return testbench.bench_main("onset", run)


if __name__ == "__main__":
    sys.exit(main())
