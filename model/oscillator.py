"""Oscillator phase noise from its impulse sensitivity function (Hajimiri and Lee).

Phase noise and random jitter here are estimates from simulated sensitivities and device noise:
ngspice has no periodic noise analysis, so the ISF comes from charge kicks in a transient and
the noise from .noise at the cycle's bias points.
"""

import math
from dataclasses import dataclass

import numpy as np

KICKS = (20, 50)


class OscillatorError(ValueError):
    pass


@dataclass
class Sensitivity:
    """ISF samples over one cycle, phase in cycles (0 to 1)."""
    phase: np.ndarray
    gamma: np.ndarray

    def _mean(self, values):
        # trapezoids over the cycle, closed from the last sample back to the first
        phase = np.append(self.phase, self.phase[0] + 1)
        values = np.append(values, values[0])
        return float(np.sum(np.diff(phase) * (values[1:] + values[:-1]) / 2))

    @property
    def rms(self):
        return math.sqrt(self._mean(self.gamma ** 2))

    @property
    def dc(self):
        return self._mean(self.gamma)


def sensitivity(phase_cycles, charge_c, shift_cycles, q_max_c):
    """Gamma(x) = 2 pi q_max dphi / q from kicks of charge q at phase x that shift the phase by dphi cycles.

    A kick that advances the oscillator gives a positive shift.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    charge = np.asarray(charge_c, dtype=float)
    shift = np.asarray(shift_cycles, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape or phase.shape != shift.shape:
        raise OscillatorError("phase, charge and shift need one value for each kick")
    if not KICKS[0] <= phase.size <= KICKS[1]:
        raise OscillatorError(f"{phase.size} kicks, {KICKS[0]} to {KICKS[1]} are needed")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge)) and np.all(np.isfinite(shift))):
        raise OscillatorError("kick results hold values that are not finite")
    if np.any(charge == 0) or not q_max_c > 0:
        raise OscillatorError("kick charges and q_max must be non-zero")
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise OscillatorError("kick phases must rise strictly within one cycle, 0 to 1")
    return Sensitivity(phase, 2 * math.pi * q_max_c * shift / charge)


def effective(isf, noise_phase_cycles, noise_a2_hz):
    """Gamma times alpha and the peak density, from a noise density taken at bias points of the cycle.

    The density is interpolated onto the kick phases, periodically, and alpha^2 is its share of the peak.
    """
    phase = np.asarray(noise_phase_cycles, dtype=float)
    noise = np.asarray(noise_a2_hz, dtype=float)
    if phase.ndim != 1 or noise.shape != phase.shape or phase.size < 2:
        raise OscillatorError("the noise needs one density at each of two or more bias points")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(noise))) or np.any(noise < 0) or not np.max(noise) > 0:
        raise OscillatorError("noise densities must be finite, non-negative and not all zero")
    if phase[0] < 0 or phase[-1] >= 1 or np.any(np.diff(phase) <= 0):
        raise OscillatorError("bias point phases must rise strictly within one cycle, 0 to 1")
    at_kicks = np.interp(isf.phase, phase, noise, period=1.0)
    peak = float(np.max(noise))
    return Sensitivity(isf.phase, isf.gamma * np.sqrt(at_kicks / peak)), peak


def phase_noise(offset_hz, isf, noise_a2_hz, q_max_c, flicker_corner_hz=0.0):
    """L(df) in dBc/Hz of one noise source: Gamma_rms^2 in2 / (2 q_max^2 (2 pi df)^2), with the
    1/f^3 region from the device's flicker corner times (Gamma_dc / Gamma_rms)^2; an estimate from
    simulated sensitivities and device noise.
    """
    offset = np.asarray(offset_hz, dtype=float)
    if np.any(offset <= 0) or not q_max_c > 0 or noise_a2_hz <= 0 or flicker_corner_hz < 0:
        raise OscillatorError("offsets, q_max and the noise must be positive")
    white = isf.rms ** 2 * noise_a2_hz / (2 * q_max_c ** 2 * (2 * np.pi * offset) ** 2)
    return 10 * np.log10(white * (1 + upconverted_corner(isf, flicker_corner_hz) / offset))


def upconverted_corner(isf, flicker_corner_hz):
    """The 1/f^3 corner of the phase noise from the device's flicker corner."""
    return flicker_corner_hz * (isf.dc / isf.rms) ** 2


def total(levels):
    """Sum of several sources' L(f) in dBc/Hz."""
    return 10 * np.log10(np.sum([10 ** (np.asarray(level) / 10) for level in levels], axis=0))


def figure_of_merit(level_dbc_hz, offset_hz, carrier_hz, power_w):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), in dBc/Hz (higher is better)."""
    if not (offset_hz > 0 and carrier_hz > 0 and power_w > 0):
        raise OscillatorError("offset, carrier and power must be positive")
    return -level_dbc_hz + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)
