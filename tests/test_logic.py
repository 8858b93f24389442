# ============================================================================
# test_logic.py   rudq_ctrl run beside the transient
# ============================================================================

import pytest

from rudquench import logic, onset
from rudquench.spice import SpiceError, StepPlan

VDD = 1.8


def clocked_search(threshold, vdd=VDD, period=600e-9):
    """Reset, start and clock edges fed as accepted points; onset rises above threshold."""
    plan = StepPlan(500e-12)
    ctrl = logic.Logic(vdd, plan)
    time = 0.0
    start = 0

    def point(clk, rst_n, onset_flag):
        ctrl.on_point(time, [clk * vdd, rst_n * vdd, start * vdd, 0.0, onset_flag * vdd])

    point(0, 0, 0)
    for cycle in range(12):
        time = (cycle + 1) * period
        start = int(cycle >= 2)
        code = ctrl.word & 0x3f
        hold = (ctrl.word >> 6) & 1
        point(0, 1, 0)
        time += 1e-9
        point(1, 1, int(hold and code > threshold))
        time += 1e-9
        point(0, 1, 0)
    return ctrl, plan


@pytest.mark.parametrize("threshold", [9, 20, 40, 57])
def test_search_ends_on_the_successive_approximation(threshold):
    ctrl, _ = clocked_search(threshold)
    expected, range_err, _ = onset.successive_approximation(lambda code: code > threshold)
    assert ctrl.word & 0x3f == expected
    assert (ctrl.word >> 7) & 1 == 1
    assert (ctrl.word >> 8) & 1 == int(range_err)


def test_search_below_the_margin_sets_range_err():
    ctrl, _ = clocked_search(3)
    assert ctrl.word & 0x3f == 0
    assert (ctrl.word >> 8) & 1 == 1


def test_output_ramps_after_the_delay():
    ctrl, plan = clocked_search(20)
    hold = ctrl.outputs["hold"]
    rise = hold.starts[1]
    assert hold.at(rise - 1e-12) == 0.0
    assert hold.at(rise + 0.5 * logic.EDGE) == pytest.approx(0.5 * VDD)
    assert hold.at(rise + logic.EDGE) == pytest.approx(VDD)
    assert ctrl.source("vhold", rise + 2 * logic.EDGE) == pytest.approx(VDD)
    assert plan.limit(rise + 10e-12) == logic.EDGE_STEP


def test_change_is_delayed_from_the_point_that_saw_the_edge():
    ctrl = logic.Logic(VDD, None)
    ctrl.on_point(0.0, [0.0, 0.0, 0.0, 0.0, 0.0])
    ctrl.on_point(1e-9, [0.0, VDD, 0.0, 0.0, 0.0])
    ctrl.on_point(2e-9, [VDD, VDD, 0.0, 0.0, 0.0])
    ctrl.on_point(3e-9, [0.0, VDD, VDD, 0.0, 0.0])
    ctrl.on_point(4e-9, [VDD, VDD, VDD, 0.0, 0.0])
    assert ctrl.outputs["hold"].starts[-1] == pytest.approx(4e-9 + logic.DELAY)
    assert ctrl.outputs["code5"].starts[-1] == pytest.approx(4e-9 + logic.DELAY)
    assert ctrl.outputs["code4"].starts == [0.0]


def test_input_between_thresholds_keeps_its_level():
    ctrl = logic.Logic(VDD, None)
    ctrl.on_point(0.0, [0.0, 0.0, 0.0, 0.0, 0.0])
    ctrl.on_point(1e-9, [0.55 * VDD, 0.0, 0.0, 0.0, 0.0])
    assert ctrl.levels[0] == 0
    ctrl.on_point(2e-9, [0.65 * VDD, 0.0, 0.0, 0.0, 0.0])
    assert ctrl.levels[0] == 1
    ctrl.on_point(3e-9, [0.45 * VDD, 0.0, 0.0, 0.0, 0.0])
    assert ctrl.levels[0] == 1
    ctrl.on_point(4e-9, [0.35 * VDD, 0.0, 0.0, 0.0, 0.0])
    assert ctrl.levels[0] == 0


def test_unknown_source_fails():
    ctrl = logic.Logic(VDD, None)
    with pytest.raises(SpiceError):
        ctrl.source("vnothing", 0.0)


def test_output_change_back_in_time_fails():
    output = logic.Output(0.0)
    output.change(2e-9, VDD)
    with pytest.raises(SpiceError):
        output.change(1e-9, 0.0)


def test_deck_declares_every_output_external():
    text = logic.deck(50)
    for name in logic.OUTPUTS:
        assert f"v{name}" in text
    assert text.count("external") == len(logic.OUTPUTS) + 1
    assert "vstart   start    0        dc 0 external" in text


def test_macro_inputs_are_driven_through_100_ohm():
    lines = [line.split() for line in logic.deck(50).splitlines()]
    resistors = {fields[2]: fields for fields in lines if fields and fields[0].startswith("r")}
    for name in ("code0", "code5", "hold"):
        assert resistors[name][1] == f"{name}_pin" and float(resistors[name][3]) == 100
    assert "done" not in resistors and "range_err" not in resistors


# ----------------------------------------------------------------------------
# Step plan events
# ----------------------------------------------------------------------------

def test_event_window_is_landed_on_and_dropped_after():
    plan = StepPlan(500e-12)
    plan.add_event(1e-9, 1.2e-9, 25e-12)
    assert plan.clip(0.8e-9, 500e-12) == pytest.approx(0.2e-9)
    assert plan.clip(1.05e-9, 500e-12) == pytest.approx(25e-12)
    assert plan.clip(2e-9, 500e-12) == pytest.approx(500e-12)
    assert plan.events == []


def test_bad_event_fails():
    plan = StepPlan(500e-12)
    with pytest.raises(SpiceError):
        plan.add_event(2e-9, 1e-9, 25e-12)


# ----------------------------------------------------------------------------
# Tester start on the first clk_ctrl edge
# ----------------------------------------------------------------------------

def clock_points(tester, times_and_clk):
    for time, clk in times_and_clk:
        tester.on_point(time, [clk * VDD, VDD, 0.0, 0.0, 0.0])


def test_start_rises_one_ns_after_the_interpolated_edge():
    plan = StepPlan(500e-12)
    tester = logic.StartOnEdge(logic.Logic(VDD, plan), after=100e-9)
    clock_points(tester, [(0.0, 0), (200e-9, 0), (201e-9, 1)])
    assert tester.edge == pytest.approx(200.5e-9)
    assert tester.source("vstart", 201.4e-9) == 0.0
    assert tester.source("vstart", 201.5e-9 + logic.EDGE) == pytest.approx(VDD)
    assert tester.source("vstart", 201.5e-9 + 0.5 * logic.EDGE) == pytest.approx(0.5 * VDD)
    assert plan.clip(201.4e-9, 500e-12) <= 0.1e-9 + 1e-15


def test_start_ignores_edges_before_the_time_and_later_edges():
    tester = logic.StartOnEdge(logic.Logic(VDD, StepPlan(500e-12)), after=100e-9)
    clock_points(tester, [(0.0, 0), (50e-9, 1), (60e-9, 0), (300e-9, 0), (302e-9, 1),
                          (310e-9, 0), (400e-9, 0), (401e-9, 1)])
    assert tester.edge == pytest.approx(301e-9)


def test_start_stays_low_without_an_edge_and_other_sources_reach_the_logic():
    tester = logic.StartOnEdge(logic.Logic(VDD, StepPlan(500e-12)), after=100e-9)
    clock_points(tester, [(0.0, 0), (200e-9, 0.3), (300e-9, 0.2)])
    assert tester.edge is None
    assert tester.source("vstart", 1e-6) == 0.0
    assert tester.source("vcode0", 1e-6) == tester.logic.source("vcode0", 1e-6)
    with pytest.raises(SpiceError):
        tester.source("vnothing", 1e-6)
