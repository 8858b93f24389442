# ============================================================================
# test_spice.py   step plan of the transients
# ============================================================================

import pytest

from rudquench.spice import SpiceError, StepPlan


def test_step_lands_on_a_tighter_window_and_keeps_its_limit_inside():
    plan = StepPlan(500e-12, [(1e-9, 1.2e-9, 25e-12)])
    assert plan.clip(0.8e-9, 500e-12) == pytest.approx(0.2e-9)
    assert plan.clip(1.05e-9, 500e-12) == pytest.approx(25e-12)
    assert plan.clip(1.05e-9, 10e-12) == pytest.approx(10e-12)
    assert plan.clip(2e-9, 500e-12) == pytest.approx(500e-12)


def test_overlapping_windows_take_the_least_step():
    plan = StepPlan(500e-12, [(0.0, 2e-9, 60e-12), (1e-9, 3e-9, 20e-12)])
    assert plan.limit(0.5e-9) == 60e-12
    assert plan.limit(1.5e-9) == 20e-12
    assert plan.limit(2.5e-9) == 20e-12
    assert plan.limit(3.5e-9) == 500e-12


@pytest.mark.parametrize("window", [(2e-9, 1e-9, 20e-12), (0.0, 1e-9, 0.0), (0.0, 1e-9, 1e-9)])
def test_bad_window_fails(window):
    with pytest.raises(SpiceError):
        StepPlan(500e-12, [window])
