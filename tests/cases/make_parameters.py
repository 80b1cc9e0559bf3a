#!/usr/bin/env python3
"""Writes parameters_tt.json, a hand-made parameter set for the model's tests."""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN_T = 1.380649e-23 * 300
REFERENCE_HZ = 125e6
R1, C1, C2, R3, C3 = 7.27e3, 137.3e-12, 1.2e-12, 1.2e3, 6.4e-12
DTC_FULL_SCALE = 817e-12
DTC_INTRINSIC = 45e-12
KVCO = 69e6
BAND_SPACING = 16.6e6
PUMP_UNIT = 25e-6
TRIM_UNITS = np.array([4, 5, 7, 8, 10, 11, 13, 14])
CONTROL = np.round(np.arange(0.2, 1.01, 0.1), 2)
PUMP_VOLTS = (0.25, 0.6, 0.95)
PUMP_SLOPES = (180e-6, 200e-6, 150e-6)
PUMP_NOISE_SCALES = (1.2, 1.0, 1.5)


def charge_curve(slope, volts):
    errors = np.arange(-60, 61, 10)
    return {"phase_error_s": (errors * 1e-12).tolist(), "charge_c": (slope * (errors - 0.5) * 1e-12).tolist(),
            "output_v": volts}


def transimpedance(frequency):
    s = 2j * np.pi * frequency
    shunt = 1 / (1 / (R1 + 1 / (s * C1)) + s * C2 + 1 / (R3 + 1 / (s * C3)))
    return shunt / (1 + s * R3 * C3)


def output_impedance(frequency):
    s = 2j * np.pi * frequency
    inner = 1 / (1 / (R1 + 1 / (s * C1)) + s * C2)
    return 1 / (1 / (R3 + inner) + s * C3)


def tuning(center, control):
    # gain 69 MHz/V at 0.6 V, falling by 30 % a volt
    offset = control - 0.6
    return center + KVCO * (offset - 0.15 * offset ** 2), KVCO * (1 - 0.3 * offset)


def main():
    frequency = np.logspace(3, 9, 61)
    noise_frequency = np.logspace(3, 9, 13)
    z = transimpedance(frequency)

    step = DTC_FULL_SCALE / 255
    codes = np.arange(256)
    inl = step * (1.2 * np.sin(np.pi * codes / 255) + 0.4 * np.sin(2 * np.pi * 8 * codes / 255))
    delay = DTC_INTRINSIC + codes * step + inl

    # a higher code switches in more capacitance, so the ladder falls with the code
    bands, gains = {}, {}
    for code in range(4, 11):
        center = 1.7925e9 + BAND_SPACING * (10 - code)
        adc_hz, kvco = tuning(center, CONTROL)
        bands[str(code)] = {"control_v": CONTROL.tolist(), "adc_hz": adc_hz.tolist()}
        gains[str(code)] = kvco.tolist()

    offsets = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])

    def phase_noise(at_1mhz, power, current):
        level = np.array([at_1mhz + 80, at_1mhz + 50, at_1mhz + 20, at_1mhz, at_1mhz - 20, at_1mhz - 36])
        fom = at_1mhz - 20 * math.log10(3.7e9 / 1e6) + 10 * math.log10(power / 1e-3)
        return {"offset_hz": offsets.tolist(), "dbc_hz": level.tolist(), "tank_hz": 3.7e9,
                "current_a": current, "power_w": power, "fom_db": fom, "isf_rms": 0.5, "isf_dc": 0.05,
                "q_max_c": 1.2e-12, "noise_a2_hz": 4e-22, "flicker_corner_hz": 1e5}

    parameters = {
        "corner": "tt", "vdd": 1.2, "temp": 25, "seed": None,
        "reference_hz": REFERENCE_HZ,
        "pump": {
            "current_a": 200e-6, "up_a": 201e-6, "down_a": 199e-6,
            "output_v": [0.25, 0.6, 0.95],
            "static_offset_s": [-2.0e-12, 0.5e-12, 3.0e-12],
            "charge_curve": charge_curve(200e-6, 0.6),
            "charge_curves": [charge_curve(slope, volts) for slope, volts in zip(PUMP_SLOPES, PUMP_VOLTS)],
            "up_by_output_a": [204e-6, 201e-6, 186e-6],
            "down_by_output_a": [188e-6, 199e-6, 202e-6],
            "reset_pulse_s": 150e-12,
            "trim_code": 3,
            "current_by_trim": {"output_v": 0.6, "up_a": (PUMP_UNIT * TRIM_UNITS).tolist(),
                                "down_a": (PUMP_UNIT * TRIM_UNITS).tolist()},
            "noise": {"frequency_hz": noise_frequency.tolist(), "output_v": list(PUMP_VOLTS),
                      "current_a2_hz": [(scale * 3.3e-23 * (1 + 1e6 / noise_frequency)).tolist()
                                        for scale in PUMP_NOISE_SCALES],
                      "duty": [0.03, 0.025, 0.02]},
        },
        "filter": {
            "frequency_hz": frequency.tolist(),
            "transimpedance_re": z.real.tolist(), "transimpedance_im": z.imag.tolist(),
            "noise_v2_hz": (4 * BOLTZMANN_T * output_impedance(frequency).real).tolist(),
        },
        "reference": {"frequency_hz": noise_frequency.tolist(),
                      "jitter_s2_hz": (1e-33 * (1 + 1e5 / noise_frequency)).tolist(), "rms_s": 200e-15},
        "detector": {"offset_s": -4e-12, "trim_step_s": 0.65e-12, "trim_bits": 6, "jitter_rms_s": 0.3e-12},
        "divider": {"frequency_hz": noise_frequency.tolist(), "jitter_s2_hz": [5e-34] * noise_frequency.size,
                    "rms_s": 100e-15},
        "adc_clock_path": {"cml_div2": {"rms_s": 60e-15}, "cml2cmos": {"rms_s": 80e-15}},
        "dtc": {
            "delay_s": delay.tolist(), "full_scale_s": DTC_FULL_SCALE, "step_s": step, "inl_s": inl.tolist(),
            "jitter_s2_hz": {"frequency_hz": noise_frequency.tolist(), "values": [6.4e-34] * noise_frequency.size,
                             "rms_s": 600e-15},
        },
        "oscillator": {
            "lowpower": 0, "bands": bands, "kvco_adc_hz_per_v": gains,
            "phase_noise": {"0": phase_noise(-118.0, 12e-3, 10e-3), "1": phase_noise(-112.0, 3.2e-3, 3.3e-3)},
        },
    }
    target = Path(__file__).with_name("parameters_tt.json")
    target.write_text(json.dumps(parameters, indent=1) + "\n")


if __name__ == "__main__":
    main()
