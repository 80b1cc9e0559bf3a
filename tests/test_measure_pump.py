import numpy as np
import pytest

from measure.pump import PumpError, pulse_widths, value_at, zero_crossing


def charge_curve(errors, up=210e-6, down=190e-6, reset=150e-12, skew=0.0):
    """Net charge of an ideal tri-state pump whose edges coincide at skew."""
    late = np.maximum(np.asarray(errors) - skew, 0)
    early = np.maximum(skew - np.asarray(errors), 0)
    return up * (reset + late) - down * (reset + early)


def test_zero_crossing_of_a_known_pump():
    errors = np.arange(-60, 61, 10) * 1e-12
    offset, slope = zero_crossing(errors, charge_curve(errors))

    # the up current's excess over the reset pulse is cancelled by an early divider
    assert offset == pytest.approx(-20e-6 * 150e-12 / 190e-6, abs=0.05e-12)
    assert slope == pytest.approx(190e-6, rel=1e-3)


def test_zero_crossing_keeps_its_sign_and_ignores_order():
    errors = np.array([0, 10, -10, 20, -20, 30, -30, 40, -40]) * 1e-12
    late, late_slope = zero_crossing(errors, charge_curve(errors, up=190e-6, down=210e-6, skew=3e-12))
    early, _ = zero_crossing(errors[::-1], charge_curve(errors[::-1], skew=3e-12))
    assert late == pytest.approx(3e-12 + 20e-6 * 150e-12 / 190e-6, abs=0.05e-12)
    assert late_slope == pytest.approx(190e-6, rel=1e-3)
    assert early == pytest.approx(3e-12 - 20e-6 * 150e-12 / 190e-6, abs=0.05e-12)


def test_zero_crossing_refuses_a_falling_or_missing_crossing():
    errors = np.arange(-30, 31, 10) * 1e-12
    with pytest.raises(PumpError, match="negative to positive"):
        zero_crossing(errors, -charge_curve(errors))
    with pytest.raises(PumpError, match="negative to positive"):
        zero_crossing(errors, charge_curve(errors) + 1e-14)
    folded = charge_curve(errors)
    folded[3:] = -folded[3:] + 2 * folded[-1]
    with pytest.raises(PumpError, match="rise"):
        zero_crossing(errors, folded)


def test_zero_crossing_refuses_garbled_input():
    errors = np.arange(-30, 31, 10) * 1e-12
    with pytest.raises(PumpError):
        zero_crossing(errors[:-1], charge_curve(errors))
    with pytest.raises(PumpError, match="not finite"):
        zero_crossing(errors, np.where(errors == 0, np.nan, charge_curve(errors)))
    with pytest.raises(PumpError, match="repeat"):
        zero_crossing(np.zeros(7), charge_curve(errors))
    with pytest.raises(PumpError, match="at least"):
        zero_crossing(errors[:3], charge_curve(errors[:3]))


def test_value_at_interpolates_inside_only():
    assert value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    assert value_at([2.0, 0.0], [3.0, 1.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(PumpError, match="outside"):
        value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def pulses(starts, widths, stop, points=20001):
    time = np.linspace(0, stop, points)
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        values[(time >= start) & (time < start + width)] = 1.2
    return time, values


def test_pulse_widths_of_known_pulses():
    time, values = pulses([1e-9, 9e-9], [150e-12, 300e-12], 16e-9)
    widths = pulse_widths(time, values, 0.6, [0.0, 8e-9], [4e-9, 12e-9])
    assert widths == pytest.approx([150e-12, 300e-12], abs=2e-12)
    assert pulse_widths(time, values, 0.6, [4e-9], [8e-9]) == pytest.approx([0.0])


def test_pulse_widths_refuse_a_window_that_cuts_a_pulse_or_holds_two():
    time, values = pulses([1e-9, 2e-9], [150e-12, 150e-12], 8e-9)
    with pytest.raises(PumpError, match="opens or closes high"):
        pulse_widths(time, values, 0.6, [1.05e-9], [4e-9])
    with pytest.raises(PumpError, match="pulses"):
        pulse_widths(time, values, 0.6, [0.0], [4e-9])
    with pytest.raises(PumpError, match="no samples"):
        pulse_widths(time, values, 0.6, [9e-9], [10e-9])
    with pytest.raises(PumpError, match="same shape"):
        pulse_widths(time[:-1], values, 0.6, [0.0], [4e-9])
