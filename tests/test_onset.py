# ============================================================================
# test_onset.py   same-chip check, tank probe and search of the onset bench
# ============================================================================

import math
import pathlib
import subprocess

import numpy as np
import pytest

from rudquench import measure
from rudquench.onset import (TANK_PROBE, WITNESS_NETS, SameChip, read_slope_ratio,
                             successive_approximation, walk_search)


def values(*numbers):
    return list(numbers)[:len(WITNESS_NETS)]


def test_same_chip_passes_repeated_draws():
    chip = SameChip()
    for where in ("trim", "search", "conductance"):
        chip.check(values(0.71, 0.55), where)


def test_same_chip_takes_a_transient_reading_within_tolerance():
    chip = SameChip()
    chip.check(values(0.71, 0.55), "trim")
    chip.check(values(0.71 * (1 + 2e-5), 0.55), "search")


@pytest.mark.parametrize("changed", [0, 1])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_same_chip_fails_on_a_new_draw(changed, factor):
    first = values(0.71, 0.55)
    second = list(first)
    second[changed] *= factor
    chip = SameChip()
    chip.check(first, "trim")
    with pytest.raises(measure.MeasureError):
        chip.check(second, "search")


@pytest.mark.parametrize("garbled", [[0.71], [0.71, math.nan], []])
def test_same_chip_fails_without_its_values(garbled):
    with pytest.raises(measure.MeasureError):
        SameChip().check(garbled, "trim")


def test_tank_probe_drives_both_tank_nodes():
    line = [text for text in TANK_PROBE.splitlines() if text.startswith("iprobe")][0]
    assert line.split()[1:3] == ["xdut.tank_n", "xdut.tank_p"]
    assert "ac 1" in line


# ----------------------------------------------------------------------------
# Search trial by trial
# ----------------------------------------------------------------------------

def threshold_search(threshold):
    return successive_approximation(lambda code: code > threshold)


@pytest.mark.parametrize("threshold, expected", [(40, 33), (7, 0), (63 - 1, 55), (20, 13)])
def test_search_keeps_the_highest_unflagged_code_less_the_margin(threshold, expected):
    code, range_err, trials = threshold_search(threshold)
    assert code == expected
    assert not range_err
    assert len(trials) == 6
    assert trials[0][0] == 32


@pytest.mark.parametrize("threshold", [0, 6, 63])
def test_search_sets_range_err_at_the_ends(threshold):
    assert threshold_search(threshold)[1]


def test_search_trials_follow_the_flags():
    _, _, trials = threshold_search(40)
    assert [trial for trial, _ in trials] == [32, 48, 40, 44, 42, 41]
    assert [flag for _, flag in trials] == [False, True, False, True, True, True]


def test_search_matches_the_logic_at_every_threshold(tmp_path):
    root = pathlib.Path(__file__).resolve().parents[1]
    binary = tmp_path / "search_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "tests" / "search_tb.sv"),
                    str(root / "rtl" / "rudq_ctrl.sv")], check=True)
    printed = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                             text=True).stdout
    rows = [line.split() for line in printed.splitlines() if line.startswith("threshold")]
    assert len(rows) == 64
    for row in rows:
        threshold, code, range_err, done = int(row[1]), int(row[3]), int(row[5]), int(row[7])
        expected_code, expected_err, _ = threshold_search(threshold)
        assert done == 1
        assert (code, bool(range_err)) == (expected_code, expected_err), row


@pytest.mark.parametrize("threshold", [0, 6, 7, 8, 20, 40, 62, 63])
@pytest.mark.parametrize("start", [0, 10, 33, 63, 70, -4])
def test_walk_reaches_the_code_of_the_successive_approximation(threshold, start):
    flagged = lambda code: code > threshold
    code, range_err, _ = walk_search(flagged, start)
    assert (code, range_err) == successive_approximation(flagged)[:2]


def test_walk_checks_both_sides_of_the_boundary():
    _, _, trials = walk_search(lambda code: code > 40, 39)
    assert trials == [(39, False), (40, False), (41, True)]
    _, _, trials = walk_search(lambda code: code > 40, 43)
    assert trials == [(43, True), (42, True), (41, True), (40, False)]


def two_slope_tail(fast, slow, start=0.0, t_break=10e-9, t_end=100e-9, stop=150e-9):
    time = np.linspace(0, stop, 15001)
    i_break = start + fast * t_break
    tail = np.where(time < t_break, start + fast * time, i_break + slow * (time - t_break))
    tail = np.where(time > t_end, i_break + slow * (t_end - t_break) + fast * (time - t_end), tail)
    return time, tail, t_break, i_break, t_end


@pytest.mark.parametrize("ratio", [25.0, 12.5])
def test_slope_ratio_of_the_run_on_time(ratio, capsys):
    time, tail, t_break, i_break, t_end = two_slope_tail(0.3e6, 0.3e6 / ratio)
    assert read_slope_ratio(time, tail, t_break, i_break, t_end) == pytest.approx(ratio, rel=1e-3)


def test_slope_ratio_left_out_below_a_milliampere_of_ramp(capsys):
    # break 0.6 mA above the ramp's start: no last milliampere to fit
    time, tail, t_break, i_break, t_end = two_slope_tail(0.06e6, 0.0024e6, start=0.3e-3)
    assert read_slope_ratio(time, tail, t_break, i_break, t_end) is None
    assert "slope ratio not read" in capsys.readouterr().out
