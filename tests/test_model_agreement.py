import math
from pathlib import Path

import numpy as np
import pytest

from model import agreement
from model.agreement import AgreementError
from model.parameters import load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"


def test_normalise():
    k = np.arange(151)
    errors = 200e-12 * np.exp(-k / 5) + 3e-12
    assert agreement.normalise(errors) == pytest.approx(np.exp(-k / 5), abs=1e-6)
    assert agreement.normalise(-errors) == pytest.approx(np.exp(-k / 5), abs=1e-6)


def test_compare_known_case():
    model = np.array([1.0, 0.5, 0.25, 0.1, 0.0])
    measured = np.array([1.0, 0.6, 0.25, 0.05, 0.08])
    result = agreement.compare(model, measured)
    assert result.share_of_step == pytest.approx(0.1)
    assert result.mismatch_pct == pytest.approx(10.0)
    assert agreement.compare(measured, model).mismatch_pct == pytest.approx(10.0)


def test_near_lock_gain_check():
    parameters = load(CASE)
    checks = agreement.gain_check(parameters, 14, 52429, 100e-12, 76)
    assert set(checks) == {0.8, 1.2}
    for check in checks.values():
        assert 2 < check.mismatch_pct < 6
    moved = agreement.near_lock_gain(parameters, 1.2)
    assert moved.pump_gain_a == pytest.approx(1.2 * parameters.pump_gain_a, rel=1e-12)
    assert moved.pump_current_a == parameters.pump_current_a


def test_scaled_pump_moves_every_current():
    parameters = load(CASE)
    moved = agreement.scaled_pump(parameters, 0.8)
    for name in ("pump_gain_a", "pump_current_a", "pump_up_a", "pump_down_a"):
        assert getattr(moved, name) == pytest.approx(0.8 * getattr(parameters, name), rel=1e-12)
    assert moved.pump_reset_s == parameters.pump_reset_s


def test_same_model_agrees():
    parameters = load(CASE)
    response = agreement.model_response(parameters, 14, 52429, 200e-12, 151)
    assert agreement.compare(response, response).mismatch_pct == 0


def test_bad_responses():
    with pytest.raises(AgreementError):
        agreement.normalise(np.full(40, 1e-12))
    with pytest.raises(AgreementError):
        agreement.normalise(np.ones(100) * 2e-12)
    broken = 200e-12 * np.exp(-np.arange(151) / 10)
    broken[50] = math.nan
    with pytest.raises(AgreementError):
        agreement.normalise(broken)
    with pytest.raises(AgreementError):
        agreement.compare(np.ones(10), np.ones(9))


def write_response(path, times, errors):
    lines = ["time_s,phase_error_s,vctrl_v"] + [f"{float(t)!r},{float(e)!r},0.6" for t, e in zip(times, errors)]
    path.write_text("\n".join(lines) + "\n")


def test_measured_response_from_file(tmp_path):
    parameters = load(CASE)
    run = agreement.driver.run(parameters, 14, 52429, 76, start_error_s=100e-12)
    path = tmp_path / "step_response.csv"
    write_response(path, run.reference_s - run.reference_s[0], run.error_s)
    times, errors = agreement.read_step_response(path)
    assert agreement.step_mismatch(parameters, 14, 52429, errors).mismatch_pct < 1e-6

    fast = agreement.driver.run(agreement.scaled_pump(parameters, 2.0), 14, 52429, 76, start_error_s=100e-12)
    assert agreement.step_mismatch(parameters, 14, 52429, fast.error_s).mismatch_pct > 20


def test_bad_response_files(tmp_path):
    path = tmp_path / "step_response.csv"
    with pytest.raises(AgreementError):
        agreement.read_step_response(path)
    write_response(path, np.arange(100) * 8e-9, 200e-12 * np.exp(-np.arange(100) / 5))
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(AgreementError):
        agreement.read_step_response(path)
    path.write_text(text.replace("time_s", "t"))
    with pytest.raises(AgreementError):
        agreement.read_step_response(path)
    path.write_text(text.replace("8e-09", "8e-09x", 1))
    with pytest.raises(AgreementError):
        agreement.read_step_response(path)


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_fitted_gain_finds_a_scaled_pump(scale):
    parameters = load(CASE)
    run = agreement.driver.run(agreement.near_lock_gain(parameters, scale), 14, 52429, 76, start_error_s=100e-12)
    assert agreement.fitted_gain(parameters, 14, 52429, run.error_s) == pytest.approx(scale, rel=1e-2)


def test_fitted_gain_outside_its_range():
    parameters = load(CASE)
    run = agreement.driver.run(agreement.near_lock_gain(parameters, 3.0), 14, 52429, 76, start_error_s=100e-12)
    with pytest.raises(AgreementError):
        agreement.fitted_gain(parameters, 14, 52429, run.error_s)
