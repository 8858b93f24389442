# ============================================================================
# burst.py   search, power-down and coherent bursts on the whole macro
# ============================================================================

import math
import os
import sys

import numpy as np

from rudquench import measure, noise, onset, testbench, trim
from rudquench.spice import StepPlan
from rudquench.testbench import QUENCH_HIGH_NS, QUENCH_PERIOD_NS

# ----------------------------------------------------------------------------
# Timeline, in ns and in quench periods
# ----------------------------------------------------------------------------

FIRST_ON_NS      = 100
RESET_NS         = 50
SEARCH_EDGE      = 0          # start rises 1 ns after this clk_ctrl edge
PD1_ON_TIME      = 8          # release 150 ns before this on-time
PD1_WIDTH_NS     = 240
BURSTS           = (8, 9, 10, 11, 12)
PD2_ON_TIME      = 16         # release 5 ns after this on-time starts
PD2_WIDTH_NS     = 2100       # 3.5 quench periods asleep, from 305 ns after on-time 12
CONTROLS         = {18: 0.0, 19: 180.0}   # input step into these on-times, deg
LAST_ON_TIME     = 19
START_DELAY_NS   = testbench.START_DELAY_PS * 1e-3
POWER_PERIODS    = (8, 12)
INPUT_STEP_DEG   = 90.0
FIT_NS           = 10
LAST_NS          = 20
CONTROL_LIMIT    = 25.0
BOLTZMANN        = 1.380649e-23
NOISE_STEP_PS    = 200
NOISE_LEAD_NS    = 10
INPUT_LEAD_NS    = 30

# Step plan. The trapezoidal rule runs the tank slow by a known amount at a
# fixed step, so the input is placed on the tank's simulated frequency at
# the step of each on-time. The search on-times need only the sign of the
# tank's growth, which a 60 ps step keeps, as in the onset bench; the input
# is retuned to the 20 ps frequency in the off-time before the first burst.
# The burst on-times stay at 20 ps to their end, because at 60 ps the clamp's
# amplitude came out up to 0.3 dB high. The off-times need only the bias
# and logic, and the on-times inside the long pd read nothing, so both run
# at the coarse step with the input off.
ON_STEP          = 20e-12
SEARCH_STEP      = 60e-12
COARSE_STEP      = 500e-12
STEP_LEAD_NS     = 5
RETUNE_NS        = 50

SAVED            = ("ant_p ant_n vsupply#branch clk_ctrl onset hold done range_err start pd rst_n "
                    "code0 code1 code2 code3 code4 code5 xdut.vtg xdut.vbrk xdut.tank_p xdut.tank_n")


def on_start(index):
    return (FIRST_ON_NS + QUENCH_PERIOD_NS * index) * 1e-9


def on_end(index):
    return on_start(index) + QUENCH_HIGH_NS * 1e-9


def asleep(index):
    """On-times that lie wholly inside the second power-down."""
    release = on_start(PD2_ON_TIME) + 5e-9
    return on_start(index) >= release - PD2_WIDTH_NS * 1e-9 and on_end(index) <= release


def awake():
    return [index for index in range(LAST_ON_TIME + 1) if not asleep(index)]


def pd_source():
    release1 = on_start(PD1_ON_TIME) * 1e9 - 150
    release2 = on_start(PD2_ON_TIME) * 1e9 + 5
    points = [(0, 0)]
    for release, width in ((release1, PD1_WIDTH_NS), (release2, PD2_WIDTH_NS)):
        rise = release - width
        points += [(rise, 0), (rise + 0.1, 1), (release, 1), (release + 0.1, 0)]
    text = " ".join(f"{t}n {{{level}*vdd}}" for t, level in points)
    return f"pwl({text})", release1 * 1e-9, release2 * 1e-9


def input_steps():
    """(time, degrees) of every input phase step, each in the middle of an off-time."""
    off_ns = QUENCH_PERIOD_NS - QUENCH_HIGH_NS
    return [(on_start(index) - 0.5 * off_ns * 1e-9, CONTROLS.get(index, INPUT_STEP_DEG))
            for index in range(1, LAST_ON_TIME + 1)]


def input_phase(index, steps=None):
    """Phase of the input during on-time index, in degrees."""
    steps = input_steps() if steps is None else steps
    return sum(degrees for time, degrees in steps if time < on_start(index))


def source_noise_rms(temp_c, frequency, factor):
    """Noise samples whose linear interpolation has the density 4kTR F at frequency.

    R is the 100 ohm source and F the macro's noise factor, so the samples
    carry the source's own noise and the macro's, referred to the antenna.
    Samples of variance sigma^2 every T, joined by straight lines, have the
    one-sided density 2 sigma^2 T sinc^4(f T).
    """
    if not (math.isfinite(factor) and factor >= 1.0):
        raise measure.MeasureError(f"noise factor {factor} is not at least 1")
    kelvin = temp_c + 273.15
    spacing = NOISE_STEP_PS * 1e-12
    shape = np.sinc(frequency * spacing) ** 4
    return math.sqrt(2 * BOLTZMANN * kelvin * 100.0 * factor / (spacing * shape))


def burst_step():
    """Step of the burst on-times: ON_STEP, or SIGNOFF_ON_STEP_PS where a study sets it.

    A finer step checks that the phase and power figures do not hang on the
    step. The search on-times keep their own step.
    """
    text = os.environ.get("SIGNOFF_ON_STEP_PS")
    if text is None:
        return ON_STEP
    try:
        step = float(text) * 1e-12
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_ON_STEP_PS is not a number: {text!r}") from error
    if not 0 < step <= ON_STEP:
        raise measure.MeasureError(f"SIGNOFF_ON_STEP_PS={text} is not a step up to "
                                   f"{ON_STEP * 1e12:.0f} ps")
    return step


def noise_seed(corner):
    """Seed of the antenna noise: SIGNOFF_NOISE_SEED where a study sets it, else the run's seed.

    The noise seed moves the noise alone. The mismatch draw stays that of
    the run's own seed.
    """
    text = os.environ.get("SIGNOFF_NOISE_SEED")
    if text is None:
        return int(corner.seed or 1)
    try:
        seed = int(float(text))
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_NOISE_SEED is not a number: {text!r}") from error
    if seed != float(text) or seed < 0:
        raise measure.MeasureError(f"SIGNOFF_NOISE_SEED is not a whole number: {text!r}")
    return seed


def noise_samples(sigma, seed, windows):
    """Seeded samples inside each (start, stop) window, zero between windows."""
    rng = np.random.default_rng(seed)
    spacing = NOISE_STEP_PS * 1e-12
    times, volts = [], []
    for start, stop in windows:
        grid = np.arange(start, stop + 0.5 * spacing, spacing)
        values = rng.normal(0.0, sigma, grid.size)
        values[0] = values[-1] = 0.0
        times.extend(grid)
        volts.extend(values)
    return np.array(times), np.array(volts)


def on_step(index):
    return SEARCH_STEP if index < PD1_ON_TIME else burst_step()


def retune_time():
    return on_end(PD1_ON_TIME - 1) + RETUNE_NS * 1e-9


def step_plan():
    windows = [(on_start(index) - STEP_LEAD_NS * 1e-9, on_end(index) + 2e-9, on_step(index))
               for index in awake()]
    return StepPlan(COARSE_STEP, windows)


def input_windows():
    """The input is on from INPUT_LEAD_NS before each on-time to its end, outside the long pd.

    In the off-time the tank is passive and forgets its state within a few
    nanoseconds, so the input there sets nothing.
    """
    return [(on_start(index) - INPUT_LEAD_NS * 1e-9, on_end(index) + 2e-9) for index in awake()]


def antenna_noise_on():
    """False where a study sets SIGNOFF_ANTENNA_NOISE to 0, for a noiseless accuracy check."""
    text = os.environ.get("SIGNOFF_ANTENNA_NOISE")
    if text is None:
        return True
    try:
        value = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_ANTENNA_NOISE is not a number: {text!r}") from error
    if value not in (0.0, 1.0):
        raise measure.MeasureError(f"SIGNOFF_ANTENNA_NOISE={text} is neither 0 nor 1")
    return value == 1.0


def bench_body(code, true_frequency, temp_c, seed, factor):
    pd_text, release1, release2 = pd_source()
    windows = [(on_start(index) - NOISE_LEAD_NS * 1e-9, on_end(index)) for index in awake()]
    sigma = source_noise_rms(temp_c, true_frequency, factor) if antenna_noise_on() else 0.0
    samples = noise_samples(sigma, seed, windows)
    search = measure.trapezoidal_simulated_frequency(true_frequency, SEARCH_STEP)
    frequency = measure.trapezoidal_simulated_frequency(true_frequency, burst_step())
    body = (testbench.supplies(pd_text, ramp_ns=20)
            + testbench.bank_pins(code)
            + testbench.quench_clock(FIRST_ON_NS)
            + testbench.antenna_source(testbench.EMF_75DBM, search, input_steps(), samples,
                                       windows=input_windows(),
                                       retune=(retune_time(), frequency))
            + testbench.logic(RESET_NS, on_end(SEARCH_EDGE) * 1e9)
            + testbench.top())
    return body, release1, release2


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def burst_figures(time, port, frequency, index, steps):
    """Phase, times and power of one on-time's burst.

    The phase fit and the 0 dBm time must lie on 20 ps steps. The power at
    the clamp comes from sines fitted to blocks of two periods on the
    simulated points, which a linear resampling would lower.
    """
    grid, env = measure.envelope(time, port, frequency)
    window = (grid >= on_start(index)) & (grid <= on_end(index) + 5e-9)
    level = measure.peak_from_dbm(-20.0)
    t20 = measure.crossing(grid[window], env[window], level, "rise")
    _, phase = measure.phase_fit(time, port, frequency, t20, FIT_NS * 1e-9)
    try:
        t0 = measure.crossing(grid[window], env[window], measure.peak_from_dbm(0.0), "rise")
    except measure.MeasureError:
        t0 = float("nan")
    read_end = (t20 + FIT_NS * 1e-9) if math.isnan(t0) else max(t0, t20 + FIT_NS * 1e-9)
    longest = measure.largest_step(time, t20 - 1e-9, read_end + 1e-9)
    if longest > burst_step() * 1.01:
        raise measure.MeasureError(f"on-time {index}: a {longest * 1e12:.1f} ps step where the "
                                   f"phase and the 0 dBm time are read")
    amplitude = measure.block_amplitude(time, port, on_end(index) - LAST_NS * 1e-9, on_end(index))
    power = float(measure.dbm_from_peak(amplitude))
    return {"t20": t20, "t0": t0, "phase": phase, "offset": measure.wrap_degrees(
        phase - input_phase(index, steps)), "power": power}


def check_trtol(printed):
    if not any("override trtol to 7" in line.lower() for line in printed):
        raise measure.MeasureError("ngspice did not keep trtol at 7 beside the XSPICE instances")


def start_edge(time, clk, start, vdd):
    """First clk_ctrl edge after on-time 0 and the start of the tester's rise that follows it.

    Edges are read at half of vdd, and the start of the rise lies half an
    output edge before the crossing of start.
    """
    edge = measure.crossing(time, clk, 0.5 * vdd, "rise", after=on_end(SEARCH_EDGE))
    rise = measure.crossing(time, start, 0.5 * vdd, "rise", after=on_end(SEARCH_EDGE))
    rise -= 0.5 * testbench.LOGIC_EDGE_PS * 1e-12
    if not 0 < rise - edge < 2 * START_DELAY_NS * 1e-9:
        raise measure.MeasureError(f"start rose {(rise - edge) * 1e9:.2f} ns after the clk_ctrl "
                                   f"edge at {edge * 1e9:.2f} ns")
    return edge, rise


def digital_code(session, time):
    bits = [session.vector(f"v(code{bit})") for bit in range(6)]
    threshold = 0.5 * max(bits[0].max(), 1e-3)
    return sum((bits[bit] > threshold).astype(int) << bit for bit in range(6)), threshold


def first_coherent(bursts, release, settled):
    for index in sorted(bursts):
        figures = bursts[index]
        if on_end(index) <= release:
            continue
        if figures and measure.is_coherent(figures["offset"], settled, figures["power"]):
            return figures["t0"] - release
    raise measure.MeasureError(f"no coherent burst after the release at {release * 1e9:.0f} ns")


def control_errors(bursts, steps):
    """Output step less input step into each control on-time, in degrees."""
    errors = []
    for index in sorted(CONTROLS):
        before, after = bursts.get(index - 1), bursts.get(index)
        if not (before and after):
            raise measure.MeasureError(f"no burst around control on-time {index}")
        given = input_phase(index, steps) - input_phase(index - 1, steps)
        errors.append(measure.wrap_degrees(after["phase"] - before["phase"] - given))
    return errors


def run(corner):
    testbench.require_logic()
    session = testbench.open_session("trim", testbench.free_running_bench())
    trimmed = trim.run_in(session, corner, span=False)
    code, free_running = trimmed["bank_code"], trimmed["freq_ghz"] * 1e9
    print(f"bank code {code}, free-running {free_running / 1e9:.4f} GHz at the clamp")

    # antenna noise from the macro's own .noise estimate at this corner
    factor, tail_on, _, _, points = noise.onset_noise(session, corner, code, free_running)
    seed = noise_seed(corner)
    if antenna_noise_on():
        print(f"antenna noise: 4kTR F with an F of {factor:.3f} (estimate), seed {seed}")
    else:
        print("antenna noise: off (SIGNOFF_ANTENNA_NOISE=0), a noiseless accuracy check")

    # input on the free-running frequency that trim reads at the clamp
    centre = noise.onset_resonance(points.values(), tail_on)
    frequency = measure.trapezoidal_simulated_frequency(free_running, burst_step())
    print(f"input at the free-running frequency {free_running / 1e9:.4f} GHz, "
          f"{frequency / 1e9:.4f} GHz at a {burst_step() * 1e12:.1f} ps step; "
          f"onset resonance {centre / 1e9:.4f} GHz, {(free_running - centre) / 1e6:+.1f} MHz off")
    body, release1, release2 = bench_body(code, free_running, corner.temp, seed, factor)
    steps = input_steps()
    testbench.load(session, "burst", body)
    plan = step_plan()

    # ngspice cuts trtol from 7 to 1 when a deck holds XSPICE instances, which
    # more than doubles the points of a moving signal. The burst figures were
    # all read at 7, so the bench restores it and fails without the override.
    session.checked("set xtrtol=7")
    session.checked(f"option temp={corner.temp}")
    session.checked("save " + SAVED + " " + onset.tail_saves())
    printed = session.tran(plan, on_end(LAST_ON_TIME) + 20e-9)
    check_trtol(printed)

    time = session.vector("time")
    print(f"{time.size} accepted points")
    edge, start = start_edge(time, session.vector("v(clk_ctrl)"), session.vector("v(start)"),
                             corner.vdd)
    start_ns = start * 1e9
    print(f"clk_ctrl edge {edge * 1e9:.2f} ns, start at {start_ns:.2f} ns")

    port = session.vector("v(ant_p)") - session.vector("v(ant_n)")
    supply = -session.vector("vsupply#branch")
    codes, threshold = digital_code(session, time)
    done = session.vector("v(done)")
    range_err = session.vector("v(range_err)")

    # search
    before_pd = time < on_start(PD1_ON_TIME) - (150 + PD1_WIDTH_NS) * 1e-9
    changes = np.nonzero(np.diff(codes[before_pd]) != 0)[0]
    if changes.size == 0:
        raise measure.MeasureError("the code never changed in the search")
    last_change = time[changes[-1] + 1]
    search_cycles = measure.cycles_between(start_ns * 1e-9, last_change, QUENCH_PERIOD_NS * 1e-9)
    at_end = np.nonzero(before_pd)[0][-1]
    searched = int(codes[at_end])
    print(f"searched code {searched}, done {done[at_end] > threshold}, "
          f"range_err {range_err[at_end] > threshold}")
    if not done[at_end] > threshold:
        raise measure.MeasureError("the search did not finish before the first power-down")
    if range_err[at_end] > threshold:
        raise measure.MeasureError("the search ended with range_err set")
    if int(codes[-1]) != searched:
        raise measure.MeasureError(f"power-down changed the code from {searched} to {int(codes[-1])}")

    # bursts
    judged_on = set(BURSTS) | set(CONTROLS) | {index - 1 for index in CONTROLS}
    bursts = {}
    for index in range(PD1_ON_TIME, LAST_ON_TIME + 1):
        if asleep(index):
            bursts[index] = None
            continue
        try:
            bursts[index] = burst_figures(time, port, frequency, index, steps)
        except measure.MeasureError as error:
            if index in judged_on:
                raise
            print(f"on-time {index}: no burst ({error})")
            bursts[index] = None
    for index, figures in bursts.items():
        if figures:
            print(f"on-time {index}: phase {figures['phase']:8.2f} deg, offset "
                  f"{figures['offset']:8.2f} deg, {figures['power']:6.2f} dBm, "
                  f"-20 dBm at {figures['t20'] * 1e9:.2f} ns")

    keep = time >= on_start(PD1_ON_TIME) - 50e-9
    # the whole run's control nets, for review of the search against the figures
    np.savez_compressed(corner.folder / "burst_controls.npz", time=time, code=codes,
                        onset=session.vector("v(onset)"), vbrk=session.vector("v(xdut.vbrk)"),
                        vtg=session.vector("v(xdut.vtg)"), tail=onset.tail_current(session),
                        tank=session.vector("v(xdut.tank_p)") - session.vector("v(xdut.tank_n)"))
    np.savez_compressed(corner.folder / "burst_waveforms.npz", time=time[keep], port=port[keep],
                        tail=onset.tail_current(session)[keep], start=on_start(PD1_ON_TIME))

    judged = [bursts[index] for index in BURSTS]
    phase_steps = measure.phase_steps([b["phase"] for b in judged])
    powers = [b["power"] for b in judged]
    settled = measure.circular_mean([b["offset"] for b in judged])
    first = max(first_coherent(bursts, release1, settled), first_coherent(bursts, release2, settled))
    power = measure.average_power(time, supply, corner.vdd, on_start(POWER_PERIODS[0]),
                                  on_start(POWER_PERIODS[1]))
    errors = control_errors(bursts, steps)
    for index, error in zip(sorted(CONTROLS), errors):
        print(f"control on-time {index}: input step {CONTROLS[index]:.0f} deg, output off by "
              f"{error:+.2f} deg")
    control_error = measure.worst([abs(e) for e in errors], "max")
    coherent = measure.coherent_count(phase_steps, powers[1:])
    if control_error > CONTROL_LIMIT:
        print(f"the output does not follow the controls ({control_error:.1f} deg), "
              "so no burst counts as coherent")
        coherent = 0
    return {
        "search_cycles":      search_cycles,
        "searched_code":      searched,
        "bank_code":          code,
        "phase_step_min_deg": measure.worst(phase_steps, "min"),
        "phase_step_max_deg": measure.worst(phase_steps, "max"),
        "pout_dbm":           measure.worst(powers, "min"),
        "first_burst_us":     first * 1e6,
        "power_mw":           power * 1e3,
        "control_error_deg":  control_error,
        "coherent_bursts":    coherent,
    }


def main():
    return testbench.bench_main("burst", run)


if __name__ == "__main__":
    sys.exit(main())
