import json
from pathlib import Path

import numpy as np
import pytest

from model import run
from model.linear import Loop
from model.parameters import ParameterError, check, load

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "parameters_tt.json"
RATIO = 14.8


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


# current by trim code

def test_trim_scale_of_the_units(parameters):
    # 4, 5, 7, 8, 10, 11, 13 and 14 units, the charge curve at code 3
    assert parameters.pump_trim_code == 3
    assert parameters.trim_scale(3) == pytest.approx(1.0, rel=1e-12)
    assert parameters.trim_scale(0) == pytest.approx(0.5, rel=1e-12)
    assert parameters.trim_scale(1) == pytest.approx(0.625, rel=1e-12)
    assert parameters.trim_scale(7) == pytest.approx(1.75, rel=1e-12)


def test_trim_scale_from_another_curve_code_and_unequal_directions(data):
    data["pump"]["trim_code"] = 5
    data["pump"]["current_by_trim"]["up_a"] = [100e-6, 120e-6, 170e-6, 190e-6, 240e-6, 260e-6, 310e-6, 330e-6]
    data["pump"]["current_by_trim"]["down_a"] = [104e-6, 130e-6, 180e-6, 210e-6, 260e-6, 290e-6, 340e-6, 370e-6]
    parameters = check(data)
    assert parameters.trim_scale(0) == pytest.approx(102 / 275, rel=1e-12)
    assert parameters.trim_scale(7) == pytest.approx(350 / 275, rel=1e-12)


@pytest.mark.parametrize("code", [-1, 8, True, 2.0, None])
def test_trim_scale_refuses_a_code_outside(parameters, code):
    with pytest.raises(ParameterError):
        parameters.trim_scale(code)


@pytest.mark.parametrize("key", ["current_by_trim", "trim_code"])
def test_missing_trim_key_fails(data, key):
    del data["pump"][key]
    with pytest.raises(ParameterError):
        check(data)


@pytest.mark.parametrize("key", ["up_a", "down_a"])
def test_missing_trim_direction_fails(data, key):
    del data["pump"]["current_by_trim"][key]
    with pytest.raises(ParameterError):
        check(data)


def test_step_parameters_may_leave_the_trim_currents_out(data):
    data["purpose"] = "step"
    del data["pump"]["current_by_trim"]
    parameters = check(data)
    with pytest.raises(ParameterError):
        parameters.trim_scale(3)


@pytest.mark.parametrize("damage", ["short", "text", "falling", "negative", "nan", "code", "code_text", "code_real",
                                    "list"])
def test_garbled_trim_currents_fail(data, damage):
    section = data["pump"]["current_by_trim"]
    if damage == "short":
        section["up_a"] = section["up_a"][:7]
    elif damage == "text":
        section["down_a"][2] = "175u"
    elif damage == "falling":
        section["up_a"][4], section["up_a"][5] = section["up_a"][5], section["up_a"][4]
        section["down_a"][4], section["down_a"][5] = section["down_a"][5], section["down_a"][4]
    elif damage == "negative":
        section["down_a"][0] = -100e-6
    elif damage == "nan":
        section["up_a"][6] = float("nan")
    elif damage == "code":
        data["pump"]["trim_code"] = 8
    elif damage == "code_text":
        data["pump"]["trim_code"] = "3"
    elif damage == "code_real":
        data["pump"]["trim_code"] = 3.0
    elif damage == "list":
        data["pump"]["current_by_trim"] = section["up_a"]
    with pytest.raises((ParameterError, ValueError)):
        check(data)


# loop at a trim code

def test_loop_scales_the_pump_gain(parameters):
    assert Loop(parameters, RATIO, 69e6, 7).pump == pytest.approx(1.75 * parameters.pump_gain_a, rel=1e-12)
    assert Loop(parameters, RATIO, 69e6, 0).pump == pytest.approx(0.5 * parameters.pump_gain_a, rel=1e-12)
    assert Loop(parameters, RATIO, 69e6).pump == pytest.approx(parameters.pump_gain_a, rel=1e-12)
    assert Loop(parameters, RATIO, 69e6, 0).bandwidth() < Loop(parameters, RATIO, 69e6, 7).bandwidth()


def test_pump_noise_follows_the_current(parameters):
    # far outside the loop the error transfer is one, so the pump's level moves by the current ratio alone
    far = np.array([60e6])
    middle = Loop(parameters, RATIO, 69e6, 3).noise(far)["pump"][0]
    high = Loop(parameters, RATIO, 69e6, 7).noise(far)["pump"][0]
    assert high - middle == pytest.approx(10 * np.log10(1.75), abs=0.05)


# the ideal trim, an analysis

def test_ideal_trim_takes_the_widest_margin(parameters):
    steep, flat = run.ideal_trim(parameters, RATIO, 69e6, 0.6), run.ideal_trim(parameters, RATIO, 35e6, 0.6)
    assert steep < flat
    for kvco, chosen in ((69e6, steep), (35e6, flat)):
        best = run.margin(Loop(parameters, RATIO, kvco, chosen).bandwidth())
        for trim in range(8):
            loop = Loop(parameters, RATIO, kvco, trim)
            if loop.peaking() <= run.PEAKING_LIMIT_DB:
                assert run.margin(loop.bandwidth()) <= best


def test_margin_both_sides():
    assert run.margin(1.5e6) == pytest.approx(np.log(4 / 3))
    assert run.margin(1.2e6) == pytest.approx(np.log(1.2))
    assert run.margin(1.8e6) == pytest.approx(np.log(2 / 1.8))
    assert run.margin(0.9e6) < 0 and run.margin(2.2e6) < 0
