# ============================================================================
# test_burst.py   timeline and noise sizing of the burst bench
# ============================================================================

import math

import numpy as np
import pytest

from rudquench import burst

BOLTZMANN = 1.380649e-23


def held_noise_density(sigma, hold, frequency, samples=1 << 16, seed=5):
    """One-sided density of a held Gaussian sequence near a frequency, by periodogram."""
    rng = np.random.default_rng(seed)
    oversample = 8
    values = np.repeat(rng.normal(0.0, sigma, samples), oversample)
    step = hold / oversample
    spectrum = np.fft.rfft(values)
    freq = np.fft.rfftfreq(values.size, step)
    density = 2 * np.abs(spectrum) ** 2 * step / values.size
    band = (freq > 0.9 * frequency) & (freq < 1.1 * frequency)
    return float(np.mean(density[band]))


def test_noise_density_at_carrier_is_4ktr():
    sigma = burst.source_noise_rms(27.0, 2.44e9)
    hold = burst.NOISE_STEP_PS * 1e-12
    expected = 4 * BOLTZMANN * 300.15 * 100.0
    assert held_noise_density(sigma, hold, 2.44e9) == pytest.approx(expected, rel=0.15)


def test_noise_grows_with_temperature():
    assert burst.source_noise_rms(85.0, 2.44e9) > burst.source_noise_rms(-40.0, 2.44e9)


def test_releases_fall_before_and_inside_on_times():
    _, release1, release2 = burst.pd_source()
    assert burst.on_start(burst.PD1_ON_TIME) - release1 == pytest.approx(150e-9)
    assert release2 - burst.on_start(burst.PD2_ON_TIME) == pytest.approx(5e-9)


def test_input_phase_steps_once_a_period():
    step_start = 490e-9
    phases = [burst.input_phase(k, step_start) for k in range(3)]
    assert phases[1] - phases[0] == pytest.approx(90.0)
    assert phases[2] - phases[1] == pytest.approx(90.0)


def test_first_coherent_skips_bursts_before_release():
    bursts = {
        8: {"offset": 10.0, "power": 2.0, "t0": burst.on_start(8) + 150e-9},
        9: {"offset": 12.0, "power": 2.0, "t0": burst.on_start(9) + 150e-9},
    }
    release = burst.on_end(8) + 1e-9
    assert burst.first_coherent(bursts, release, 10.0) == pytest.approx(
        burst.on_start(9) + 150e-9 - release)


def test_first_coherent_rejects_wrong_phase_and_weak_bursts():
    bursts = {
        8: {"offset": 60.0, "power": 2.0, "t0": burst.on_start(8) + 150e-9},
        9: {"offset": 10.0, "power": -1.0, "t0": math.nan},
        10: {"offset": 12.0, "power": 1.0, "t0": burst.on_start(10) + 150e-9},
    }
    release = burst.on_start(8) - 150e-9
    assert burst.first_coherent(bursts, release, 10.0) == pytest.approx(
        burst.on_start(10) + 150e-9 - release)
    with pytest.raises(Exception):
        burst.first_coherent({8: None}, release, 10.0)
