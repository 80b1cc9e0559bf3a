import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import driver
from model.cycle import CycleError, LoopModel
from model.parameters import load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"
PERIOD = 8e-9


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


def test_free_running_divider(parameters):
    # pump held off: every divider period is exactly modulus ADC cycles at the curve's frequency
    model = LoopModel(parameters, 7, control_v=0.6)
    model.reset_pfd(True)
    frequency = model.adc_frequency()
    assert frequency == pytest.approx(1.7925e9 + 3 * 16.6e6, rel=1e-12)
    first = model.next_divider_edge(15, 0)
    second = model.next_divider_edge(14, 0)
    assert first == pytest.approx(15 / frequency + parameters.dtc_delay_s[0], rel=1e-12)
    assert second - first == pytest.approx(14 / frequency, rel=1e-9)
    delayed = model.next_divider_edge(15, 200)
    assert delayed - second == pytest.approx(15 / frequency + parameters.dtc_delay_s[200]
                                             - parameters.dtc_delay_s[0], rel=1e-9)


def test_frequency_offset(parameters):
    model = LoopModel(parameters, 7, control_v=0.6, frequency_offset_hz=1e6)
    assert model.adc_frequency() == pytest.approx(1.7925e9 + 3 * 16.6e6 + 1e6, rel=1e-12)


def test_pump_sign(parameters):
    # a late divider pumps up, which raises the frequency
    late = driver.run(parameters, 14, 52429, 3, start_error_s=100e-12)
    early = driver.run(parameters, 14, 52429, 3, start_error_s=-100e-12)
    still = driver.run(parameters, 14, 52429, 3, start_error_s=0.0)
    # the early divider's pulse ends after the first sample, so compare one cycle on, each against the
    # run with no error, which drifts by about a picosecond a cycle from the pump's offset
    assert late.vctrl_v[1] > still.vctrl_v[1] > early.vctrl_v[1]
    assert late.error_s[1] - still.error_s[1] < late.error_s[0] - still.error_s[0]
    assert early.error_s[1] - still.error_s[1] > early.error_s[0] - still.error_s[0]


def test_lock_from_a_phase_step(parameters):
    # at the filter's design gain the tail of a 200 ps step stays above 10 ps for about 250 cycles
    result = driver.run(parameters, 14, 52429, 300, start_error_s=200e-12)
    assert result.error_s[0] == pytest.approx(200e-12, abs=1e-15)
    assert np.max(np.abs(result.error_s[-32:])) < 10e-12


@pytest.mark.parametrize("offset", [-6e-12, 5e-12])
def test_static_offset_sets_the_lock_point(parameters, offset):
    # at the integer channel the DTC has nothing to do, so the error settles on the pump's static offset
    shifted = dataclasses.replace(parameters, pump_static_offset_s=np.full(3, offset))
    result = driver.run(shifted, 15, 0, 600, start_error_s=20e-12)
    assert float(np.mean(result.error_s[-50:])) == pytest.approx(offset, abs=0.05e-12)


def test_early_against_trim(parameters):
    model = LoopModel(parameters, 7, control_v=0.6)
    model.reset_pfd(True)
    model.next_divider_edge(15, 0)
    error = model.phase_error()
    offset = parameters.detector_offset_s
    step = parameters.detector_trim_step_s
    below = int(np.floor((error - offset) / step)) + 32
    if 0 <= below - 2 and below + 2 <= 63:
        assert model.early(below + 2) is True
        assert model.early(below - 2) is False
    with pytest.raises(CycleError):
        model.early(64)


def test_reference_step(parameters):
    model = LoopModel(parameters, 7)
    before = model.reference_edge(10)
    model.reference_step(50e-12, 10)
    assert model.reference_edge(9) == pytest.approx(9 * PERIOD)
    assert model.reference_edge(10) - before == pytest.approx(50e-12)


def test_reference_jitter_is_seeded(parameters):
    first = LoopModel(parameters, 7, reference_jitter_s=1e-12, seed=4)
    second = LoopModel(parameters, 7, reference_jitter_s=1e-12, seed=4)
    edges = [first.reference_edge(k) - k * PERIOD for k in range(5000)]
    assert edges == [second.reference_edge(k) - k * PERIOD for k in range(5000)]
    assert np.std(edges) == pytest.approx(1e-12, rel=0.05)


def run_with_controls(parameters, controls):
    model = LoopModel(parameters, 7, control_v=0.7137, divider_phase=-0.5, reference_start_s=PERIOD)
    steps = driver.modulator(14, 52429)
    dtc_code = driver.DtcCode()
    times = []
    last = 0.0
    for j in range(120):
        modulus, residue = next(steps)
        edge = model.next_divider_edge(modulus, dtc_code(residue, 168))
        if j in controls:
            edge = controls[j](model, last + 0.4 * (edge - last))
        times.append(edge)
        last = edge
    return np.array(times), model


def test_rollback_without_change(parameters):
    plain, _ = run_with_controls(parameters, {})
    same = {j: (lambda model, at: model.set_band(7, at)) for j in range(3, 120, 7)}
    replayed, _ = run_with_controls(parameters, same)
    assert np.max(np.abs(plain - replayed)) < 1e-18


def test_control_moves_the_pending_edge(parameters):
    plain, _ = run_with_controls(parameters, {})
    # band 6 runs faster than band 7, so the pending edge comes earlier
    moved, _ = run_with_controls(parameters, {50: lambda model, at: model.set_band(6, at)})
    assert np.max(np.abs(plain[:50] - moved[:50])) < 1e-18
    assert moved[50] < plain[50]


def test_control_at_or_after_the_pending_edge(parameters):
    model = LoopModel(parameters, 7)
    edge = model.next_divider_edge(15, 0)
    assert model.hold(0, edge + 1e-9) == edge
    with pytest.raises(CycleError):
        model.hold(1, model.snapshot["time"] - 1e-9)
    with pytest.raises(CycleError):
        model.hold(0)


def test_hold_settles_on_the_level(parameters):
    model = LoopModel(parameters, 7, control_v=0.8, hold_v=(0.45, 0.75))
    model.reset_pfd(True)
    model.hold(0)
    while model.next_divider_edge(15, 0) < 6e-6:
        pass
    assert model.vctrl() == pytest.approx(0.45, abs=1e-3)
    model.hold(1, model.time())
    while model.next_divider_edge(15, 0) < 12e-6:
        pass
    assert model.vctrl() == pytest.approx(0.75, abs=1e-3)


def test_bad_inputs(parameters):
    with pytest.raises(CycleError):
        LoopModel(parameters, 3)
    model = LoopModel(parameters, 7)
    with pytest.raises(CycleError):
        model.next_divider_edge(15, 256)
    with pytest.raises(CycleError):
        model.phase_error()


def test_settling_from_the_hold_voltage(parameters):
    near = driver.settling(parameters, 14, 52429, hold_v=0.7)
    far = driver.settling(parameters, 14, 52429, hold_v=0.45)
    assert 1e-6 < near < far < 20e-6
    with pytest.raises(driver.DriverError):
        driver.settling(parameters, 14, 52429, hold_v=0.45, cycles=300)


def test_scale_dtc_moves_the_steps_not_code_zero(parameters):
    model = LoopModel(parameters, 7, control_v=0.6)
    model.reset_pfd(True)
    model.scale_dtc(1.05)
    assert model.delays[0] == pytest.approx(parameters.dtc_delay_s[0], rel=1e-12)
    assert model.delays[255] - model.delays[0] == pytest.approx(
        1.05 * (parameters.dtc_delay_s[255] - parameters.dtc_delay_s[0]), rel=1e-12)
    adc_hz = 1.85e9
    assert driver.true_gain(model.parameters, adc_hz) == pytest.approx(
        driver.true_gain(parameters, adc_hz) / 1.05, rel=1e-12)

    # the factor is against the built DTC, so a second call does not compound
    model.scale_dtc(0.9)
    assert model.parameters.dtc_step_s == pytest.approx(0.9 * parameters.dtc_step_s, rel=1e-12)
    model.scale_dtc(1)
    assert model.delays == pytest.approx(list(parameters.dtc_delay_s), rel=1e-12)
    with pytest.raises(CycleError):
        model.scale_dtc(0)


def one_cycle_charge(parameters, error):
    """Charge the filter takes from one PFD cycle whose divider edge falls error after the reference
    edge; the PFD is held from the middle of the next period on."""
    model = LoopModel(parameters, 7, control_v=0.6, reference_start_s=PERIOD)
    frequency = model.adc_frequency()
    model = LoopModel(parameters, 7, control_v=0.6, reference_start_s=PERIOD,
                      divider_phase=15 - frequency * (PERIOD + error - parameters.dtc_delay_s[0]))
    first = model.next_divider_edge(15, 0)
    assert first - PERIOD == pytest.approx(error, abs=1e-15)
    model.next_divider_edge(15, 0)
    model.reset_pfd(True, first + 2e-9)
    filter_ = parameters.filter
    zero, node, output = model.free.to_state(model.state["modes"])
    return filter_.c1 * zero + filter_.c2 * node + filter_.c3 * output - (filter_.c1 + filter_.c2 + filter_.c3) * 0.6


@pytest.mark.parametrize("error, gain_ps, up_ps, down_ps", [
    (10e-12, 9.5, 0.0, 0.0),
    (100e-12, 30.0, 69.5, 0.0),
    (-100e-12, -30.0, 0.0, -70.5),
])
def test_cycle_charge_near_lock_and_beyond(parameters, error, gain_ps, up_ps, down_ps):
    # gain near lock, static currents beyond 30 ps, measured from the static offset of 0.5 ps at 0.6 V
    pump = dataclasses.replace(parameters, pump_gain_a=260e-6, pump_up_a=200e-6, pump_down_a=180e-6)
    expected = (260e-6 * gain_ps + 200e-6 * up_ps + 180e-6 * down_ps) * 1e-12
    assert LoopModel(pump, 7).cycle_charge(error - 0.5e-12) == pytest.approx(expected, rel=1e-12)
    assert one_cycle_charge(pump, error) == pytest.approx(expected, rel=1e-6)
