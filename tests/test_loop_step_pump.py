import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

NEAR = loop.NEAR_LOCK_S


def law(errors, gain, offset, up, down):
    shifted = np.asarray(errors) - offset
    return np.where(shifted > NEAR, gain * NEAR + up * (shifted - NEAR),
                    np.where(shifted < -NEAR, -gain * NEAR + down * (shifted + NEAR), gain * shifted))


def held_section(gain, offset):
    errors = np.array([-60, -40, -20, -10, 0, 10, 20, 40, 60]) * 1e-12
    curve = {"phase_error_s": errors.tolist(), "charge_c": (gain * errors).tolist(), "output_v": 0.6}
    return {
        "current_a": 203e-6, "up_a": 199e-6, "down_a": 207e-6, "output_v": [0.25, 0.6, 0.95],
        "up_by_output_a": [190e-6, 199e-6, 185e-6], "down_by_output_a": [200e-6, 207e-6, 215e-6],
        "static_offset_s": [1e-12, offset, 16e-12], "charge_curve": curve,
        "charge_curves": [dict(curve, output_v=volts) for volts in (0.25, 0.6, 0.95)],
    }


def test_the_held_near_lock_curve_stays_and_the_tables_follow_the_loaded_currents():
    gain, offset = 209e-6, -4e-12
    errors = np.array(loop.LOADED_PUMP_ERRORS)
    loaded = {"phase_error_s": errors.tolist(), "charge_c": law(errors, 0.96 * gain, offset, 175e-6, 178e-6).tolist(),
              "output_v": 0.6}
    section = loop.step_pump(held_section(gain, offset), loaded)
    assert 160e-6 < section["up_a"] < 180e-6
    assert section["up_by_output_a"][1] == pytest.approx(section["up_a"])
    assert section["up_by_output_a"][0] / section["up_by_output_a"][1] == pytest.approx(190 / 199)
    assert section["charge_curve"]["charge_c"][4] == 0.0
    assert section["loaded_charge_curve"] == loaded


def test_an_exact_law_gives_back_its_currents():
    gain, offset = 209e-6, -4e-12
    errors = np.array(loop.LOADED_PUMP_ERRORS)
    loaded = {"phase_error_s": errors.tolist(), "charge_c": law(errors, gain, offset, 175e-6, 178e-6).tolist(),
              "output_v": 0.6}
    section = loop.step_pump(held_section(gain, offset), loaded)
    assert section["up_a"] == pytest.approx(175e-6, rel=1e-9)
    assert section["down_a"] == pytest.approx(178e-6, rel=1e-9)
    assert section["current_a"] == pytest.approx(176.5e-6, rel=1e-9)


def test_a_curve_at_another_voltage_is_refused():
    section = held_section(209e-6, -4e-12)
    loaded = {"phase_error_s": loop.LOADED_PUMP_ERRORS, "charge_c": [0.0] * len(loop.LOADED_PUMP_ERRORS),
              "output_v": 0.95}
    with pytest.raises(loop.BenchError):
        loop.step_pump(section, loaded)
