# ============================================================================
# test_measure.py   known-answer tests of the bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from rudquench import measure
from rudquench.measure import MeasureError

CARRIER = 2.44e9


def sine(amplitude, phase_deg=0.0, start=0.0, stop=40e-9, step=5e-12, carrier=CARRIER):
    time = np.arange(start, stop, step)
    return time, amplitude * np.cos(2 * np.pi * carrier * time + math.radians(phase_deg))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_zero_dbm_is_447_mv_peak():
    assert measure.dbm_from_peak(0.4472) == pytest.approx(0.0, abs=0.01)
    assert measure.peak_from_dbm(-20.0) == pytest.approx(0.04472, rel=1e-3)


def test_half_voltage_is_six_db_down():
    assert measure.dbm_from_peak(0.2236) == pytest.approx(-6.02, abs=0.02)


def test_average_power_of_known_current():
    time = np.linspace(0, 600e-9, 601)
    current = np.where(time < 180e-9, 5e-3, 1e-3)
    expected = 1.8 * (5e-3 * 180 + 1e-3 * 420) / 600
    assert measure.average_power(time, current, 1.8, 0, 600e-9) == pytest.approx(expected, rel=2e-3)


def test_average_power_window_outside_trace_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 0, 2e-6)


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def test_crossing_rise_and_fall_differ():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert measure.crossing(time, value, 0.5, "rise") == pytest.approx(0.5, abs=1e-6)
    assert measure.crossing(time, value, 0.5, "fall") == pytest.approx(1.5, abs=1e-6)
    assert measure.crossing(time, value, 0.5, "rise", after=1.0) == pytest.approx(2.5, abs=1e-6)


def test_crossing_never_reached_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(time, time, 2.0)


def test_crossing_bad_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(time, time, 0.5, "up")


def test_frequency_of_a_known_sine():
    time, value = sine(0.3, 40.0)
    assert measure.frequency(time, value, 5e-9, 35e-9) == pytest.approx(CARRIER, rel=1e-4)


def test_frequency_of_half_rate_sine_is_half():
    time, value = sine(0.3, carrier=CARRIER / 2)
    assert measure.frequency(time, value, 5e-9, 35e-9) == pytest.approx(CARRIER / 2, rel=1e-4)


def test_frequency_of_flat_trace_fails():
    time = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 5e-9, 35e-9)


# ----------------------------------------------------------------------------
# Envelope and phase
# ----------------------------------------------------------------------------

def test_envelope_of_constant_sine():
    time, value = sine(0.25)
    grid, env = measure.envelope(time, value, CARRIER)
    middle = (grid > 5e-9) & (grid < 35e-9)
    assert np.allclose(env[middle], 0.25, rtol=0.01)


def test_envelope_tracks_growth():
    time = np.arange(0, 40e-9, 5e-12)
    amplitude = 1e-3 * np.exp(time / 5e-9)
    grid, env = measure.envelope(time, amplitude * np.cos(2 * np.pi * CARRIER * time), CARRIER)
    at = np.argmin(abs(grid - 20e-9))
    assert env[at] == pytest.approx(1e-3 * math.exp(4.0), rel=0.02)


def test_envelope_rejects_garbled_trace():
    time, value = sine(0.25)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.envelope(time, value, CARRIER)


@pytest.mark.parametrize("phase", [30.0, -30.0, 150.0, -120.0])
def test_phase_fit_sign_and_value(phase):
    time, value = sine(0.1, phase)
    amplitude, fitted = measure.phase_fit(time, value + 0.05, CARRIER, 10e-9, 10e-9)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert measure.wrap_degrees(fitted - phase) == pytest.approx(0.0, abs=0.1)


def test_phase_fit_window_outside_trace_fails():
    time, value = sine(0.1)
    with pytest.raises(MeasureError):
        measure.phase_fit(time, value, CARRIER, 35e-9, 10e-9)


def test_phase_steps_wrap_about_ninety():
    steps = measure.phase_steps([0.0, 90.0, 180.0, -90.0, 0.0])
    assert steps == pytest.approx([90.0, 90.0, 90.0, 90.0])


def test_phase_steps_keep_sign():
    steps = measure.phase_steps([0.0, -90.0])
    assert steps == pytest.approx([270.0])


def test_worst_step_in_both_orders():
    assert measure.worst([70.0, 110.0], "min") == 70.0
    assert measure.worst([110.0, 70.0], "min") == 70.0
    assert measure.worst([70.0, 110.0], "max") == 110.0
    assert measure.worst([110.0, 70.0], "max") == 110.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


# ----------------------------------------------------------------------------
# Burst judgement
# ----------------------------------------------------------------------------

def test_coherent_count_needs_step_and_power():
    steps = [90.0, 120.0, 88.0, 60.0]
    powers = [1.0, 1.0, -0.5, 2.0]
    assert measure.coherent_count(steps, powers) == 1
    assert measure.coherent_count(list(reversed(steps)), list(reversed(powers))) == 1


def test_coherent_count_length_mismatch_fails():
    with pytest.raises(MeasureError):
        measure.coherent_count([90.0], [1.0, 1.0])


def test_is_coherent_wraps_offset():
    assert measure.is_coherent(179.0, -175.0, 0.5)
    assert not measure.is_coherent(120.0, 90.0, 0.5)
    assert not measure.is_coherent(90.0, 90.0, -0.1)


def test_cycles_between_counts_started_cycle():
    assert measure.cycles_between(1e-9, 1e-9 + 6 * 600e-9 + 20e-9, 600e-9) == 7
    assert measure.cycles_between(0.0, 1200e-9, 600e-9) == 2
    with pytest.raises(MeasureError):
        measure.cycles_between(1e-6, 0.5e-6, 600e-9)


# ----------------------------------------------------------------------------
# Ramp knees
# ----------------------------------------------------------------------------

def dual_slope(t_break, t_slow, fast=0.3e-3 / 1e-9, ratio=25.0, clamp=12e-3, start=20e-9):
    time = np.arange(0, 300e-9, 20e-12)
    current = np.zeros_like(time)
    i_break = fast * (t_break - start)
    slow = fast / ratio
    for k, t in enumerate(time):
        if t < start:
            current[k] = 0.0
        elif t < t_break:
            current[k] = fast * (t - start)
        elif t < t_break + t_slow:
            current[k] = i_break + slow * (t - t_break)
        else:
            current[k] = min(clamp, i_break + slow * t_slow + fast * (t - t_break - t_slow))
    return time, current


def test_ramp_knees_known_ramp():
    time, current = dual_slope(32e-9, 90e-9)
    t_break, i_break, t_end, i_end, fast, slow = measure.ramp_knees(time, current, 0, 300e-9)
    assert t_break == pytest.approx(32e-9, abs=1e-9)
    assert i_break == pytest.approx(3.6e-3, rel=0.05)
    assert t_end == pytest.approx(122e-9, abs=1e-9)
    assert i_end == pytest.approx(3.6e-3 + 12e-6 * 90, rel=0.05)
    assert fast / slow == pytest.approx(25.0, rel=0.05)


def test_ramp_knees_single_slope_fails():
    time = np.arange(0, 100e-9, 20e-12)
    current = np.clip(0.3e6 * (time - 10e-9), 0, None)
    with pytest.raises(MeasureError):
        measure.ramp_knees(time, current, 0, 100e-9)


def test_period_mean_removes_the_carrier_and_its_second_harmonic():
    time = np.arange(0, 20e-9, 5e-12)
    ramp = 1e-3 + 0.3e6 * time
    ripple = 2e-3 * np.sin(2 * np.pi * 2 * CARRIER * time) + 1e-3 * np.cos(2 * np.pi * CARRIER * time)
    mean = measure.period_mean(time, ramp + ripple, 1 / CARRIER)
    inner = (time > 1e-9) & (time < 19e-9)
    assert np.max(np.abs(mean - ramp)[inner]) < 10e-6
    half = measure.period_mean(time, ramp + ripple, 0.5 / CARRIER)
    assert np.max(np.abs(half - ramp)[inner]) > 0.3e-3


def test_period_mean_of_a_step_rises_over_one_period():
    period = 1 / CARRIER
    time = np.arange(0, 10e-9, 1e-12)
    step = np.where(time >= 5e-9, 1.0, 0.0)
    mean = measure.period_mean(time, step, period)
    assert np.interp(5e-9 + 0.3 * period, time, mean) == pytest.approx(0.8, abs=0.01)
    assert np.interp(5e-9 - 0.3 * period, time, mean) == pytest.approx(0.2, abs=0.01)
    wide = measure.period_mean(time, step, 2 * period)
    assert np.interp(5e-9 + 0.3 * period, time, wide) == pytest.approx(0.65, abs=0.01)


def test_period_mean_on_uneven_steps_keeps_a_known_area():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.2, 7.0, 10.0])
    value = 2.0 * time
    mean = measure.period_mean(time, value, 2.0)
    assert mean[3] == pytest.approx(8.0)
    assert mean[0] == pytest.approx(1.0)
    assert mean[-1] == pytest.approx(19.0)


def test_ramp_knees_of_a_rippled_ramp_after_the_period_mean():
    time, current = dual_slope(32e-9, 90e-9)
    time, current = time[::3], current[::3]
    growth = np.clip((time - 60e-9) / 60e-9, 0, None) ** 2
    rippled = current + 3e-3 * growth * np.sin(2 * np.pi * 2 * CARRIER * time)
    assert measure.ramp_knees(time, rippled, 0, 130e-9)[0] > 80e-9
    mean = measure.period_mean(time, rippled, 1 / CARRIER)
    t_break, _, t_end, _, fast, slow = measure.ramp_knees(time, mean, 0, 130e-9)
    assert t_break == pytest.approx(32e-9, abs=1e-9)
    assert t_end == pytest.approx(122e-9, abs=1.5e-9)
    assert fast / slow == pytest.approx(25.0, rel=0.1)


@pytest.mark.parametrize("period", [0.0, -1e-9, float("nan"), 1.0])
def test_period_mean_of_a_period_that_does_not_fit_fails(period):
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.period_mean(time, np.ones_like(time), period)


def test_period_mean_of_a_garbled_trace_fails():
    time = np.arange(0, 10e-9, 10e-12)
    value = np.ones_like(time)
    value[7] = np.nan
    with pytest.raises(MeasureError):
        measure.period_mean(time, value, 1e-9)
    with pytest.raises(MeasureError):
        measure.period_mean(time[::-1], np.ones_like(time), 1e-9)
    with pytest.raises(MeasureError):
        measure.period_mean(time, np.ones(5), 1e-9)


# ----------------------------------------------------------------------------
# Onset
# ----------------------------------------------------------------------------

def test_root_of_falling_conductance():
    tail = np.array([2.0, 3.0, 4.0, 5.0])
    conductance = np.array([3.0, 1.0, -1.0, -3.0])
    assert measure.root(tail, conductance) == pytest.approx(3.5)
    assert measure.root(tail, -conductance) == pytest.approx(3.5)


def test_root_without_sign_change_fails():
    with pytest.raises(MeasureError):
        measure.root(np.arange(5.0), np.arange(1.0, 6.0))


def test_onset_margins_knee_before_and_after_onset():
    below, above = measure.onset_margins(3.4, 4.5, 3.8)
    assert below == pytest.approx(10.53, abs=0.01)
    assert above == pytest.approx(18.42, abs=0.01)
    below, above = measure.onset_margins(4.0, 4.5, 3.8)
    assert below < 0 < above
    below, above = measure.onset_margins(3.0, 3.6, 3.8)
    assert above < 0 < below


def test_onset_margins_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.onset_margins(float("nan"), 4.5, 3.8)
    with pytest.raises(MeasureError):
        measure.onset_margins(3.4, 4.5, 0.0)


def test_ramp_knees_ignore_a_pause_in_a_soft_start():
    time, current = dual_slope(32e-9, 90e-9, start=24e-9)
    soft = np.interp(time, [18e-9, 20e-9, 22e-9, 24e-9], [0.0, 0.16e-3, 0.22e-3, 0.24e-3])
    current = np.where(time < 24e-9, soft, current + 0.24e-3)
    t_break, _, t_end, _, _, _ = measure.ramp_knees(time, current, 0, 300e-9)
    assert t_break == pytest.approx(32e-9, abs=1e-9)
    assert t_end == pytest.approx(122e-9, abs=1e-9)


def test_ramp_knees_without_a_second_fast_segment_fails():
    time, current = dual_slope(32e-9, 400e-9)
    with pytest.raises(MeasureError):
        measure.ramp_knees(time, current, 0, 300e-9)


# ----------------------------------------------------------------------------
# Trapezoidal frequency and fixed steps
# ----------------------------------------------------------------------------

def trapezoidal_oscillator(frequency, step, periods=40):
    """An LC tank integrated by the trapezoidal rule at a fixed step."""
    omega = 2 * np.pi * frequency
    a = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    eye = np.eye(2)
    advance = np.linalg.solve(eye - 0.5 * step * a, eye + 0.5 * step * a)
    count = int(periods / (frequency * step))
    state = np.array([1.0, 0.0])
    values = np.empty(count)
    for k in range(count):
        values[k] = state[0]
        state = advance @ state
    return np.arange(count) * step, values


@pytest.mark.parametrize("step", [20e-12, 10e-12])
def test_true_frequency_undoes_the_trapezoidal_slowing(step):
    time, values = trapezoidal_oscillator(CARRIER, step)
    simulated = measure.frequency(time, values, time[0], time[-1])
    assert simulated < CARRIER * (1 - 0.001)
    true = measure.trapezoidal_true_frequency(simulated, step)
    assert true == pytest.approx(CARRIER, rel=2e-5)
    assert measure.trapezoidal_simulated_frequency(true, step) == pytest.approx(simulated, rel=1e-9)


def test_true_frequency_tends_to_the_simulated_one():
    assert measure.trapezoidal_true_frequency(2.4e9, 1e-15) == pytest.approx(2.4e9, rel=1e-9)
    assert measure.trapezoidal_true_frequency(2.4e9, 20e-12) > 2.4e9 * 1.005


@pytest.mark.parametrize("simulated, step", [(-1.0, 20e-12), (2.4e9, 0.0), (3e10, 20e-12)])
def test_true_frequency_refuses_garbled_input(simulated, step):
    with pytest.raises(MeasureError):
        measure.trapezoidal_true_frequency(simulated, step)


def test_fixed_step_passes_a_uniform_window_and_fails_a_short_step():
    time = np.arange(0, 10e-9, 20e-12)
    measure.fixed_step(time, 2e-9, 8e-9, 20e-12)
    broken = np.sort(np.append(time, 5.005e-9))
    with pytest.raises(MeasureError):
        measure.fixed_step(broken, 2e-9, 8e-9, 20e-12)
    with pytest.raises(MeasureError):
        measure.fixed_step(time, 2e-9, 8e-9, 40e-12)
    with pytest.raises(MeasureError):
        measure.fixed_step(time, 20e-9, 30e-9, 20e-12)


# ----------------------------------------------------------------------------
# Slope ratio
# ----------------------------------------------------------------------------

def two_slope_ramp(fast, slow, t_break=10e-9, t_end=100e-9, stop=150e-9):
    time = np.linspace(0, stop, 15001)
    i_break = fast * t_break
    current = np.where(time < t_break, fast * time, i_break + slow * (time - t_break))
    i_end = i_break + slow * (t_end - t_break)
    current = np.where(time > t_end, i_end + fast * (time - t_end), current)
    return time, current, t_break, i_break, t_end


@pytest.mark.parametrize("ratio", [25.0, 12.5, 50.0])
def test_slope_ratio_of_a_known_ramp(ratio):
    time, current, t_break, i_break, t_end = two_slope_ramp(0.3e6, 0.3e6 / ratio)
    fast, slow = measure.slope_ratio_parts(time, current, t_break, i_break, t_end)
    assert fast / slow == pytest.approx(ratio, rel=1e-3)


def test_slope_ratio_fails_on_a_falling_slow_segment():
    time, current, t_break, i_break, t_end = two_slope_ramp(0.3e6, -0.01e6)
    with pytest.raises(MeasureError):
        measure.slope_ratio_parts(time, current, t_break, i_break, t_end)


def test_slope_ratio_fails_when_the_break_is_below_a_milliampere():
    time, current, _, _, t_end = two_slope_ramp(0.3e6, 0.012e6)
    with pytest.raises(MeasureError):
        measure.slope_ratio_parts(time, current, 2e-9, 0.6e-3, t_end)


# ----------------------------------------------------------------------------
# Amplitude at a coarse step
# ----------------------------------------------------------------------------

def coarse_sine(amplitude, frequency=2.32e9, step=54e-12, stop=40e-9, growth=0.0, seed=3):
    """A sine sampled at an uneven step about step, as ngspice leaves it."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.9, 1.1, int(stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    envelope = amplitude * (1.0 + growth * time / stop)
    return time, envelope * np.cos(2 * np.pi * frequency * time + 0.3) + 0.05


def test_block_amplitude_of_a_coarse_sine():
    time, value = coarse_sine(0.65)
    assert measure.block_amplitude(time, value, 10e-9, 30e-9) == pytest.approx(0.65, rel=2e-3)


def test_block_amplitude_takes_the_largest_block():
    time, value = coarse_sine(0.5, growth=1.0)
    found = measure.block_amplitude(time, value, 5e-9, 35e-9)
    assert 0.5 * (1 + 33e-9 / 40e-9) < found < 0.5 * (1 + 35.1e-9 / 40e-9)


def test_block_amplitude_fails_on_a_short_or_garbled_window():
    time, value = coarse_sine(0.65)
    with pytest.raises(measure.MeasureError):
        measure.block_amplitude(time, value, 10e-9, 10.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.block_amplitude(time, np.full_like(value, np.nan), 10e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.block_amplitude(time, value, 30e-9, 10e-9)


def test_largest_step_finds_the_long_step():
    time = np.array([0.0, 20e-12, 40e-12, 100e-12, 120e-12, 140e-12])
    assert measure.largest_step(time, 0.0, 140e-12) == pytest.approx(60e-12)
    assert measure.largest_step(time[::-1][::-1], 0.0, 140e-12) == pytest.approx(60e-12)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(time, 0.0, 30e-12)

# Searches
# ----------------------------------------------------------------------------

def threshold_decision(threshold):
    return lambda code: (code > threshold, float(code))


@pytest.mark.parametrize("threshold", [-1, 0, 19, 40, 62, 63])
@pytest.mark.parametrize("guess", [-5.0, 0.0, 19.5, 33.2, 63.0, 90.0])
def test_boundary_walk_finds_the_highest_clear_code(threshold, guess):
    highest, trials = measure.boundary_walk(threshold_decision(threshold), lambda _: guess, 63)
    assert highest == threshold
    flagged = {code for code, flag in trials if flag}
    clear = {code for code, flag in trials if not flag}
    assert all(code > threshold for code in flagged) and all(code <= threshold for code in clear)


def test_boundary_walk_takes_two_trials_from_a_good_prediction():
    _, trials = measure.boundary_walk(threshold_decision(19), lambda _: 19.6, 63)
    assert trials == [(19, False), (20, True)]
    _, trials = measure.boundary_walk(threshold_decision(19), lambda _: 20.1, 63)
    assert trials == [(20, True), (19, False)]


def test_boundary_walk_passes_its_readings_to_the_prediction():
    seen = []

    def predict(readings):
        seen.append(dict(readings))
        return 30.0 if not readings else 10.0

    measure.boundary_walk(threshold_decision(12), predict, 63)
    assert seen[0] == {} and seen[1] == {30: 30.0}


@pytest.mark.parametrize("guess", [math.nan, math.inf])
def test_boundary_walk_fails_without_a_prediction(guess):
    with pytest.raises(MeasureError):
        measure.boundary_walk(threshold_decision(19), lambda _: guess, 63)


def test_boundary_walk_fails_on_an_empty_range():
    with pytest.raises(MeasureError):
        measure.boundary_walk(threshold_decision(0), lambda _: 0.0, -1)


def conductance_curve(root_x, slope, curvature=0.0):
    # y is a tail current that rises with x; g falls through zero at root_x
    def evaluate(x):
        y = 1.3 * x - 0.01 * x * x
        return y, slope * (x - root_x) + curvature * (x - root_x) ** 2
    return evaluate


GRID = (0.5, 1.5, 3.0, 4.5, 6.0, 7.5)


@pytest.mark.parametrize("root_x", [0.9, 2.03, 3.68, 7.0])
@pytest.mark.parametrize("slope", [-1.3, 1.3])
def test_bracketed_root_known_answer_falling_and_rising(root_x, slope):
    evaluate = conductance_curve(root_x, slope)
    found, points = measure.bracketed_root(evaluate, GRID, (1.5, 3.0), 0.25)
    assert found == pytest.approx(evaluate(root_x)[0], abs=1e-6)
    assert len(points) <= 6
    assert [x for x, _, _ in points] == sorted(x for x, _, _ in points)


def test_bracketed_root_closes_in_on_a_curved_function():
    evaluate = conductance_curve(2.03, -1.4, 0.3)
    found, points = measure.bracketed_root(evaluate, GRID, (1.5, 3.0), 0.25)
    assert found == pytest.approx(evaluate(2.03)[0], abs=2e-3)
    sides = sorted(points, key=lambda point: abs(point[0] - 2.03))[:2]
    assert sides[0][2] * sides[1][2] < 0
    assert abs(sides[0][1] - sides[1][1]) <= 0.25


@pytest.mark.parametrize("first", [(1.5, 3.0), (3.0, 1.5)])
def test_bracketed_root_in_either_order_of_the_first_points(first):
    evaluate = conductance_curve(2.5, -1.0)
    found, _ = measure.bracketed_root(evaluate, GRID, first, 0.25)
    assert found == pytest.approx(evaluate(2.5)[0], abs=1e-6)


def test_bracketed_root_fails_without_a_sign_change():
    with pytest.raises(MeasureError):
        measure.bracketed_root(conductance_curve(9.0, -1.0), GRID, (1.5, 3.0), 0.25)


def test_bracketed_root_fails_on_a_garbled_value():
    with pytest.raises(MeasureError):
        measure.bracketed_root(lambda x: (x, math.nan), GRID, (1.5, 3.0), 0.25)
    with pytest.raises(MeasureError):
        measure.bracketed_root(conductance_curve(2.0, -1.0), GRID, (1.5, 2.0), 0.25)


def test_bracketed_root_fails_when_the_output_falls():
    falling = lambda x: (-x, 1.0 - x)
    with pytest.raises(MeasureError):
        measure.bracketed_root(falling, GRID, (1.5, 3.0), 0.25)
