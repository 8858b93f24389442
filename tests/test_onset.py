# ============================================================================
# test_onset.py   same-chip check, tank probe and search of the onset bench
# ============================================================================

import math
import pathlib
import subprocess

import numpy as np
import pytest

from rudquench import measure
from rudquench.measure import MeasureError
from rudquench.spice import SpiceError
from rudquench.onset import (FLAG_EXCESS, HELD_STEP, HELD_ZERO, TANK_PROBE, WITNESS_NETS,
                             SameChip, flag_predictor, read_slope_ratio, search_result,
                             successive_approximation, tail_capacitors, tail_current,
                             tail_current_dc, tail_saves)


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


def held_line(zero, step):
    return lambda code: zero + step * code


def guided_search(threshold, held):
    """The bench's search on a flag set above threshold, with held breakpoints from held."""
    decide = lambda code: (code > threshold, held(code))
    onset = held(threshold + 0.5) - FLAG_EXCESS
    highest, trials = measure.boundary_walk(decide, flag_predictor(onset), 63)
    return search_result(highest), trials


@pytest.mark.parametrize("threshold", [0, 6, 7, 8, 20, 40, 62, 63])
@pytest.mark.parametrize("zero, step", [(1.1e-3, 0.105e-3), (0.4e-3, 0.2e-3), (2.0e-3, 0.05e-3)])
def test_guided_search_reaches_the_code_of_the_successive_approximation(threshold, zero, step):
    result, _ = guided_search(threshold, held_line(zero, step))
    assert result == successive_approximation(lambda code: code > threshold)[:2]


@pytest.mark.parametrize("threshold", [-1, 5, 33, 64])
@pytest.mark.parametrize("start", [0, 17, 63])
def test_guided_search_ignores_a_held_breakpoint_that_does_not_rise(threshold, start):
    # falling held readings only steer the walk wrongly
    falling = lambda code: 2e-3 - 1e-6 * (code - start)
    result, trials = guided_search(threshold, falling)
    assert result == successive_approximation(lambda code: code > threshold)[:2]
    assert len(trials) <= 64


def test_guided_search_takes_two_trials_on_the_nominal_line():
    held = held_line(HELD_ZERO, HELD_STEP)
    _, trials = guided_search(19, held)
    assert trials == [(19, False), (20, True)]


def test_guided_search_on_the_held_line_of_tt():
    # held 2.836 mA at code 16 and 6.291 mA at 48, onset 2.8841 mA, code 12
    held = lambda code: 2.836e-3 + (6.291e-3 - 2.836e-3) * (code - 16) / 32
    decide = lambda code: (code > 19, held(code))
    highest, trials = measure.boundary_walk(decide, flag_predictor(2.8841e-3), 63)
    assert search_result(highest) == (12, False)
    assert trials == [(20, True), (19, False)]


@pytest.mark.parametrize("held, first_flagged", [(held_line(2.0e-3, 0.05e-3), False),
                                                  (held_line(0.5e-3, 0.15e-3), True)])
def test_guided_search_checks_both_sides_from_either_direction(held, first_flagged):
    # held lines off the nominal one, so the first trial misses on either side
    _, trials = guided_search(19, held)
    assert trials[0][1] == first_flagged
    assert (19, False) in trials and (20, True) in trials
    assert len(trials) <= 4


def test_flag_predictor_known_answer():
    predict = flag_predictor(2.884e-3)
    assert predict({}) == pytest.approx((2.884e-3 + FLAG_EXCESS - HELD_ZERO) / HELD_STEP)
    # two readings on a 0.108 mA line through 1.108 mA at code 0
    readings = {16: 1.108e-3 + 16 * 0.108e-3, 20: 1.108e-3 + 20 * 0.108e-3}
    assert predict(readings) == pytest.approx((2.884e-3 + FLAG_EXCESS - 1.108e-3) / 0.108e-3)
    assert predict({20: readings[20], 16: readings[16]}) == pytest.approx(predict(readings))


def test_flag_predictor_fails_on_a_garbled_reading():
    with pytest.raises(MeasureError):
        measure.boundary_walk(lambda code: (code > 20, math.nan), flag_predictor(2.9e-3), 63)


@pytest.mark.parametrize("highest, expected", [(-1, (0, True)), (6, (0, True)), (7, (0, False)),
                                               (19, (12, False)), (62, (55, False)),
                                               (63, (56, True))])
def test_search_result_follows_the_logic(highest, expected):
    assert search_result(highest) == expected
    flagged = lambda code: code > highest
    assert successive_approximation(flagged)[:2] == expected


@pytest.mark.parametrize("highest", [-2, 64])
def test_search_result_refuses_a_code_outside_the_range(highest):
    with pytest.raises(MeasureError):
        search_result(highest)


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


# ----------------------------------------------------------------------------
# Tail current less the tail capacitor's
# ----------------------------------------------------------------------------

CORE_NETLIST = """* cells
.subckt rudq_core tank_p tank_n ant_p ant_n vtg bank4 bank3 bank2 bank1 bank0 vdd vss
X3 tail vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 tank_p sw0_p sky130_fd_pr__cap_mim_m3_1 l=5.9 w=5.9
X7 vss tail sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X9 tail vtg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends rudq_core
.subckt rudq_det tank_p tank_n vss
X1 tail vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends rudq_det
"""


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise SpiceError(f"no vector {name}")
        return np.asarray(self.vectors[name], dtype=float)


def test_tail_capacitors_of_the_core_with_their_signs():
    found = tail_capacitors(CORE_NETLIST)
    assert found == [("@c.xdut.xcore.x3.c1[i]", 1), ("@c.xdut.xcore.x7.c1[i]", -1)]
    assert tail_saves(found).split()[2:] == ["@c.xdut.xcore.x3.c1[i]", "@c.xdut.xcore.x7.c1[i]"]


def test_tail_capacitors_of_a_core_without_one():
    text = CORE_NETLIST.replace("X3 tail vss", "X3 tail vdd").replace("X7 vss tail", "X7 vss vdd")
    assert tail_capacitors(text) == []


@pytest.mark.parametrize("garbled", [CORE_NETLIST.replace(".ends rudq_core", "", 1),
                                     CORE_NETLIST.replace("rudq_core", "rudq_other"),
                                     CORE_NETLIST + CORE_NETLIST])
def test_tail_capacitors_of_a_garbled_netlist_fail(garbled):
    with pytest.raises(MeasureError):
        tail_capacitors(garbled)


def test_tail_current_takes_out_the_capacitor_current():
    ripple = np.array([2e-3, -2e-3, 2e-3, -2e-3])
    session = FakeSession({"l.xdut.xcoil.l_half_n#branch": np.full(4, 1.5e-3) + 0.5 * ripple,
                           "l.xdut.xcoil.l_half_p#branch": np.full(4, -1.5e-3) - 0.5 * ripple,
                           "@c.xdut.xcore.x3.c1[i]": 0.25 * ripple,
                           "@c.xdut.xcore.x7.c1[i]": -0.75 * ripple})
    tail = tail_current(session, tail_capacitors(CORE_NETLIST))
    assert tail == pytest.approx(np.full(4, 3e-3))
    assert tail_current_dc(session) == pytest.approx(3e-3 + ripple)


def test_tail_current_without_the_saved_capacitor_current_fails():
    session = FakeSession({"l.xdut.xcoil.l_half_n#branch": np.ones(4),
                           "l.xdut.xcoil.l_half_p#branch": np.zeros(4)})
    with pytest.raises(SpiceError):
        tail_current(session, tail_capacitors(CORE_NETLIST))
