import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model_oscillator as oscillator
from model.parameters import check

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["model_bench"] = module
    spec.loader.exec_module(module)
    return module


def sweep(volts, slope, up, down, on_time):
    errors = np.arange(-40, 41, 10) * 1e-12
    return {"output_v": volts, "up_a": up, "down_a": down, "phase_error_s": errors.tolist(),
            "charge_c": (slope * errors).tolist(), "static_offset_s": 0.0, "charge_slope_a": slope,
            "reset_pulse_s": 150e-12, "on_time_s": on_time}


def test_pump_section_carries_every_output_voltage():
    bench = load_bench()
    sweeps = [sweep(0.25, 180e-6, 204e-6, 188e-6, 0.24e-9), sweep(0.6, 200e-6, 201e-6, 199e-6, 0.2e-9),
              sweep(0.95, 150e-6, 186e-6, 202e-6, 0.16e-9)]
    noise = {"frequency_hz": [1e3, 1e9], "output_v": [0.25, 0.6, 0.95],
             "current_a2_hz": [[2e-23, 2e-23], [1e-23, 1e-23], [3e-23, 3e-23]]}
    section = bench.pump_section(sweeps, noise)
    assert [curve["output_v"] for curve in section["charge_curves"]] == [0.25, 0.6, 0.95]
    assert section["charge_slope_by_output_a"] == [180e-6, 200e-6, 150e-6]
    assert section["noise"]["duty"] == pytest.approx([0.03, 0.025, 0.02], rel=1e-9)
    assert section["current_a"] == pytest.approx(200e-6)
    lines = bench.block_figures({"pump": section, "detector": {"offset_s": 0.0, "trim_step_s": None},
                                 "dtc": {"full_scale_s": 8e-10, "step_s": 3e-12, "inl_lsb_worst": 1.0,
                                         "dnl_lsb_worst": 0.5, "jitter_s2_hz": None}})
    assert "pump_slope_high_ua = 150.000" in lines
    assert "pump_duty_low_pct = 3.000" in lines


def test_pump_noise_grid_mismatch_fails(tmp_path):
    bench = load_bench()
    grids = {0: [1e3, 1e6], 1: [1e3, 1e6], 2: [1e3, 2e6]}
    for index, grid in grids.items():
        (tmp_path / f"pump_noise_{index}.txt").write_text("".join(f" {f:e} {1e-23:e}\n" for f in grid))
    model_bench = bench.ModelBench.__new__(bench.ModelBench)
    model_bench.folder = tmp_path
    model_bench.simulate = lambda *arguments: ""
    model_bench.supplies = model_bench.bias = model_bench.pump_controls = lambda: ""
    with pytest.raises(bench.BenchError):
        model_bench.pump_noise()


class FakeTuning(oscillator.Tuning):
    """Tuning points from an ideal ladder: ADC clock 1.90 GHz at band 0 and 0.6 V, 0.9 % lower a band,
    rising 30 MHz/V."""

    def measure(self, wanted):
        for band, volts in wanted:
            self.points[(band, volts)] = 1.90e9 * (1 - 0.009) ** band + 30e6 * (volts - 0.6)
            self.runs += 1


def test_kept_bands_between_the_outermost_are_interpolated():
    tuning = FakeTuning(None, 0)
    reference, curves = tuning.curves()
    assert oscillator.CONTROLS == (0.25, 0.6, 0.95)
    # bands 0 to 6 reach into 1.80 to 1.89 GHz and band 7 lies within half a step below
    assert sorted(curves) == list(range(0, 8))
    assert reference in (3, 4)
    measured = {band for band, volts in tuning.points if volts != 0.6}
    assert measured == {0, reference, 7}
    for band, curve in curves.items():
        ideal = [1.90e9 * 0.991 ** band + 30e6 * (volts - 0.6) for volts in oscillator.CONTROLS]
        assert curve == pytest.approx(ideal, rel=1e-12 if band in measured else 20e-6)
