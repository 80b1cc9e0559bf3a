import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import driver, run
from model.filter import LoopFilter
from model.cycle import LoopModel
from model.linear import Loop
from model.parameters import Density, load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"
RATIO = 14 + 52429 / 65536


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


def second_order(parameters, zeta, natural_hz):
    """A loop whose filter is R1 and C1 alone, so H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    gain = parameters.pump_gain_a * 60e6 / RATIO
    omega = 2 * math.pi * natural_hz
    c1 = gain / omega ** 2
    r1 = 2 * zeta * omega / gain
    tiny = LoopFilter(r1=r1, c1=c1, c2=1e-21, r3=1e-6, c3=1e-21)
    return Loop(dataclasses.replace(parameters, filter=tiny), RATIO, 60e6)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_second_order_bandwidth_and_peaking(parameters, zeta):
    natural = 0.8e6
    loop = second_order(parameters, zeta, natural)
    b = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(b + math.sqrt(b ** 2 + 1))
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-4)

    x = np.logspace(-3, 2, 200001)
    analytic = np.abs((2j * zeta * x + 1) / (1 - x ** 2 + 2j * zeta * x))
    assert loop.peaking() == pytest.approx(20 * np.log10(analytic.max()), abs=2e-3)


@pytest.mark.parametrize("zeta", [0.707, 2.0])
def test_peaking_closed_form(parameters, zeta):
    # the peak of |H| lies at x^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    assert second_order(parameters, zeta, 1e6).peaking() == pytest.approx(10 * math.log10(peak), abs=1e-3)
    if zeta == 0.707:
        assert 10 * math.log10(peak) == pytest.approx(2.1, abs=0.02)


def test_dtc_quantization_level(parameters):
    loop = Loop(parameters, RATIO, 69e6)
    offsets = np.array([1e4, 125e6 / 6, 10e6])
    levels = loop.noise(offsets)["dtc_quantization"]
    step = parameters.dtc_step_s
    white = (2 * math.pi * loop.adc_hz) ** 2 * step ** 2 / 12 / 62.5e6 * np.abs(loop.closed_loop(offsets)) ** 2
    # first-order shaping: (2 pi f / fref)^2 near dc, and exactly 1 at fref / 6
    assert levels[0] == pytest.approx(10 * math.log10(white[0] * (2 * math.pi * 1e4 / 125e6) ** 2 / 2), abs=0.01)
    assert levels[1] == pytest.approx(10 * math.log10(white[1] / 2), abs=0.01)
    assert levels[2] == pytest.approx(10 * math.log10(white[2] * 4 * math.sin(math.pi * 0.08) ** 2 / 2), abs=0.01)


def test_oscillator_passes_far_outside_the_loop(parameters):
    loop = Loop(parameters, RATIO, 69e6)
    level = loop.noise(np.array([1e8]))["oscillator"][0]
    # -154 dBc/Hz at the tank at 100 MHz, 6.02 dB lower at the ADC clock
    assert level == pytest.approx(-154 - 6.02, abs=0.05)


@pytest.mark.parametrize("zeta", [0.7, 1.5])
def test_white_source_jitter(parameters, zeta):
    # white time noise through the closed loop integrates over its noise bandwidth, wn (zeta + 1 / (4 zeta)) / 2;
    # a reference sampled once a period with a per-edge sigma is white at sigma^2 / (fref / 2)
    natural = 1e6
    density = 1e-30
    edge = math.sqrt(density * parameters.reference_hz / 2)
    loop = second_order(dataclasses.replace(parameters, reference_edge_s=edge, reference_noise=None), zeta, natural)
    omega = 2 * math.pi * natural
    bandwidth = omega * (zeta + 1 / (4 * zeta)) / 2
    tail = (2 * zeta * omega) ** 2 / (4 * math.pi ** 2 * 1e8)
    expected = math.sqrt(density * (bandwidth - 1e4 - tail))
    jitter = loop.jitter()
    assert jitter.rms_s["reference"] == pytest.approx(expected, rel=0.01)
    # a flat density to 1 GHz with the same per-edge variance folds into the same white level
    level = density * parameters.reference_hz / 2 / (1e9 - 1e3)
    flat = Density(np.array([1e3, 1e9]), np.array([level, level]))
    same = second_order(dataclasses.replace(parameters, reference_edge_s=edge, reference_noise=flat), zeta, natural)
    assert same.jitter().rms_s["reference"] == pytest.approx(expected, rel=0.01)
    assert jitter.total_s == pytest.approx(math.sqrt(sum(v ** 2 for v in jitter.rms_s.values())), rel=1e-12)


def test_step_error_ends(parameters):
    loop = Loop(parameters, RATIO, 69e6)
    response = loop.step_error([0.0, 20e-6])
    assert response[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(response[1]) < 1e-6


def test_cycle_model_follows_linear_step(parameters):
    band, control = driver.channel(parameters, RATIO)
    kvco = parameters.bands[band].gain(control)
    step = 20e-12
    stepped = driver.run(parameters, 14, 52429, 151, start_error_s=step)
    still = driver.run(parameters, 14, 52429, 151, start_error_s=0.0)
    response = (stepped.error_s - still.error_s) / step
    times = stepped.reference_s - stepped.reference_s[0]
    # a sampled error sees each cycle's charge at its start, half a period ahead of the continuous loop
    linear = Loop(parameters, RATIO, kvco, None, control).step_error(times + 4e-9)
    assert np.max(np.abs(response - linear)) < 0.02
    halved = Loop(parameters, RATIO, kvco / 2, None, control).step_error(times + 4e-9)
    assert np.max(np.abs(response - halved)) > 0.1


def test_worst_bandwidth_both_orders():
    assert run.worst_bandwidth([1.5e6, 0.95e6, 1.2e6]) == 0.95e6
    assert run.worst_bandwidth([0.95e6, 1.5e6, 1.2e6]) == 0.95e6
    assert run.worst_bandwidth([1.3e6, 2.05e6, 1.05e6]) == 2.05e6
    assert run.worst_bandwidth([2.05e6, 1.3e6, 1.05e6]) == 2.05e6
    assert run.worst_bandwidth([1.1e6, 1.6e6]) == 1.1e6
    assert run.worst_bandwidth([1.6e6, 1.95e6]) == 1.95e6


def test_noisiest_and_most_peaked_channel_both_orders():
    class Channel:
        def __init__(self, total, peaking):
            self.jitter = type("Jitter", (), {"total_s": total})()
            self.peaking = peaking
    quiet, loud = Channel(0.3e-12, 1.2), Channel(0.9e-12, 0.4)
    assert run.noisiest([quiet, loud]) is loud
    assert run.noisiest([loud, quiet]) is loud
    assert run.highest_peaking([quiet, loud]) is quiet
    assert run.highest_peaking([loud, quiet]) is quiet


def test_band_shares_cover_the_range(parameters):
    shares = run.band_shares(parameters)
    ends = sorted((low, high) for _, low, high in shares)
    assert ends[0][0] == 1.80e9 and ends[-1][1] == 1.89e9
    assert all(0 < b[0] - a[1] <= run.SHARE_RESOLUTION_HZ for a, b in zip(ends, ends[1:]))


def test_reference_jitter_through_both_models(parameters):
    # white reference jitter of 1 ps: the cycle model's ADC clock against the linear low-pass
    ratio = 15.0
    band, control = driver.channel(parameters, ratio)
    frequency = parameters.bands[band].frequency(control)
    sigma = 1e-12
    model = LoopModel(parameters, band, control_v=control, reference_jitter_s=sigma, seed=5,
                      reference_start_s=8e-9, divider_phase=15 - 8e-9 * frequency)
    for _ in range(8192 + 512):
        model.next_divider_edge(15, 0)
    _, phases = model.recorded_phases()
    adc_hz = ratio * parameters.reference_hz
    timing = (phases - ratio * np.arange(phases.size)) / adc_hz - model.jitter[:phases.size]
    measured = float(np.std(timing[512:]))

    offsets = np.logspace(0, math.log10(62.5e6), 20001)
    passed = np.abs(Loop(parameters, ratio, parameters.bands[band].gain(control)).closed_loop(offsets)) ** 2
    expected = math.sqrt(2 * sigma ** 2 / parameters.reference_hz * np.trapezoid(passed, offsets))
    assert measured == pytest.approx(expected, rel=0.1)
    assert 0.1 < expected / sigma < 0.4
