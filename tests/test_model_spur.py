import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from measure.spur import SpurError, worst_spur
from model import driver, run
from model.parameters import load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"
REFERENCE_HZ = 125e6


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


def test_tone_level_in_the_record_the_sweep_uses():
    edges = np.arange(run.SPUR_RECORD)
    spur = 0.01 * np.sin(2 * np.pi * (REFERENCE_HZ / 256) / REFERENCE_HZ * edges)
    drift = 0.05 * np.sin(2 * np.pi * 150e3 / REFERENCE_HZ * edges + 0.3)
    offset, level = worst_spur(spur + drift, REFERENCE_HZ, run.SPUR_MIN_OFFSET_HZ)
    assert offset == pytest.approx(REFERENCE_HZ / 256, rel=0.02)
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_short_record_fails():
    with pytest.raises(SpurError):
        worst_spur(np.zeros(1024), REFERENCE_HZ, run.SPUR_MIN_OFFSET_HZ)


def test_worst_spur_both_orders():
    low, high = ((15, 256), (1e6, -52.0)), ((14, 32768), (62.5e6, -40.0))
    assert run.worst_spur_of(dict([low, high]))[0] == (14, 32768)
    assert run.worst_spur_of(dict([high, low]))[0] == (14, 32768)


def test_spur_channels_stay_in_range():
    channels = run.spur_channels()
    ratios = [nint + word / 65536 for nint, word in channels]
    assert min(ratios) >= 14.40 and max(ratios) <= 15.12
    assert (15, 256) in channels and (14, 65280) in channels and (14, 32768) in channels
    assert len(run.SPUR_FRACTIONS) >= 32
    assert min(run.SPUR_FRACTIONS) == 1 / 256 and max(run.SPUR_FRACTIONS) == 1 / 2


def spur(parameters, inl_scale):
    inl = parameters.dtc_inl_s * inl_scale
    line = parameters.dtc_delay_s - parameters.dtc_inl_s
    scaled = dataclasses.replace(parameters, dtc_delay_s=line + inl, dtc_inl_s=inl)
    gain = driver.true_gain(parameters, (15 + 1 / 256) * REFERENCE_HZ)
    phase = driver.fractional_phase(scaled, 15, 256, gain, run.SPUR_SETTLE, run.SPUR_RECORD)
    return worst_spur(phase, REFERENCE_HZ, run.SPUR_MIN_OFFSET_HZ)


def test_inl_spur_scales_with_the_inl(parameters):
    offset, once = spur(parameters, 1.0)
    _, twice = spur(parameters, 2.0)
    _, none = spur(parameters, 0.0)
    assert offset == pytest.approx(REFERENCE_HZ / 256, rel=0.02)
    assert twice - once == pytest.approx(6.02, abs=0.7)
    assert none < once - 12
