import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import run
from model.parameters import load

CASE = Path(__file__).parent / "cases" / "parameters_tt.json"
REFERENCE_HZ = 125e6
ADC_HZ = 1.85e9
EDGES = np.arange(run.SPUR_RECORD)


def tone(amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * EDGES / REFERENCE_HZ + 0.3)


def seconds(amplitude):
    return amplitude / math.sqrt(2) / (2 * np.pi * ADC_HZ)


@pytest.mark.parametrize("frequency", [REFERENCE_HZ / 256, 1.7e6, 23.3e6])
def test_tone_gives_its_rms(frequency):
    assert run.residue_jitter(tone(0.01, frequency), REFERENCE_HZ, ADC_HZ) == pytest.approx(seconds(0.01), rel=0.01)
    assert run.residue_jitter(tone(0.02, frequency), REFERENCE_HZ, ADC_HZ) == pytest.approx(seconds(0.02), rel=0.01)


def test_two_tones_add_in_power():
    phase = tone(0.01, 0.49e6) + tone(0.02, 5.1e6)
    expected = math.hypot(seconds(0.01), seconds(0.02))
    assert run.residue_jitter(phase, REFERENCE_HZ, ADC_HZ) == pytest.approx(expected, rel=0.01)


def test_drift_and_offset_are_not_jitter():
    phase = tone(0.01, 1.2e6) + 3.0 + 2e-3 * EDGES
    assert run.residue_jitter(phase, REFERENCE_HZ, ADC_HZ) == pytest.approx(seconds(0.01), rel=0.01)


def test_band_leaves_a_tone_outside_out():
    phase = tone(0.01, 1.2e6) + tone(0.05, 30e6)
    assert run.residue_jitter(phase, REFERENCE_HZ, ADC_HZ, band=(10e3, 20e6)) == pytest.approx(seconds(0.01), rel=0.01)


@pytest.mark.parametrize("phase", [np.zeros(32), np.array([0.0] * 100 + [math.nan] + [0.0] * 100), np.zeros((64, 2))])
def test_garbled_phase_fails(phase):
    with pytest.raises(run.RunError):
        run.residue_jitter(phase, REFERENCE_HZ, ADC_HZ)


def test_zero_rates_fail():
    with pytest.raises(run.RunError):
        run.residue_jitter(tone(0.01, 1e6), 0.0, ADC_HZ)
    with pytest.raises(run.RunError):
        run.residue_jitter(tone(0.01, 1e6), REFERENCE_HZ, -ADC_HZ)


def test_record_holds_eight_periods_of_the_first_tone():
    assert run.residue_record(256) == run.SPUR_RECORD
    assert run.residue_record(65536 - 256) == run.SPUR_RECORD
    assert run.residue_record(0) == run.SPUR_RECORD
    assert run.residue_record(16) == 32768
    assert run.residue_record(65536 - 16) == 32768
    assert run.residue_record(1) == run.RESIDUE_RECORD_LIMIT


class Locked:
    def __init__(self, random_s):
        self.jitter = type("Jitter", (), {"total_s": random_s})()


def test_worst_total_in_either_order():
    noisy = run.Total(Locked(0.9e-12), 0.1e-12)
    spurious = run.Total(Locked(0.3e-12), 0.8e-12)
    assert noisy.total_s == pytest.approx(math.hypot(0.9e-12, 0.1e-12))
    for order in ([noisy, spurious], [spurious, noisy]):
        assert run.worst_total(order) is noisy
    larger = run.Total(Locked(0.3e-12), 1.0e-12)
    for order in ([noisy, larger], [larger, noisy]):
        assert run.worst_total(order) is larger


@pytest.fixture(scope="module")
def straight():
    """The case with its DTC on the end-point line, so the residue carries only the gain error."""
    parameters = load(CASE)
    codes = np.arange(parameters.dtc_delay_s.size)
    delay = parameters.dtc_delay_s[0] + parameters.dtc_step_s * codes
    return dataclasses.replace(parameters, dtc_delay_s=delay, dtc_inl_s=np.zeros(codes.size))


def test_gain_error_leaves_its_sawtooth(straight):
    # a 2 % gain error leaves a sawtooth of 2 % of an ADC period at 488 kHz, inside the loop's bandwidth:
    # its fundamental alone is 2.4 ps rms and the whole sawtooth 3.1 ps
    nint, word = 15, 256
    adc_hz = (nint + word / 65536) * REFERENCE_HZ
    found = {}
    for error in (0.0, 0.02, -0.02):
        phase = run.residue_phase(straight, nint, word, error)
        found[error] = run.residue_jitter(phase, REFERENCE_HZ, adc_hz)
    assert found[0.0] < 0.1e-12
    sawtooth = 0.02 / adc_hz
    for error in (0.02, -0.02):
        assert sawtooth / (math.pi * math.sqrt(2)) < found[error] < 1.15 * sawtooth / math.sqrt(12)


def test_run_prints_the_total_of_both_parts(capsys):
    run.main([str(CASE), "--dtc-gain-error", "-0.01", "--jitter-only"])
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^([a-z0-9_]+) = ([-+0-9.e]+|inf)$", printed, re.MULTILINE))
    random, residue, total = (float(figures[name]) for name in ("jitter_random_ps", "jitter_residue_ps", "jitter_ps"))
    assert residue > 0 and random > 0
    assert total == pytest.approx(math.hypot(random, residue), abs=2e-4)
    assert total >= float(figures["jitter_random_max_ps"]) - 1e-4
    assert total >= float(figures["jitter_residue_max_ps"]) - 1e-4
    assert re.search(r"^row jitter set at (band\d+_(low|high)|n1[45]p\d{6})$", printed, re.MULTILINE)
    assert "frac_spur_dbc" not in figures
