import numpy as np
import pytest

from measure.lock import (LockError, count_errors, cycle_charges, cycle_counts, lock_error, phase_errors,
                          wrong_sign_cycles)

REF = 8e-9
CLOCK = 1 / 1.85e9


def divider_edges(moduli, delay=40e-12, first=3):
    indices = first + np.concatenate(([0], np.cumsum(moduli)))
    return indices * CLOCK + delay


def test_phase_error_sign_and_size():
    ref = np.arange(20) * REF
    assert phase_errors(ref, ref + 50e-12) == pytest.approx(np.full(20, 50e-12))
    assert phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(20, -30e-12))


def test_phase_error_pairs_nearest_edge():
    ref = np.arange(6) * REF + REF
    div = np.sort(np.concatenate((ref + 1e-9, ref - 2e-9)))
    assert phase_errors(ref, div) == pytest.approx(np.full(6, 1e-9))
    div = np.sort(np.concatenate((ref - 1e-9, ref + 2e-9)))
    assert phase_errors(ref, div) == pytest.approx(np.full(6, -1e-9))


def test_lock_error_picks_largest_in_both_orders():
    errors = np.full(40, 5e-12)
    errors[20] = 30e-12
    errors[30] = -70e-12
    assert lock_error(errors) == pytest.approx(70e-12)
    errors[20], errors[30] = errors[30], errors[20]
    assert lock_error(errors) == pytest.approx(70e-12)


def test_lock_error_looks_at_last_cycles_only():
    errors = np.full(40, 5e-12)
    errors[7] = 1e-9
    assert lock_error(errors) == pytest.approx(5e-12)
    assert lock_error(errors, last=33) == pytest.approx(1e-9)
    with pytest.raises(LockError):
        lock_error(errors[:31])


def test_count_errors_known_moduli():
    moduli = [14, 15, 16, 15, 14, 16, 15]
    div = divider_edges(moduli)
    clock = np.arange(200) * CLOCK
    assert list(cycle_counts(clock, div)) == moduli
    assert count_errors(clock, div, moduli) == 0

    wrong = list(moduli)
    wrong[3] = 16
    assert count_errors(clock, div, wrong) == 1
    swapped = [15, 14] + moduli[2:]
    assert count_errors(clock, div, swapped) == 2


def test_count_errors_bad_inputs_fail():
    moduli = [14, 15, 16]
    div = divider_edges(moduli)
    clock = np.arange(200) * CLOCK
    with pytest.raises(LockError):
        count_errors(clock, div, moduli[:-1])
    with pytest.raises(LockError):
        count_errors(clock[clock < div[-1] - CLOCK], div, moduli)
    with pytest.raises(LockError):
        count_errors(clock, div[:1], [])
    with pytest.raises(LockError):
        count_errors(clock, div[::-1], moduli)


def test_wrong_sign_cycles():
    errors = np.array([20e-12, -20e-12, 20e-12, -20e-12, 1e-12, 20e-12])
    right = np.array([1e-15, -1e-15, 2e-15, -2e-15, -1e-15, 3e-15])
    assert wrong_sign_cycles(right, errors) == 1
    assert wrong_sign_cycles(right, errors, dead_band=2e-12) == 0
    assert wrong_sign_cycles(-right, errors, dead_band=2e-12) == 5

    zero = right.copy()
    zero[2] = 0.0
    assert wrong_sign_cycles(zero, errors, dead_band=2e-12) == 1
    assert wrong_sign_cycles(np.zeros(3), np.zeros(3)) == 0


def test_wrong_sign_bad_inputs_fail():
    with pytest.raises(LockError):
        wrong_sign_cycles([1.0, 2.0], [1.0])
    with pytest.raises(LockError):
        wrong_sign_cycles([], [])
    with pytest.raises(LockError):
        wrong_sign_cycles([1.0], [1.0], dead_band=-1.0)
    with pytest.raises(LockError):
        phase_errors([], [1.0])


def pump_current(ref, errors, amplitude, time):
    current = np.zeros_like(time)
    for edge, error in zip(ref, errors):
        start = edge + min(error, 0.0)
        stop = edge + max(error, 0.0)
        current[(time >= start) & (time < stop)] = amplitude * np.sign(error)
    return current


def test_cycle_charges_follow_the_error():
    ref = REF * np.arange(1, 9)
    errors = np.array([50e-12, -50e-12, 100e-12, -20e-12, 0.0, 30e-12, -60e-12, 10e-12])
    time = np.arange(0, 10 * REF, 1e-12)
    current = pump_current(ref, errors, 100e-6, time)
    charges = cycle_charges(time, current, ref)
    assert charges == pytest.approx(100e-6 * errors, abs=1.5e-12 * 100e-6)

    measured = phase_errors(ref, ref + errors)
    assert wrong_sign_cycles(charges, measured, dead_band=1e-12) == 0
    assert wrong_sign_cycles(-charges, measured, dead_band=1e-12) == 7


def test_cycle_charges_bad_inputs_fail():
    ref = REF * np.arange(1, 5)
    time = np.linspace(0, 6 * REF, 601)
    with pytest.raises(LockError):
        cycle_charges(time, np.zeros(600), ref)
    with pytest.raises(LockError):
        cycle_charges(time[time < 4.2 * REF], np.zeros(np.count_nonzero(time < 4.2 * REF)), ref)
    with pytest.raises(LockError):
        cycle_charges(time, np.zeros(601), ref[:1])


def test_cycle_charges_with_a_short_lead_keep_each_pulse():
    ref = REF * np.arange(0.2, 8.2)
    errors = np.array([-150e-12, 80e-12, 100e-12, -20e-12, 0.0, 30e-12, -60e-12, 10e-12])
    time = np.arange(0, 9.5 * REF, 1e-12)
    current = pump_current(ref, errors, 200e-6, time)
    charges = cycle_charges(time, current, ref, before=1e-9)
    assert charges == pytest.approx(200e-6 * errors, abs=1.5e-12 * 200e-6)
    with pytest.raises(LockError):
        cycle_charges(time, current, ref, before=2 * REF)
