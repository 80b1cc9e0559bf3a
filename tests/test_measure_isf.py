import math

import numpy as np
import pytest

from measure import isf

PERIOD = 270e-12


def crossings_with_kicks(steps, kick_cycles, drift=0.0, count=200):
    """Half-cycle zero crossings of a settling oscillator with a time step after each kick."""
    index = np.arange(count)
    times = index * PERIOD / 2 + 3e-12 * (index % 2) + drift * (index * PERIOD / 2) ** 2
    kicks = (np.asarray(kick_cycles) + 0.3) * PERIOD
    for kick, step in zip(kicks, steps):
        times = times + step * (times > kick)
    return times, index % 2 == 0, kicks


def test_kick_steps_recovers_known_shifts_over_drift():
    steps = [50e-15, -80e-15, 20e-15, -5e-15, 120e-15]
    times, rising, kicks = crossings_with_kicks(steps, [20, 24, 28, 32, 36], drift=2e4)
    found, residual = isf.kick_steps(times, rising, kicks, 40e-12, PERIOD)
    assert found == pytest.approx(steps, abs=1e-15)
    assert residual < 1e-14


def test_kick_steps_fail_without_crossings_between_kicks():
    times, rising, kicks = crossings_with_kicks([1e-13, 1e-13], [20, 21])
    with pytest.raises(isf.IsfError):
        isf.kick_steps(times, rising, kicks, 40e-12, PERIOD)


def test_kick_steps_fail_on_garbled_input():
    times, rising, kicks = crossings_with_kicks([1e-13, 1e-13], [20, 24])
    garbled = times.copy()
    garbled[50] = np.nan
    with pytest.raises(isf.IsfError):
        isf.kick_steps(garbled, rising, kicks, 40e-12, PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_steps(times[::-1], rising, kicks, 40e-12, PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_steps(times[:41], rising[:41], kicks, 40e-12, PERIOD)


def test_kick_phases_from_rising_crossings():
    rising = np.arange(10) * PERIOD
    phases = isf.kick_phases(rising, [2.25 * PERIOD, 5.75 * PERIOD])
    assert phases == pytest.approx([math.pi / 2, 3 * math.pi / 2])
    with pytest.raises(isf.IsfError):
        isf.kick_phases(rising, [9.5 * PERIOD])


def test_isf_samples_take_the_odd_part_with_the_right_sign():
    # a positive kick that advances the phase by 2 mrad shifts the crossings earlier
    advance = 2e-3
    artefact = 0.5e-3
    shifts = -np.array([advance + artefact, -advance + artefact]) * PERIOD / (2 * math.pi)
    gamma, even = isf.isf_samples(shifts, [1, -1], PERIOD, 5e-15, 2e-12)
    assert gamma == pytest.approx([advance * 2e-12 / 5e-15])
    assert even == pytest.approx([artefact])
    with pytest.raises(isf.IsfError):
        isf.isf_samples(shifts, [-1, 1], PERIOD, 5e-15, 2e-12)


def test_fourier_reproduces_a_sine():
    phases = 2 * math.pi * np.arange(12) / 12
    series = isf.fourier(phases, 0.1 + 0.5 * np.sin(phases + 0.3), 3)
    assert series([1.0, 4.0]) == pytest.approx(0.1 + 0.5 * np.sin(np.array([1.3, 4.3])))


def test_white_and_flicker_of_a_known_density():
    frequency = np.logspace(3, 9, 25)
    density = 1e-22 + 1e-16 / frequency
    white, flicker = isf.white_and_flicker(frequency, density, 1e4, 1e8)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=0.02)
    with pytest.raises(isf.IsfError):
        isf.white_and_flicker(frequency[:5], density[:5], 1e4, 1e8)


def test_phase_noise_of_a_sinusoidal_isf_with_stationary_noise():
    # gamma = sin, so gamma_rms^2 = 1/2: L = 10 log10(0.5 * in2 / (2 q^2 w^2))
    gamma = lambda angle: np.sin(np.asarray(angle, dtype=float))  # noqa: E731
    phases = 2 * math.pi * np.arange(12) / 12
    white = np.full(12, 1e-22)
    q_max, offset = 2e-12, 1e6
    dbc, corner, *_ = isf.phase_noise([offset], gamma, phases, white, np.zeros(12), 0.0, q_max, sides=1)
    expected = 10 * math.log10(0.5 * 1e-22 / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))
    assert dbc[0] == pytest.approx(expected, abs=0.01)
    assert corner == 0
    doubled, *_ = isf.phase_noise([offset], gamma, phases, white, np.zeros(12), 0.0, q_max, sides=2)
    assert doubled[0] - dbc[0] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_sources_between_the_tank_nodes_count_twice():
    # a source between the nodes is fully anti-correlated, so with an odd ISF its phase effects add
    gamma = lambda angle: np.sin(np.asarray(angle, dtype=float))  # noqa: E731
    phases = 2 * math.pi * np.arange(12) / 12
    quiet = np.zeros(12)
    apart, *_ = isf.phase_noise([1e6], gamma, phases, quiet, quiet, 1e-22, 2e-12, sides=2)
    between, *_ = isf.phase_noise([1e6], gamma, phases, quiet, quiet, 1e-22, 2e-12, sides=2, cross=-1e-22)
    assert between[0] - apart[0] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_flicker_corner_follows_the_isf_dc_value():
    # gamma = 0.2 + sin: upconverted flicker (0.2 sqrt(K))^2 / f against the white 0.54 W
    gamma = lambda angle: 0.2 + np.sin(np.asarray(angle, dtype=float))  # noqa: E731
    phases = 2 * math.pi * np.arange(12) / 12
    white, flicker = 1e-22, 1e-16
    dbc, corner, *_ = isf.phase_noise([1e3, 1e8], gamma, phases, np.full(12, white), np.full(12, flicker), 0.0,
                                      2e-12, sides=1)
    assert corner == pytest.approx(0.04 * flicker / (0.54 * white), rel=1e-3)
    assert corner == pytest.approx(7.41e4, rel=1e-2)
    # no dc value, no upconversion
    _, none, *_ = isf.phase_noise([1e3], np.sin, phases, np.full(12, white), np.full(12, flicker), 0.0, 2e-12, sides=1)
    assert none < 1e-6 * corner


def test_cyclostationary_noise_weights_the_isf_where_it_flows():
    # noise only at the two points where gamma^2 is 1 counts twice the same mean noise spread evenly
    gamma = lambda angle: np.sin(np.asarray(angle, dtype=float))  # noqa: E731
    phases = 2 * math.pi * np.arange(12) / 12
    peaked = np.where(np.abs(np.sin(phases)) > 0.9, 1e-22, 0.0)
    spread = np.full(12, peaked.mean())
    at_peak, *_ = isf.phase_noise([1e6], gamma, phases, peaked, np.zeros(12), 0.0, 2e-12, 1)
    even, *_ = isf.phase_noise([1e6], gamma, phases, spread, np.zeros(12), 0.0, 2e-12, 1)
    assert at_peak[0] - even[0] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 3.7 GHz on 10 mW
    assert isf.figure_of_merit(1e6, -120.0, 3.7e9, 10e-3) == pytest.approx(120 + 71.364 - 10, abs=0.01)
    with pytest.raises(isf.IsfError):
        isf.figure_of_merit(1e6, float("nan"), 3.7e9, 10e-3)
