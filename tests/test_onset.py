# ============================================================================
# test_onset.py   de-embedding of the tank admittance at the antenna port
# ============================================================================

import numpy as np
import pytest

from rudquench import measure
from rudquench.onset import ANTENNA_OHMS, MISMATCH_PROBES, SameChip, tank_admittance

COUPLING = 0.9e-12
INDUCTANCE = 2.0e-9
CAPACITANCE = 1.8e-12


def port_admittance(frequency, conductance):
    """A parallel tank of known conductance seen through two coupling capacitors."""
    omega = 2 * np.pi * frequency
    tank = conductance + 1j * omega * CAPACITANCE + 1.0 / (1j * omega * INDUCTANCE)
    series = COUPLING / 2
    behind = 1.0 / (1.0 / tank + 1.0 / (1j * omega * series))
    return behind + 1.0 / ANTENNA_OHMS


def net_conductance(conductance):
    frequency = np.linspace(2.0e9, 3.2e9, 2001)
    tank = tank_admittance(frequency, port_admittance(frequency, conductance), COUPLING, COUPLING)
    resonance = measure.root(frequency, np.imag(tank))
    return float(np.interp(resonance, frequency, np.real(tank)))


def antenna_share():
    frequency = np.linspace(2.0e9, 3.2e9, 2001)
    omega = 2 * np.pi * frequency
    antenna = 1.0 / (ANTENNA_OHMS + 1.0 / (1j * omega * COUPLING / 2))
    tank = 1j * omega * CAPACITANCE + 1.0 / (1j * omega * INDUCTANCE) + antenna
    resonance = measure.root(frequency, np.imag(tank))
    return float(np.interp(resonance, frequency, np.real(tank)))


@pytest.mark.parametrize("conductance", [2e-3, 0.5e-3, -0.5e-3, -2e-3])
def test_recovers_tank_conductance_with_its_sign(conductance):
    assert net_conductance(conductance) == pytest.approx(conductance + antenna_share(), rel=0.02)


def test_antenna_load_is_counted_once():
    share = antenna_share()
    assert 2e-3 < share < 5e-3
    assert net_conductance(-share) == pytest.approx(0.0, abs=0.05e-3)


def test_garbled_port_admittance_fails():
    frequency = np.linspace(2.0e9, 3.2e9, 11)
    admittance = port_admittance(frequency, 1e-3)
    admittance[3] = np.nan
    tank = tank_admittance(frequency, admittance, COUPLING, COUPLING)
    with pytest.raises(measure.MeasureError):
        measure.root(frequency, np.imag(tank))


class FakeSession:
    """Answers print commands with capacitor values, one list per analysis."""

    def __init__(self, draws):
        self.draws = list(draws)
        self.current = None

    def checked(self, command):
        if command == "op":
            self.current = self.draws.pop(0)
            return []
        probe = command.split(" ", 1)[1]
        index = MISMATCH_PROBES.index(probe)
        return [f"{probe} = {self.current[index]:e}"]


def test_same_chip_passes_repeated_draws():
    draws = [[1.0e-12, 1.1e-12, 0.9e-12]] * 3
    session = FakeSession(draws)
    chip = SameChip()
    for where in ("trim", "search", "conductance"):
        chip.check(session, where)


@pytest.mark.parametrize("changed", [0, 2])
def test_same_chip_fails_on_a_new_draw(changed):
    first = [1.0e-12, 1.1e-12, 0.9e-12]
    second = list(first)
    second[changed] *= 1.001
    session = FakeSession([first, second])
    chip = SameChip()
    chip.check(session, "trim")
    with pytest.raises(measure.MeasureError):
        chip.check(session, "search")


def test_same_chip_fails_without_a_value():
    class Silent(FakeSession):
        def checked(self, command):
            return []
    with pytest.raises(Exception):
        SameChip().check(Silent([[1.0]]), "trim")
