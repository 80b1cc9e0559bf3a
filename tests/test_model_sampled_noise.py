import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.cycle import LoopModel
from model.linear import LinearError, Loop, sampled
from model.parameters import Density, ParameterError, check, load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"
RATIO = 14 + 52429 / 65536
KVCO = 69e6


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


def test_clock_path_is_white_and_unfiltered(parameters):
    loop = Loop(parameters, RATIO, KVCO)
    offsets = np.array([1e4, 1e6, 1e8])
    levels = loop.noise(offsets)["cml2cmos"]
    assert np.ptp(levels) < 1e-9

    # sigma^2 over the ADC clock's Nyquist band, integrated over 10 kHz to 100 MHz
    edge = parameters.clock_path_edge_s["cml2cmos"]
    expected = edge * math.sqrt((100e6 - 10e3) / (loop.adc_hz / 2))
    assert loop.jitter().rms_s["cml2cmos"] == pytest.approx(expected, rel=0.01)


def test_sampled_sources_follow_their_edge_jitter(parameters):
    white = dataclasses.replace(parameters, divider_noise=None, dtc_noise=None)
    loop = Loop(white, RATIO, KVCO)
    doubled = Loop(dataclasses.replace(white, divider_edge_s=2 * white.divider_edge_s), RATIO, KVCO)
    assert doubled.jitter().rms_s["divider"] == pytest.approx(2 * loop.jitter().rms_s["divider"], rel=1e-9)

    # inside the bandwidth the sampled density is sigma^2 / (fref / 2) at the ADC clock's phase
    level = loop.noise(np.array([1e4]))["dtc"][0]
    phase = (2 * math.pi * loop.adc_hz) ** 2 * white.dtc_edge_s ** 2 / (white.reference_hz / 2)
    assert level == pytest.approx(10 * math.log10(phase / 2), abs=0.05)


def test_sampled_density_keeps_its_slow_part_and_folds_the_rest():
    nyquist = 62.5e6
    frequency = np.logspace(3, 10, 71)
    wide = Density(frequency, np.full(frequency.size, 1e-35))
    slow = Density(frequency, 1e-35 * (1 + 1e6 / frequency))
    offsets = np.array([1e4, 1e6, 3e7])
    # a flat density folds its variance above nyquist in as white
    assert sampled(wide, None, nyquist, offsets) == pytest.approx(1e-35 * (1 + (1e10 - nyquist) / nyquist), rel=1e-3)
    # flicker below nyquist stays where it is
    extra = sampled(slow, None, nyquist, offsets) - sampled(wide, None, nyquist, offsets)
    assert extra == pytest.approx(1e-29 / offsets, rel=1e-3)
    # the spectrum repeats about each multiple of the reference
    assert sampled(slow, None, nyquist, np.array([2 * nyquist - 1e6])) == pytest.approx(
        sampled(slow, None, nyquist, np.array([1e6])), rel=1e-9)
    # a density that ends below nyquist is refused
    with pytest.raises(LinearError):
        sampled(Density(frequency[:40], wide.values[:40]), None, nyquist, offsets[:1])


def test_pfd_jitter_carries_the_sampled_sources(parameters):
    quiet = dataclasses.replace(parameters, reference_edge_s=1e-18, dtc_edge_s=1e-18, divider_edge_s=None,
                                reference_noise=None, dtc_noise=None, divider_noise=None)
    loud = dataclasses.replace(quiet, reference_edge_s=1e-12)
    base = Loop(quiet, RATIO, KVCO).pfd_jitter()
    added = Loop(loud, RATIO, KVCO).pfd_jitter()
    # far above the loop's bandwidth 1 / (1 + G) is one, so nearly the whole sigma reaches the PFD
    assert added ** 2 - base ** 2 == pytest.approx(1e-24, rel=0.1)
    assert Loop(parameters, RATIO, KVCO).pfd_jitter() > base


def test_detector_noise_is_seeded_and_repeats(parameters):
    noisy = dataclasses.replace(parameters, detector_input_noise_s=1e-12)
    band = sorted(parameters.bands)[len(parameters.bands) // 2]
    model = LoopModel(noisy, band, seed=3)
    draws = []
    for k in range(4000):
        model.edge_reference = k * model.period
        draws.append(model.detector_input_noise())
    assert np.std(draws) == pytest.approx(1e-12, rel=0.05)
    model.edge_reference = 17 * model.period
    assert model.detector_input_noise() == draws[17]
    again = LoopModel(noisy, band, seed=3)
    again.edge_reference = 17 * again.period
    assert again.detector_input_noise() == draws[17]

    quiet = LoopModel(parameters, band)
    quiet.edge_reference = 17 * quiet.period
    assert quiet.detector_input_noise() == 0.0


def test_edge_jitter_entries_are_checked():
    data = json.loads(CASE.read_text())
    data["adc_clock_path"]["cml_div2"]["rms_s"] = -1e-15
    with pytest.raises(ParameterError):
        check(data)
    data = json.loads(CASE.read_text())
    del data["divider"]["rms_s"]
    with pytest.raises(ParameterError):
        check(data)
    data = json.loads(CASE.read_text())
    data["detector"]["input_noise_rms_s"] = "wide"
    with pytest.raises(ParameterError):
        check(data)


def test_worst_pfd_jitter_covers_every_share_end_and_trim(parameters):
    from model.detector_noise import worst_pfd_jitter
    from model.run import band_shares, end_channel

    worst = worst_pfd_jitter(parameters)
    code, low, high = band_shares(parameters)[0]
    nint, fraction = end_channel(low, high, "low", parameters.reference_hz)
    ratio = nint + fraction / 65536
    control = parameters.bands[code].control(ratio * parameters.reference_hz)
    one = Loop(parameters, ratio, parameters.bands[code].gain(control), 3, control).pfd_jitter()
    assert worst >= one > 0
