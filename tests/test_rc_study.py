# ============================================================================
# test_rc_study.py   settled clamp reads and the table of both extractions
# ============================================================================

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from rudquench import measure
from rudquench.measure import MeasureError

STEP = 20e-12
WINDOW = (72e-9, 80e-9)

spec = importlib.util.spec_from_file_location(
    "rc_study", pathlib.Path(__file__).resolve().parents[1] / "studies" / "rc_study.py")
rc_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_study)


def held(tank_peak=1.1, port_peak=0.65, tail=12e-3, frequency=2.44e9, stop=82e-9):
    time = np.arange(0.0, stop, STEP)
    # the trapezoidal rule runs the oscillator at this rate at the step
    simulated = measure.trapezoidal_simulated_frequency(frequency, STEP)
    phase = 2 * np.pi * simulated * time
    tail_trace = tail * (1 + 0.1 * np.cos(2 * phase))
    return time, tail_trace, tank_peak * np.sin(phase), port_peak * np.sin(phase + 0.3)


def test_settled_figures_of_a_known_oscillation():
    figures = measure.settled_oscillation(*held(), *WINDOW, STEP)
    assert figures["clamp_ma"] == pytest.approx(12.0, rel=2e-3)
    assert figures["tank_peak_v"] == pytest.approx(1.1, rel=2e-2)
    assert figures["port_peak_v"] == pytest.approx(0.65, rel=2e-2)
    assert figures["port_dbm"] == pytest.approx(
        10 * math.log10(0.65 ** 2 / 200 / 1e-3), abs=0.2)
    assert figures["freq_ghz"] == pytest.approx(2.44, rel=2e-3)


def test_settled_figures_follow_a_factor_of_two():
    base = measure.settled_oscillation(*held(), *WINDOW, STEP)
    double = measure.settled_oscillation(*held(tank_peak=2.2, port_peak=1.3, tail=24e-3),
                                         *WINDOW, STEP)
    assert double["clamp_ma"] / base["clamp_ma"] == pytest.approx(2.0, rel=1e-3)
    assert double["tank_peak_v"] / base["tank_peak_v"] == pytest.approx(2.0, rel=1e-3)
    assert double["port_dbm"] - base["port_dbm"] == pytest.approx(6.02, abs=0.02)
    half = measure.settled_oscillation(*held(frequency=1.22e9), *WINDOW, STEP)
    assert half["freq_ghz"] == pytest.approx(1.22, rel=2e-3)


def test_settled_figures_fail_without_their_window_or_oscillation():
    time, tail, tank, port = held(stop=76e-9)
    with pytest.raises(MeasureError):
        measure.settled_oscillation(time, tail, tank, port, *WINDOW, STEP)
    time, tail, tank, port = held()
    with pytest.raises(MeasureError):
        measure.settled_oscillation(time, tail, np.zeros_like(tank), port, *WINDOW, STEP)
    with pytest.raises(MeasureError):
        measure.settled_oscillation(time, tail[:-1], tank, port, *WINDOW, STEP)
    tank = tank.copy()
    tank[4000] = np.nan
    with pytest.raises(MeasureError):
        measure.settled_oscillation(time, tail, tank, port, *WINDOW, STEP)


def test_settled_figures_fail_off_the_fixed_step():
    time, tail, tank, port = held()
    with pytest.raises(MeasureError):
        measure.settled_oscillation(time, tail, tank, port, *WINDOW, 2 * STEP)


def test_differences_keep_their_sign_in_both_orders():
    low, high = {"clamp_ma": 9.5, "port_dbm": -1.4}, {"clamp_ma": 12.4, "port_dbm": 3.3}
    down = measure.figure_differences(high, low, ("clamp_ma", "port_dbm"))
    up = measure.figure_differences(low, high, ("clamp_ma", "port_dbm"))
    assert down == pytest.approx({"clamp_ma": -2.9, "port_dbm": -4.7})
    assert up == pytest.approx({"clamp_ma": 2.9, "port_dbm": 4.7})


@pytest.mark.parametrize("other", [{}, {"clamp_ma": math.nan}, {"clamp_ma": None}])
def test_differences_fail_on_a_missing_figure(other):
    with pytest.raises(MeasureError):
        measure.figure_differences({"clamp_ma": 12.0}, other, ("clamp_ma",))


def test_printed_figures_are_read():
    text = "neighbour code 14: 2.4512 GHz\nbank_code = 15\nclamp_ma = 12.359\nport_dbm = -1.42\n"
    assert rc_study.read_figures(text) == {"bank_code": 15, "clamp_ma": 12.359, "port_dbm": -1.42}


@pytest.mark.parametrize("text", ["", "held_clamp failed: no vector\n", "clamp_ma = twelve\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(MeasureError):
        rc_study.read_figures(text)
