import math

import numpy as np
import pytest

from measure.spur import (SpurError, cycle_phasors, fm_spur_dbc, largest, periodicity_error, phase_spectrum_dbc,
                           tone_amplitude, worst_spur)

REF = 125e6


def test_tone_amplitude_on_uneven_samples():
    time = np.sort(np.random.default_rng(11).uniform(0, 200e-9, 30000))
    values = 0.6 + 2e-3 * np.sin(2 * np.pi * REF * time + 0.4) + 5e-3 * np.sin(2 * np.pi * 3 * REF * time)
    assert tone_amplitude(time, values, REF) == pytest.approx(2e-3, rel=1e-3)
    assert tone_amplitude(time, values, 3 * REF) == pytest.approx(5e-3, rel=1e-3)
    assert tone_amplitude(time, values, REF, start=100e-9) == pytest.approx(2e-3, rel=1e-3)


def test_fm_spur_level():
    # 1 mV at 125 MHz on 90 MHz/V gives beta = 7.2e-4 at the oscillator, half that after the divide by two
    assert fm_spur_dbc(1e-3, 90e6, REF) == pytest.approx(20 * math.log10(3.6e-4), abs=1e-9)
    assert fm_spur_dbc(1e-3, 90e6, REF, division=2) == pytest.approx(20 * math.log10(1.8e-4), abs=1e-9)
    assert fm_spur_dbc(2e-3, 90e6, REF) - fm_spur_dbc(1e-3, 90e6, REF) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("offset", [1.3e6, 1.3e6 + REF / 8192, 7.77e6])
def test_phase_tone_level(offset):
    time = np.arange(4096) / REF
    phase = 0.01 * np.sin(2 * np.pi * offset * time + 0.3)
    found, level = worst_spur(phase, REF, 0.5e6)
    assert found == pytest.approx(offset, abs=REF / 4096)
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.02)


def test_worst_spur_in_both_orders():
    time = np.arange(8192) / REF
    for small, large in ((2e6, 9e6), (9e6, 2e6)):
        phase = 0.002 * np.sin(2 * np.pi * small * time) + 0.02 * np.sin(2 * np.pi * large * time)
        found, level = worst_spur(phase, REF, 0.5e6)
        assert found == pytest.approx(large, abs=REF / 8192)
        assert level == pytest.approx(20 * math.log10(0.01), abs=0.02)


def test_band_limits():
    time = np.arange(8192) / REF
    phase = 0.002 * np.sin(2 * np.pi * 2e6 * time) + 0.02 * np.sin(2 * np.pi * 9e6 * time)
    found, level = worst_spur(phase, REF, 0.5e6, max_offset=5e6)
    assert found == pytest.approx(2e6, abs=REF / 8192)
    assert level == pytest.approx(20 * math.log10(0.001), abs=0.02)


def test_bad_inputs_fail():
    time = np.arange(4096) / REF
    phase = 0.01 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(SpurError):
        worst_spur(phase[:32], REF, 0.5e6)
    with pytest.raises(SpurError):
        worst_spur(phase, REF, 10e3)
    with pytest.raises(SpurError):
        worst_spur(phase, REF, 70e6)
    broken = phase.copy()
    broken[100] = np.nan
    with pytest.raises(SpurError):
        phase_spectrum_dbc(broken, REF)
    with pytest.raises(SpurError):
        tone_amplitude(time, phase, REF / 4096 * 1.5)
    with pytest.raises(SpurError):
        tone_amplitude(time, phase[:-1], 1e6)
    with pytest.raises(SpurError):
        fm_spur_dbc(-1e-3, 90e6, REF)


def ripple(time, amplitude, drift=0.0, phase=0.4):
    return 0.6 + drift * time + amplitude * np.sin(2 * np.pi * REF * time + phase) + 0.3 * amplitude * np.sin(4 * np.pi * REF * time)


def test_cycle_phasors_under_a_ramp():
    time = np.sort(np.random.default_rng(5).uniform(0, 100e-9, 40000))
    phasors, drift = cycle_phasors(time, ripple(time, 30e-6, drift=1e-3 / 8e-9), REF, 4e-9, 10)
    assert drift == pytest.approx(1e-3 / 8e-9, rel=1e-3)
    assert np.abs(phasors) == pytest.approx(np.full(10, 30e-6), rel=2e-3)
    # sin(x + 0.4) is a cosine at 0.4 - 90 degrees, the phasor's angle at the start of each period
    expected = 0.4 - np.pi / 2 + 2 * np.pi * REF * 4e-9
    assert np.angle(phasors * np.exp(-1j * expected)) == pytest.approx(np.zeros(10), abs=2e-3)


def test_cycle_phasors_of_a_tone_alone():
    time = np.linspace(0, 100e-9, 20001)
    phasors, drift = cycle_phasors(time, ripple(time, 60e-6), REF, 8e-9, 8)
    assert abs(drift) < 1e-3
    assert np.abs(phasors) == pytest.approx(np.full(8, 60e-6), rel=1e-3)


def test_periodicity():
    steady = np.full(6, 30e-6 * np.exp(0.3j))
    assert periodicity_error(steady) == pytest.approx(0.0, abs=1e-12)
    growing = steady.copy()
    growing[-1] *= 1.1
    assert periodicity_error(growing) == pytest.approx(3e-6 / abs(np.mean(growing)), rel=1e-9)
    time = np.linspace(0, 100e-9, 20001)
    growing = 0.6 + 30e-6 * (1 - 0.8 * np.exp(-time / 20e-9)) * np.sin(2 * np.pi * REF * time)
    phasors, _ = cycle_phasors(time, growing, REF, 8e-9, 10)
    assert periodicity_error(phasors) > 0.15
    phasors, _ = cycle_phasors(time, ripple(time, 30e-6), REF, 8e-9, 10)
    assert periodicity_error(phasors) < 1e-3


def test_cycle_phasors_under_a_decaying_drift():
    # a straight line through the means would leave the change of the drift's slope as a tone of 20 %
    time = np.linspace(0, 100e-9, 40001)
    values = ripple(time, 30e-6) + 1e-3 * np.exp(-time / 52e-9)
    phasors, drift = cycle_phasors(time, values, REF, 40e-9, 6)
    assert np.abs(phasors) == pytest.approx(np.full(6, 30e-6), rel=5e-3)
    assert periodicity_error(phasors) < 0.01
    assert drift == pytest.approx(-1e-3 / 52e-9 * np.exp(-64e-9 / 52e-9), rel=0.02)
    phasors, _ = cycle_phasors(time, values, REF, 40e-9, 6, order=1)
    assert periodicity_error(phasors) > 0.05


def test_largest_in_both_orders():
    assert largest([-96.0, -81.0]) == (1, -81.0)
    assert largest([-81.0, -96.0]) == (0, -81.0)
    assert largest([88e6, 107e6, 51e6]) == (1, 107e6)


def test_bad_ripple_inputs_fail():
    time = np.linspace(0, 100e-9, 20001)
    values = ripple(time, 30e-6)
    with pytest.raises(SpurError):
        cycle_phasors(time, values, REF, 8e-9, 12)
    with pytest.raises(SpurError):
        cycle_phasors(time[:5000], values[:5000], REF, 8e-9, 8)
    broken = values.copy()
    broken[7000] = np.nan
    with pytest.raises(SpurError):
        cycle_phasors(time, broken, REF, 8e-9, 8)
    with pytest.raises(SpurError):
        cycle_phasors(time[::-1], values, REF, 8e-9, 8)
    with pytest.raises(SpurError):
        cycle_phasors(time, values, REF, 8e-9, 1)
    with pytest.raises(SpurError):
        cycle_phasors(time, values, REF, 8e-9, 3)
    with pytest.raises(SpurError):
        periodicity_error([30e-6])
    with pytest.raises(SpurError):
        periodicity_error([30e-6, np.nan])
    with pytest.raises(SpurError):
        largest([])
    with pytest.raises(SpurError):
        largest([-90.0, np.nan])
