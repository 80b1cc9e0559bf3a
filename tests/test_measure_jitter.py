import math

import numpy as np
import pytest

from measure.jitter import JitterError, integrated_phase_noise, rms_jitter

CARRIER = 1.85e9


def test_flat_density():
    freq = np.array([1e3, 1e9])
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert rms_jitter(freq, [-120, -120], 1e4, 1e8, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.2166e-12, rel=1e-4)


def test_twenty_db_per_decade():
    freq = np.logspace(4, 8, 5)
    level = -100 - 20 * np.log10(freq / 1e4)
    expected = 1e-10 * 1e4 * (1 - 1e-4)
    assert integrated_phase_noise(freq, level, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)
    fine = np.logspace(4, 8, 81)
    fine_level = -100 - 20 * np.log10(fine / 1e4)
    assert integrated_phase_noise(fine, fine_level, 1e4, 1e8) == pytest.approx(expected, rel=1e-9)


def test_ten_db_per_decade():
    freq = np.array([1e4, 1e8])
    assert integrated_phase_noise(freq, [-100, -140], 1e4, 1e8) == pytest.approx(
        1e-10 * 1e4 * math.log(1e4), rel=1e-9)


def test_band_inside_grid():
    freq = np.array([1e3, 1e6, 1e9])
    level = np.array([-80.0, -110.0, -150.0])
    whole = integrated_phase_noise(freq, level, 1e3, 1e9)
    parts = integrated_phase_noise(freq, level, 1e3, 2e5) + integrated_phase_noise(freq, level, 2e5, 1e9)
    assert parts == pytest.approx(whole, rel=1e-9)


def test_bad_inputs_fail():
    freq = np.array([1e4, 1e6, 1e8])
    level = np.array([-90.0, -110.0, -140.0])
    with pytest.raises(JitterError):
        rms_jitter(freq, level, 1e3, 1e8, CARRIER)
    with pytest.raises(JitterError):
        rms_jitter(freq, level, 1e6, 1e5, CARRIER)
    with pytest.raises(JitterError):
        rms_jitter(freq[::-1], level, 1e4, 1e8, CARRIER)
    with pytest.raises(JitterError):
        rms_jitter(freq, level[:2], 1e4, 1e8, CARRIER)
    with pytest.raises(JitterError):
        rms_jitter(freq, level, 1e4, 1e8, 0.0)
    with pytest.raises(JitterError):
        rms_jitter(freq, [-90.0, math.nan, -140.0], 1e4, 1e8, CARRIER)
