import numpy as np
import pytest

from measure.power import PowerError, average_power

TIME = np.linspace(0, 1e-6, 1001)


def test_constant_supply():
    assert average_power(TIME, [(1.2, np.full(TIME.shape, 10e-3))]) == pytest.approx(12e-3)


def test_supplies_add():
    supplies = [(1.2, np.full(TIME.shape, 10e-3)), (np.full(TIME.shape, 1.14), 20e-3)]
    assert average_power(TIME, supplies) == pytest.approx(12e-3 + 22.8e-3)


def test_window_over_current_step():
    current = np.where(TIME >= 0.5e-6, 10e-3, 0.0)
    assert average_power(TIME, [(1.2, current)], 0.25e-6, 0.75e-6) == pytest.approx(6e-3, rel=3e-3)
    assert average_power(TIME, [(1.2, current)], 0.6e-6, 0.9e-6) == pytest.approx(12e-3)
    assert average_power(TIME, [(1.2, current)], 0.1e-6, 0.4e-6) == pytest.approx(0.0, abs=1e-12)


def test_ripple_averages_out():
    current = 5e-3 + 4e-3 * np.sin(2 * np.pi * 125e6 * TIME)
    assert average_power(TIME, [(1.2, current)]) == pytest.approx(6e-3, rel=1e-3)


def test_source_branch_sign_fails():
    branch = np.full(TIME.shape, -10e-3)
    with pytest.raises(PowerError):
        average_power(TIME, [(1.2, branch)])
    assert average_power(TIME, [(1.2, -branch)]) == pytest.approx(12e-3)


def test_bad_inputs_fail():
    with pytest.raises(PowerError):
        average_power(TIME, [])
    with pytest.raises(PowerError):
        average_power(TIME, [(1.2, np.ones(10))])
    with pytest.raises(PowerError):
        average_power(TIME, [(1.2, 1e-3)], 0.5e-6, 2e-6)
    with pytest.raises(PowerError):
        average_power(TIME, [(1.2, 1e-3)], 0.5e-6, 0.5e-6)
    with pytest.raises(PowerError):
        average_power(TIME, [1.2])
    current = np.full(TIME.shape, 1e-3)
    current[4] = np.inf
    with pytest.raises(PowerError):
        average_power(TIME, [(1.2, current)])
