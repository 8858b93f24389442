# ============================================================================
# test_trim.py   bank search against known frequency curves
# ============================================================================

import pytest

from rudquench.trim import search_bank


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
