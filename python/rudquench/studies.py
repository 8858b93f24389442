# ============================================================================
# studies.py   step, drift, mismatch and search input studies
# ============================================================================

import dataclasses
import os
import sys

import numpy as np

from rudquench import burst, measure, onset, testbench, trim
from rudquench.measure import MeasureError
from rudquench.spice import StepPlan

# ----------------------------------------------------------------------------
# Step convergence of the frequency reads
# ----------------------------------------------------------------------------

STEP_CODES     = (0, 15, 31)
REFERENCE_STEP = 2.5e-12


def freq_step(corner):
    """Corrected reads at the trim's step against a fine-step reference."""
    session = testbench.open_session("trim", testbench.free_running_bench())
    read = trim.FrequencyReader(session, corner.vdd, corner.temp)
    fine = trim.FrequencyReader(session, corner.vdd, corner.temp, REFERENCE_STEP)
    result = {}
    for code in STEP_CODES:
        corrected, reference = read(code), fine(code)
        simulated = read.simulated[(code, corner.vdd, corner.temp)]
        print(f"code {code:2d}: {simulated / 1e9:.5f} GHz at {read.step * 1e12:.1f} ps, "
              f"corrected {corrected / 1e9:.5f} GHz, {reference / 1e9:.5f} GHz at "
              f"{REFERENCE_STEP * 1e12:.1f} ps")
        result[f"code{code}_ghz"] = corrected / 1e9
        result[f"code{code}_reference_ghz"] = reference / 1e9
        result[f"code{code}_error_mhz"] = (corrected - reference) / 1e6
        result[f"code{code}_uncorrected_error_mhz"] = (simulated - reference) / 1e6
    result["worst_error_mhz"] = measure.worst(
        [abs(result[f"code{code}_error_mhz"]) for code in STEP_CODES], "max")
    return result


# ----------------------------------------------------------------------------
# Held code under supply and temperature drift
# ----------------------------------------------------------------------------
# The search runs at one end of the allowed drift and the burst at the other,
# both ways, with the code held between them.

DRIFT_TEMP_C   = 20.0
DRIFT_VDD_V    = 0.05


def drift_case(session, corner, bank, search_at, run_at):
    search = dataclasses.replace(corner, vdd=search_at[0], temp=search_at[1])
    run = dataclasses.replace(corner, vdd=run_at[0], temp=run_at[1])

    testbench.load(session, "trim", testbench.free_running_bench())
    true_frequency = trim.FrequencyReader(session, search.vdd, search.temp)(bank)
    frequency = measure.trapezoidal_simulated_frequency(true_frequency, onset.SEARCH_STEP)

    testbench.load(session, "conductance", onset.conductance_body(bank))
    session.checked(f"alterparam vdd={search.vdd}")
    search_onset, _ = onset.onset_current(session, search, true_frequency)
    session.checked(f"alterparam vdd={run.vdd}")
    i_onset, _ = onset.onset_current(session, run, true_frequency)

    code = onset.search_code(session, search, bank, frequency, search_onset)
    i_break, i_end, _ = onset.run_knees(session, run, bank, code, frequency)
    below, above = measure.onset_margins(i_break, i_end, i_onset)
    print(f"searched at {search.vdd:.3f} V {search.temp:.0f} C: code {code}; run at "
          f"{run.vdd:.3f} V {run.temp:.0f} C: break {i_break * 1e3:.3f} mA, onset "
          f"{i_onset * 1e3:.3f} mA, end {i_end * 1e3:.3f} mA")
    return code, below, above


def held_drift(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    bank = trim.run_in(session, corner, span=False)["bank_code"]
    cold = (corner.vdd + DRIFT_VDD_V, corner.temp - DRIFT_TEMP_C)
    hot = (corner.vdd - DRIFT_VDD_V, corner.temp + DRIFT_TEMP_C)
    result = {"drift_temp_c": DRIFT_TEMP_C, "drift_vdd_v": DRIFT_VDD_V}
    for name, search_at, run_at in (("warming", cold, hot), ("cooling", hot, cold)):
        code, below, above = drift_case(session, corner, bank, search_at, run_at)
        result[f"{name}_code"] = code
        result[f"{name}_below_onset_pct"] = below
        result[f"{name}_above_onset_pct"] = above
    result["below_onset_pct"] = min(result["warming_below_onset_pct"],
                                    result["cooling_below_onset_pct"])
    result["above_onset_pct"] = min(result["warming_above_onset_pct"],
                                    result["cooling_above_onset_pct"])
    return result


# ----------------------------------------------------------------------------
# Clamp, breakpoint range and onset of one mismatch sample
# ----------------------------------------------------------------------------

CLAMP_READ_NS  = 15
CLAMP_WINDOW   = (5e-9, 15e-9)
HOLD_WINDOW    = (40e-9, 80e-9)

# The samples run at the bank code that the trim finds at ss_hot without
# mismatch, which saves a trim in each sample; the bank moves the clamp
# power and onset little.
HOT_BANK_CODE  = 8


def clamp_figures(session, bank):
    """Tail current and port power with the quench held high, the tail at its clamp."""
    for bit in range(trim.BANK_BITS):
        session.checked(f"alterparam bank{bit}={(bank >> bit) & 1}")
    session.checked("reset")
    session.checked("save xdut.tank_p xdut.tank_n ant_p ant_n " + onset.tail_saves())
    session.tran(StepPlan(trim.READ_STEP), CLAMP_READ_NS * 1e-9)
    time = session.vector("time")
    tail = onset.tail_current(session)
    port = session.vector("v(ant_p)") - session.vector("v(ant_n)")
    keep = (time >= CLAMP_WINDOW[0]) & (time <= CLAMP_WINDOW[1])
    i_max = float(np.mean(tail[keep]))
    peak = 0.5 * (port[keep].max() - port[keep].min())
    return i_max, float(measure.dbm_from_peak(peak))


def mismatch_hot(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    bank = HOT_BANK_CODE
    true_frequency = trim.FrequencyReader(session, corner.vdd, corner.temp)(bank)
    i_max, pout = clamp_figures(session, bank)
    frequency = measure.trapezoidal_simulated_frequency(true_frequency, onset.SEARCH_STEP)
    testbench.load(session, "trial", onset.trial_body(bank, 0, 1, frequency))
    trials = onset.Trials(session, corner)
    i_low, i_high = trials.held(0, HOLD_WINDOW), trials.held(63, HOLD_WINDOW)
    testbench.load(session, "conductance", onset.conductance_body(bank))
    i_onset, _ = onset.onset_current(session, corner, true_frequency)
    return {
        "bank_code":     bank,
        "i_max_ma":      i_max * 1e3,
        "clamp_dbm":     pout,
        "break0_ma":     i_low * 1e3,
        "break63_ma":    i_high * 1e3,
        "onset_ma":      i_onset * 1e3,
        "top_above_onset_pct": 100.0 * (i_high - i_onset) / i_onset,
        "bottom_below_onset_pct": 100.0 * (i_onset - i_low) / i_onset,
    }


# ----------------------------------------------------------------------------
# Searched code against the antenna input
# ----------------------------------------------------------------------------
# Each trial's growth starts from what the antenna gives. The search and the
# run on-time are repeated with the antenna quiet and with the input 20 dB
# above the onset bench's -75 dBm, which is run beside them unchanged. The
# quiet antenna has the seeded noise of its 100 ohm source alone, made as in
# the burst bench. Every trial of a search sees the same noise draw, because
# one deck serves all of them. Onset is read once, with the antenna a load.

INPUT_EMF = {
    "quiet":       0.0,
    "input_75dbm": testbench.EMF_75DBM,
    "input_55dbm": 10 * testbench.EMF_75DBM,
}


def search_antenna(case, frequency, true_frequency, temp_c, seed):
    """Antenna source of one case, the input at frequency, the noise sized at true_frequency.

    The quiet case carries the 100 ohm source's own 4kTR, as recorded in
    the study, and not the macro's noise factor.
    """
    if case not in INPUT_EMF:
        raise MeasureError(f"no antenna case {case!r}")
    if case != "quiet":
        return testbench.antenna_source(INPUT_EMF[case], frequency)
    window = (onset.on_start(0) - burst.NOISE_LEAD_NS * 1e-9, onset.on_end(0))
    sigma = burst.source_noise_rms(temp_c, true_frequency, 1.0)
    noise = burst.noise_samples(sigma, seed, [window])
    return testbench.antenna_source(0.0, frequency, noise=noise)


# The trials either side of the boundary are repeated with the tank saved.
# Equal amplitudes in both windows mean the tank had settled at its limit
# before the flag was sampled, so the input's level no longer counted. With
# hold high the tail stays at the breakpoint from 40 ns into the trial.
MIDDLE_WINDOW  = (100e-9, 110e-9)
END_WINDOW     = (170e-9, 180e-9)


def tank_amplitudes(time, tank):
    """Tank amplitude in the middle and end windows of a trial."""
    return [measure.block_amplitude(time, tank, onset.on_start(0) + start, onset.on_start(0) + stop)
            for start, stop in (MIDDLE_WINDOW, END_WINDOW)]


def boundary_trials(session, corner, code):
    """Tank amplitudes of the trials either side of the boundary found for the searched code."""
    trials = onset.Trials(session, corner, onset.SAVED + " xdut.tank_p xdut.tank_n")
    highest = code + onset.MARGIN_CODES
    amplitudes = {}
    for trial, expected in ((highest, False), (highest + 1, True)):
        flag, _ = trials.flagged(trial)
        if flag != expected:
            raise MeasureError(f"trial at code {trial} flagged {flag} on its repeat")
        tank = session.vector("v(xdut.tank_p)") - session.vector("v(xdut.tank_n)")
        amplitudes[trial] = tank_amplitudes(session.vector("time"), tank)
        print(f"code {trial}{'*' if flag else ''}: tank " + ", ".join(
            f"{1e3 * value:.1f} mV at {1e9 * stop:.0f} ns" for value, (_, stop)
            in zip(amplitudes[trial], (MIDDLE_WINDOW, END_WINDOW))))
    return amplitudes[highest][1], amplitudes[highest + 1][1]


def search_input(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    trimmed = trim.run_in(session, corner, span=False)
    bank = trimmed["bank_code"]
    true_frequency = trimmed["freq_ghz"] * 1e9
    frequency = measure.trapezoidal_simulated_frequency(true_frequency, onset.SEARCH_STEP)

    testbench.load(session, "conductance", onset.conductance_body(bank))
    i_onset, _ = onset.onset_current(session, corner, true_frequency)
    seed = int(corner.seed or 1)
    print(f"bank code {bank}, onset {i_onset * 1e3:.3f} mA, noise seed {seed}")

    result = {"bank_code": bank, "onset_ma": i_onset * 1e3}
    for case in INPUT_EMF:
        print(f"antenna {case}")
        antenna = search_antenna(case, frequency, true_frequency, corner.temp, seed)
        code = onset.search_code(session, corner, bank, frequency, i_onset, antenna)
        unflagged, flagged = boundary_trials(session, corner, code)
        i_break, i_end, _ = onset.run_knees(session, corner, bank, code, frequency,
                                            antenna=antenna)
        below, above = measure.onset_margins(i_break, i_end, i_onset)
        result[f"{case}_code"] = code
        result[f"{case}_unflagged_tank_mv"] = 1e3 * unflagged
        result[f"{case}_flagged_tank_mv"] = 1e3 * flagged
        result[f"{case}_below_onset_pct"] = below
        result[f"{case}_above_onset_pct"] = above
    return result


# ----------------------------------------------------------------------------
# Settled clamp with the quench held high
# ----------------------------------------------------------------------------
# The wiring resistance study runs this on the capacitance-only and on the
# resistive extraction. The first trims the bank, and the code found there
# is handed to the second in RUDQ_BANK_CODE, so both run at the same code.

SETTLED_NS     = 80
SETTLED_WINDOW = (72e-9, 80e-9)
BANK_CODE_ENV  = "RUDQ_BANK_CODE"


def held_clamp(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    given = os.environ.get(BANK_CODE_ENV, "")
    if given:
        if not given.isdigit() or int(given) >= 1 << trim.BANK_BITS:
            raise measure.MeasureError(f"{BANK_CODE_ENV}={given!r} is no bank code")
        bank = int(given)
    else:
        bank = trim.run_in(session, corner, span=False)["bank_code"]

    for bit in range(trim.BANK_BITS):
        session.checked(f"alterparam bank{bit}={(bank >> bit) & 1}")
    session.checked(f"alterparam vdd={corner.vdd}")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    session.checked("save xdut.tank_p xdut.tank_n ant_p ant_n " + onset.tail_saves())
    session.tran(StepPlan(trim.READ_STEP), SETTLED_NS * 1e-9)
    time = session.vector("time")
    tank = session.vector("v(xdut.tank_p)") - session.vector("v(xdut.tank_n)")
    port = session.vector("v(ant_p)") - session.vector("v(ant_n)")
    figures = measure.settled_oscillation(time, onset.tail_current(session), tank, port,
                                          *SETTLED_WINDOW, trim.READ_STEP)
    return {"bank_code": bank, **figures}


# ----------------------------------------------------------------------------
# Bank tuning curve
# ----------------------------------------------------------------------------

def tuning_steps(frequencies):
    """Frequency fall from each bank code to the next, and the count of steps that do not fall."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != 1 << trim.BANK_BITS or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"no tuning curve from {frequencies.size} reads")
    steps = -np.diff(frequencies)
    return steps, int(np.count_nonzero(steps <= 0))


def tuning_curve(corner):
    """Free-running frequency of every bank code at the corner's own supply and temperature."""
    session = testbench.open_session("trim", testbench.free_running_bench())
    read = trim.FrequencyReader(session, corner.vdd, corner.temp)
    codes = np.arange(1 << trim.BANK_BITS)
    frequencies = np.array([read(int(code)) for code in codes])
    np.savetxt(corner.folder / "tuning.csv", np.column_stack([codes, frequencies / 1e9]),
               fmt=["%d", "%.6f"], delimiter=",", header="code,freq_ghz", comments="")

    steps, rising = tuning_steps(frequencies)
    for code, frequency in zip(codes, frequencies):
        print(f"code {code:2d}: {frequency / 1e9:.5f} GHz")
    return {
        "fmax_ghz":     frequencies[0] / 1e9,
        "fmin_ghz":     frequencies[-1] / 1e9,
        "lsb_max_mhz":  steps.max() / 1e6,
        "lsb_min_mhz":  steps.min() / 1e6,
        "rising_steps": rising,
        "reads":        read.reads,
    }


STUDIES = {"freq_step": freq_step, "held_drift": held_drift, "mismatch_hot": mismatch_hot,
           "search_input": search_input, "held_clamp": held_clamp, "tuning_curve": tuning_curve}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in STUDIES:
        print(f"usage: study.py {'|'.join(sorted(STUDIES))}", file=sys.stderr)
        return 2
    return testbench.bench_main(arguments[0], STUDIES[arguments[0]])
