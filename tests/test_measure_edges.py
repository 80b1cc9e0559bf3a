import numpy as np
import pytest

from measure.edges import EdgeError, crossings, frequency, period


def square(duty, cycle, cycles, points_per_cycle=200, delay=0.0):
    time = np.linspace(0, cycles * cycle, cycles * points_per_cycle + 1)
    phase = ((time - delay) / cycle) % 1.0
    return time, np.where(phase < duty, 1.2, 0.0)


def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25e-9])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([1.75e-9])
    assert crossings(time, values, 0.25, "both") == pytest.approx([0.25e-9, 1.75e-9])


def test_rise_and_fall_are_not_swapped():
    cycle = 1 / 1.85e9
    time, values = square(0.3, cycle, 10, delay=0.1 * cycle)
    rises = crossings(time, values, 0.6, "rise")
    falls = crossings(time, values, 0.6, "fall")
    assert rises[0] == pytest.approx(0.1 * cycle, abs=cycle / 200)
    assert falls[0] == pytest.approx(0.4 * cycle, abs=cycle / 200)
    assert np.all(falls[: rises.size] - rises[: falls.size] > 0.25 * cycle)


def test_sine_period_and_frequency():
    carrier = 1.85e9
    time = np.sort(np.random.default_rng(7).uniform(0, 40 / carrier, 20000))
    values = 0.6 + 0.4 * np.sin(2 * np.pi * carrier * time)
    assert period(time, values, 0.6) == pytest.approx(1 / carrier, rel=1e-5)
    assert frequency(time, values, 0.6, direction="fall") == pytest.approx(carrier, rel=1e-5)
    assert frequency(time, values, 0.6, start=10 / carrier, stop=20 / carrier) == pytest.approx(carrier, rel=1e-5)


def test_too_few_edges_fail():
    cycle = 8e-9
    time, values = square(0.5, cycle, 3)
    with pytest.raises(EdgeError):
        period(time, values, 0.6, start=0.5 * cycle, stop=1.5 * cycle)
    with pytest.raises(EdgeError):
        frequency(time, values, 2.0)
    with pytest.raises(EdgeError):
        period(time, values, 0.6, min_edges=1)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(EdgeError):
        crossings(time, np.zeros(10), 0.5)
    with pytest.raises(EdgeError):
        crossings(time[::-1], np.linspace(0, 1, 11), 0.5)
    values = np.linspace(0, 1, 11)
    values[3] = np.nan
    with pytest.raises(EdgeError):
        crossings(time, values, 0.5)
    with pytest.raises(EdgeError):
        crossings(time, np.linspace(0, 1, 11), 0.5, "up")
