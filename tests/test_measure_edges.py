import numpy as np
import pytest

from measure.edges import EdgeError, crossings, frequency, period, settling, slopes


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
    assert period(time, values, 0.6, swing=0.7) == pytest.approx(1 / carrier, rel=1e-5)
    assert frequency(time, values, 0.6, direction="fall", swing=0.7) == pytest.approx(carrier, rel=1e-5)
    assert frequency(time, values, 0.6, start=10 / carrier, stop=20 / carrier, swing=0.7) == pytest.approx(carrier, rel=1e-5)


def test_too_few_edges_fail():
    cycle = 8e-9
    time, values = square(0.5, cycle, 3)
    with pytest.raises(EdgeError):
        period(time, values, 0.6, start=0.5 * cycle, stop=1.5 * cycle, swing=1.0)
    with pytest.raises(EdgeError):
        frequency(time, values, 2.0, swing=1.0)
    with pytest.raises(EdgeError):
        period(time, values, 0.6, min_edges=1, swing=1.0)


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


def test_dead_tank_fails():
    # numerical noise of microvolts crossing zero at tens of GHz, as on a tank that never started
    time = np.linspace(0, 10e-9, 20001)
    noise = 2e-6 * np.sin(2 * np.pi * 24.2e9 * time)
    with pytest.raises(EdgeError, match="floor"):
        frequency(time, noise, 0.0, swing=0.3)
    with pytest.raises(EdgeError):
        frequency(time, np.zeros_like(time), 0.0, swing=0.3)


def test_decaying_tank_fails():
    # a kicked tank with too little gain: 0.4 V falling with a 1 ns time constant
    carrier = 3.7e9
    time = np.linspace(0, 10e-9, 40001)
    values = 0.4 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * carrier * time)
    with pytest.raises(EdgeError, match="floor"):
        frequency(time, values, 0.0, swing=0.3)
    assert frequency(time, values, 0.0, stop=0.9e-9, swing=0.3) == pytest.approx(carrier, rel=1e-3)


def test_swing_floor_must_be_positive():
    time, values = square(0.5, 1e-9, 10)
    with pytest.raises(EdgeError):
        frequency(time, values, 0.6, swing=0.0)
    assert frequency(time, values, 0.6, swing=1.2) == pytest.approx(1e9, rel=1e-6)


def chirp(final, excess, time_constant, stop, points=400000):
    # phase of a frequency final + excess * exp(-t / time_constant), a cosine crossing zero upward
    time = np.linspace(0, stop, points)
    phase = final * time + excess * time_constant * (1 - np.exp(-time / time_constant))
    return time, np.sin(2 * np.pi * phase)


def test_settling_finds_final_frequency():
    time, values = chirp(3.7e9, 5e6, 8e-9, 20e-9)
    final, excess, time_constant = settling(time, values, 0.0, 4e-9, 20e-9, swing=1.0)
    assert final == pytest.approx(3.7e9, rel=2e-6)
    assert time_constant == pytest.approx(8e-9, rel=0.02)
    assert excess == pytest.approx(5e6 * np.exp(-20e-9 / 8e-9), rel=0.02)

    # a frequency that rises to its final value gives a negative excess
    time, values = chirp(3.7e9, -5e6, 8e-9, 20e-9)
    final, excess, _ = settling(time, values, 0.0, 4e-9, 20e-9, swing=1.0)
    assert final == pytest.approx(3.7e9, rel=2e-6)
    assert excess < 0


def test_settled_frequency_has_no_excess():
    time, values = chirp(3.7e9, 0.0, 8e-9, 20e-9)
    final, excess, time_constant = settling(time, values, 0.0, 4e-9, 20e-9, swing=1.0)
    assert final == pytest.approx(3.7e9, rel=1e-6)
    assert excess == 0.0 and time_constant == float("inf")


def test_settling_refuses_a_frequency_that_does_not_settle():
    # a steady ramp of frequency has equal steps, and a ratio of one has no final value
    time = np.linspace(0, 20e-9, 400000)
    values = np.sin(2 * np.pi * (3.7e9 * time + 0.5 * 1e15 * time**2))
    with pytest.raises(EdgeError, match="does not settle"):
        settling(time, values, 0.0, 4e-9, 20e-9, swing=1.0)
    with pytest.raises(EdgeError):
        settling(time, values, 0.0, 4e-9, 5e-9, swing=1.0)


def test_slopes_of_a_known_triangle():
    time = np.linspace(0, 4e-9, 4001)
    values = np.interp(time, [0, 1e-9, 2e-9, 4e-9], [0.0, 1.2, 1.2, 0.0])
    assert slopes(time, values, 0.6, 0.05, "rise") == pytest.approx([1.2e9], rel=1e-3)
    assert slopes(time, values, 0.6, 0.05, "fall") == pytest.approx([-0.6e9], rel=1e-3)


def test_slopes_refuse_an_edge_short_of_a_bound():
    time = np.linspace(0, 4e-9, 4001)
    values = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.62, 0.0, 1.2, 0.0])
    with pytest.raises(EdgeError, match="bounds"):
        slopes(time, values, 0.6, 0.05, "rise")
    with pytest.raises(EdgeError, match="positive"):
        slopes(time, values, 0.6, 0.0, "rise")
    with pytest.raises(EdgeError, match="direction"):
        slopes(time, values, 0.6, 0.05, "both")
