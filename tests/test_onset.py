# ============================================================================
# test_onset.py   same-chip check and tank probe of the onset bench
# ============================================================================

import math

import pytest

from rudquench import measure
from rudquench.onset import TANK_PROBE, WITNESS_NETS, SameChip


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
