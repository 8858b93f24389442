# ============================================================================
# test_trim.py   bank search against known frequency curves
# ============================================================================

import math

import pytest

from rudquench.measure import MeasureError
from rudquench.trim import BANK_SPREAD, TARGET_HZ, bank_spread, search_bank


def linear_bank(top, step):
    return lambda code: top - step * code


@pytest.mark.parametrize("top, step, expected", [
    (2.700e9, 16e6, 16),
    (2.700e9, 20e6, 13),
    (2.500e9, 10e6, 6),
])
def test_search_finds_nearest_code(top, step, expected):
    code, frequency, reads = search_bank(linear_bank(top, step))
    assert code == expected
    assert abs(frequency - 2.44e9) <= step / 2 + 1
    assert len(reads) <= 7


def test_search_at_the_ends_of_the_bank():
    assert search_bank(linear_bank(2.30e9, 10e6))[0] == 0
    assert search_bank(linear_bank(3.00e9, 10e6))[0] == 31


def test_search_picks_the_nearer_neighbour_on_a_curve():
    curve = [2.70e9 - 8e6 * c - 0.25e6 * c * c for c in range(32)]
    code, _, _ = search_bank(lambda c: curve[c])
    assert code == min(range(32), key=lambda c: abs(curve[c] - 2.44e9))


def test_search_fails_when_a_read_fails():
    def broken(code):
        raise RuntimeError("no oscillation")
    with pytest.raises(RuntimeError):
        search_bank(broken)


# ----------------------------------------------------------------------------
# Walk steered by 1/f^2
# ----------------------------------------------------------------------------

def capacitor_bank(f_top, spread):
    return lambda code: f_top / math.sqrt(1 + spread * code)


def nearest(read):
    return min(range(32), key=lambda code: (abs(read(code) - TARGET_HZ), code))


@pytest.mark.parametrize("spread", [0.015, 0.021, 0.03])
@pytest.mark.parametrize("f_top", [2.55e9, 2.75e9, 2.95e9, 3.3e9])
def test_walk_finds_the_nearest_code_of_a_capacitor_bank(f_top, spread):
    read = capacitor_bank(f_top, spread)
    code, frequency, reads = search_bank(read)
    assert code == nearest(read)
    assert frequency == read(code)
    assert all(reads[c] == read(c) for c in reads)


@pytest.mark.parametrize("f_top", [2.60e9, 2.70e9, 2.80e9, 2.90e9])
def test_walk_needs_few_reads_near_the_nominal_spread(f_top):
    read = capacitor_bank(f_top, BANK_SPREAD * 1.1)
    code, _, reads = search_bank(read)
    assert code == nearest(read)
    assert len(reads) <= 4


def test_walk_uses_known_reads_of_both_ends():
    read = capacitor_bank(2.75e9, 0.021)
    counted = []

    def counting(code):
        counted.append(code)
        return read(code)

    known = {0: read(0), 31: read(31)}
    code, _, reads = search_bank(counting, known=known)
    assert code == nearest(read)
    assert 0 not in counted and 31 not in counted
    assert len(counted) <= 2
    assert set(known) <= set(reads)


def test_walk_fails_on_a_garbled_read():
    with pytest.raises(MeasureError):
        search_bank(lambda code: math.nan)
    with pytest.raises(MeasureError):
        search_bank(lambda code: 0.0)


def test_bank_spread_known_answer_and_order():
    assert bank_spread(2.75e9, 2.75e9 / math.sqrt(1 + 31 * 0.021)) == pytest.approx(0.021)
    with pytest.raises(MeasureError):
        bank_spread(2.2e9, 2.75e9)
    with pytest.raises(MeasureError):
        bank_spread(math.nan, 2.2e9)
