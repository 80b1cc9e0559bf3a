import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.cycle import CycleError, LoopModel
from model.linear import LinearError, Loop
from model.parameters import ParameterError, check, load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def test_case_loads():
    parameters = load(CASE)
    assert parameters.filter.r1 == pytest.approx(7.27e3, rel=1e-4)
    assert parameters.filter.c1 == pytest.approx(137.3e-12, rel=1e-4)
    assert parameters.pump_gain_a == pytest.approx(200e-6, rel=1e-9)
    assert parameters.dtc_delay_s.size == 256
    assert parameters.static_offset(0.775) == pytest.approx(1.75e-12, rel=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "parameters.json")


def test_truncated_file(tmp_path):
    text = CASE.read_text()
    target = tmp_path / "parameters.json"
    target.write_text(text[: len(text) // 2])
    with pytest.raises(ParameterError):
        load(target)


@pytest.mark.parametrize("path", [("pump", "current_a"), ("dtc", "delay_s"), ("filter", "transimpedance_im"),
                                  ("oscillator", "bands"), ("detector", "trim_step_s"), ("reference_hz",),
                                  ("pump", "noise"), ("reference",), ("seed",)])
def test_missing_key(data, path):
    section = data
    for key in path[:-1]:
        section = section[key]
    del section[path[-1]]
    with pytest.raises(ParameterError):
        check(data)


def test_garbled_values(data):
    broken = json.loads(json.dumps(data))
    broken["pump"]["up_a"] = "201u"
    with pytest.raises(ParameterError):
        check(broken)
    broken = json.loads(json.dumps(data))
    broken["dtc"]["delay_s"] = broken["dtc"]["delay_s"][:255]
    with pytest.raises(ParameterError):
        check(broken)
    broken = json.loads(json.dumps(data))
    broken["filter"]["noise_v2_hz"][3] = math.nan
    with pytest.raises((ParameterError, ValueError)):
        check(broken)
    broken = json.loads(json.dumps(data))
    broken["oscillator"]["lowpower"] = True
    with pytest.raises(ParameterError):
        check(broken)


def test_transimpedance_that_no_filter_fits(data):
    rng = np.random.default_rng(3)
    data["filter"]["transimpedance_re"] = (np.asarray(data["filter"]["transimpedance_re"])
                                           * rng.uniform(0.3, 3, 61)).tolist()
    with pytest.raises(ParameterError, match="fit"):
        check(data)


def test_noise_outside_its_range(data):
    parameters = check(data)
    with pytest.raises(ParameterError):
        parameters.reference_noise.at([1e2, 1e4])


def test_mismatch_sample_carries_no_noise(data):
    data["seed"] = 3
    data["pump"]["noise"] = None
    del data["reference"]
    data["detector"]["trim_step_s"] = None
    data["detector"]["jitter_rms_s"] = None
    data["dtc"]["jitter_s2_hz"] = None
    parameters = check(data)
    assert parameters.sample
    with pytest.raises(LinearError):
        Loop(parameters, 14.8, 69e6).jitter()
    model = LoopModel(parameters, 7)
    model.next_divider_edge(15, 0)
    with pytest.raises(CycleError):
        model.early(32)


def test_divider_noise_may_be_absent(data):
    del data["divider"]
    parameters = check(data)
    assert parameters.divider_noise is None
    assert "divider" not in Loop(parameters, 14.8, 69e6).jitter().rms_s
    data["seed"] = "three"
    with pytest.raises(ParameterError):
        check(data)
