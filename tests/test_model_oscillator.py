import math

import numpy as np
import pytest

from model import oscillator
from model.oscillator import OscillatorError

Q_MAX = 1.2e-12
KICK = 2e-15


def kicks(gamma, count=32):
    phase = np.arange(count) / count
    shift = gamma(phase) * KICK / (2 * math.pi * Q_MAX)
    return phase, np.full(count, KICK), shift


def test_sinusoidal_isf():
    isf = oscillator.sensitivity(*kicks(lambda x: 0.8 * np.sin(2 * np.pi * x)), Q_MAX)
    assert isf.rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert abs(isf.dc) < 1e-12
    level = oscillator.phase_noise([1e6], isf, 1e-22, Q_MAX)[0]
    expected = 0.32 * 1e-22 / (2 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(10 * math.log10(expected), abs=1e-6)
    # 20 dB a decade
    levels = oscillator.phase_noise([1e5, 1e6], isf, 1e-22, Q_MAX)
    assert levels[0] - levels[1] == pytest.approx(20, abs=1e-9)


def test_kick_sign_and_charge():
    phase, charge, shift = kicks(lambda x: np.cos(2 * np.pi * x))
    isf = oscillator.sensitivity(phase, charge, shift, Q_MAX)
    assert isf.gamma[0] == pytest.approx(1.0, rel=1e-9)
    doubled = oscillator.sensitivity(phase, 2 * charge, shift, Q_MAX)
    assert doubled.rms == pytest.approx(isf.rms / 2, rel=1e-9)


def test_flicker_corner_from_dc():
    isf = oscillator.sensitivity(*kicks(lambda x: 0.2 + np.cos(2 * np.pi * x)), Q_MAX)
    assert isf.dc == pytest.approx(0.2, rel=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9)
    corner = oscillator.upconverted_corner(isf, 1e6)
    assert corner == pytest.approx(1e6 * 0.04 / 0.54, rel=1e-9)
    white = oscillator.phase_noise([corner], isf, 1e-22, Q_MAX)[0]
    flicker = oscillator.phase_noise([corner], isf, 1e-22, Q_MAX, 1e6)[0]
    assert flicker - white == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_cyclostationary_noise():
    isf = oscillator.sensitivity(*kicks(lambda x: np.sin(2 * np.pi * x)), Q_MAX)
    # noise on only in the half cycle where the isf is positive
    points = np.arange(16) / 16
    noise = np.where(points < 0.5, 4e-22, 0.0)
    noise[0] = noise[8] = 2e-22
    effective, peak = oscillator.effective(isf, points, noise)
    assert peak == 4e-22
    assert effective.rms == pytest.approx(0.5, rel=0.02)
    assert effective.rms < isf.rms


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 3.7 GHz at 12 mW
    fom = oscillator.figure_of_merit(-120, 1e6, 3.7e9, 12e-3)
    assert fom == pytest.approx(120 + 20 * math.log10(3700) - 10 * math.log10(12), abs=1e-9)
    assert oscillator.figure_of_merit(-120, 1e6, 3.7e9, 24e-3) == pytest.approx(fom - 3.0103, abs=1e-4)


def test_total():
    assert oscillator.total([[-120.0], [-120.0]])[0] == pytest.approx(-116.9897, abs=1e-4)


def test_bad_kicks():
    phase, charge, shift = kicks(lambda x: np.sin(2 * np.pi * x))
    with pytest.raises(OscillatorError):
        oscillator.sensitivity(phase[:10], charge[:10], shift[:10], Q_MAX)
    with pytest.raises(OscillatorError):
        oscillator.sensitivity(phase, charge, shift[:-1], Q_MAX)
    broken = shift.copy()
    broken[4] = math.nan
    with pytest.raises(OscillatorError):
        oscillator.sensitivity(phase, charge, broken, Q_MAX)
    with pytest.raises(OscillatorError):
        oscillator.sensitivity(phase[::-1].copy(), charge, shift, Q_MAX)
