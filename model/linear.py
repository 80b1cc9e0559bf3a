"""Linear phase-domain loop: open and closed loop, bandwidth, peaking, noise and jitter by source.

Its phase noise and random jitter are estimates from simulated sensitivities and device noise.

Phases are in radians, at the ADC clock unless said otherwise. The open loop is

    G(s) = Icp / (2 pi) * Zt(s) * 2 pi Kvco / s / N

with Icp in A per rad of reference phase error (the pump's charge-curve slope), Zt in ohm
(vctrl per pump current), Kvco in Hz/V at the ADC clock and N the ADC clock over the reference.
No sampling delay is added for the PFD. Its charge arrives at the start of each reference
period rather than spread over it, so a sampled error of the cycle model matches the continuous
response half a period later (within 1 % of a phase step on the hand-made test case), and a
delay of half a period would double-count that.
"""

import math
from dataclasses import dataclass

import numpy as np

from measure.jitter import rms_jitter

JITTER_BAND = (10e3, 100e6)
TANK_TO_ADC_DB = 20 * math.log10(2)
GRID = np.logspace(3, 9, 2401)


class LinearError(ValueError):
    pass


@dataclass
class Jitter:
    offset_hz: np.ndarray
    dbc_hz: dict
    rms_s: dict
    total_s: float


def sampled(noise, edge_s, nyquist, offset_hz):
    """Time density (s^2/Hz) of a source sampled once a reference period.

    Its noise above nyquist aliases into the band and, spread flat, adds its variance over nyquist.
    The measured density below nyquist is kept as it stands, since it is not white from edge to edge.
    Both together hold the per-edge variance, the density's integral over its span. A sampled sequence's
    spectrum repeats about every multiple of the reference, so an offset above nyquist takes the value
    at its image inside the band, and below the density's first frequency its first value. A source
    without a density is white at edge_s^2 / nyquist.
    """
    offset_hz = np.asarray(offset_hz, dtype=float)
    if noise is None:
        return np.full(offset_hz.shape, edge_s ** 2 / nyquist)
    start, stop = noise.frequency[0], noise.frequency[-1]
    if not start < nyquist <= stop:
        raise LinearError(f"a sampled noise density from {start:.4g} to {stop:.4g} Hz does not reach past the "
                          f"reference's Nyquist frequency {nyquist:.4g} Hz")
    above = np.logspace(math.log10(nyquist), math.log10(stop), 2001)
    aliased = float(np.trapezoid(noise.at(above), above))
    image = np.abs(offset_hz - 2 * nyquist * np.round(offset_hz / (2 * nyquist)))
    return noise.at(np.clip(image, start, nyquist)) + aliased / nyquist


class Loop:
    def __init__(self, parameters, ratio, kvco_hz_per_v, trim=None, control_v=None):
        """trim is the pump's trim code, None for the code its charge curve was measured at; control_v
        the lock voltage, where the pump's slope and noise are taken, None for the charge curve's own."""
        if not (ratio > 1 and kvco_hz_per_v > 0):
            raise LinearError(f"ratio {ratio} and oscillator gain {kvco_hz_per_v} must be positive")
        self.parameters = parameters
        self.ratio = float(ratio)
        self.kvco = float(kvco_hz_per_v)
        self.control_v = parameters.pump_curve_v if control_v is None else float(control_v)
        self.trim_scale = 1.0 if trim is None else parameters.trim_scale(trim)
        self.pump = parameters.pump_gain_at(self.control_v) * self.trim_scale
        self.period = 1 / parameters.reference_hz
        self.adc_hz = self.ratio * parameters.reference_hz

    # transfers

    def open_loop(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        zt = self.parameters.filter.impedance(frequency)
        return self.pump / (2 * np.pi) * zt * 2 * np.pi * self.kvco / s / self.ratio

    def closed_loop(self, frequency):
        """Reference phase to divided phase, G / (1 + G); times N it is reference to ADC clock."""
        g = self.open_loop(frequency)
        return g / (1 + g)

    def error_transfer(self, frequency):
        """1 / (1 + G), the high-pass that the oscillator's own noise sees."""
        return 1 / (1 + self.open_loop(frequency))

    def bandwidth(self):
        """-3 dB frequency of the closed loop, the highest where it crosses downwards."""
        level = 20 * np.log10(np.abs(self.closed_loop(GRID)))
        above = np.flatnonzero(level >= -10 * math.log10(2))
        if above.size == 0 or above[-1] == GRID.size - 1:
            raise LinearError("the closed loop does not cross -3 dB inside 1 kHz to 1 GHz")
        low, high = GRID[above[-1]], GRID[above[-1] + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) ** 2 >= 0.5:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def peaking(self):
        """Largest gain of the closed loop in dB, zero when it never rises above its DC gain."""
        level = 20 * np.log10(np.abs(self.closed_loop(GRID)))
        k = int(np.argmax(level))
        if 0 < k < GRID.size - 1:
            fine = np.logspace(math.log10(GRID[k - 1]), math.log10(GRID[k + 1]), 201)
            level = 20 * np.log10(np.abs(self.closed_loop(fine)))
        return max(float(np.max(level)), 0.0)

    # step response

    def step_error(self, time_s):
        """Phase error after a reference phase step, as a share of the step (1 at t = 0).

        Partial fractions of 1 / (s (1 + G)) with G = gain Zt / s and Zt = numerator / denominator.
        """
        numerator, top = self.parameters.filter.polynomials()
        gain = self.pump * self.kvco / self.ratio
        loop = np.polyadd(np.polymul([1.0, 0.0], top), gain * numerator)
        loop = np.trim_zeros(loop, "f")
        poles = np.roots(loop)
        if np.any(poles.real >= 0):
            raise LinearError("the closed loop has a pole in the right half plane")
        slope = np.polyder(loop)
        time_s = np.asarray(time_s, dtype=float)
        response = np.zeros(time_s.shape, dtype=complex)
        for pole in poles:
            residue = np.polyval(top, pole) / np.polyval(slope, pole)
            response += residue * np.exp(pole * time_s)
        return response.real

    # noise

    def noise(self, offset_hz):
        """Single-sideband phase noise L(f) in dBc/Hz at the ADC clock, one entry a source; an
        estimate from simulated sensitivities and device noise."""
        parameters = self.parameters
        f = np.asarray(offset_hz, dtype=float)
        omega = 2 * np.pi * f
        low_pass = np.abs(self.closed_loop(f)) ** 2
        high_pass = np.abs(self.error_transfer(f)) ** 2
        to_phase = (2 * np.pi * self.kvco / omega) ** 2
        time_to_phase = (2 * np.pi * self.adc_hz) ** 2
        nyquist = parameters.reference_hz / 2
        # dtc_code carries each edge's rounding into the next, a first-order high-pass on the rounding
        shaping = 4 * np.sin(np.pi * f / parameters.reference_hz) ** 2

        if parameters.pump_noise_by_output is None or parameters.reference_edge_s is None:
            raise LinearError("the parameters hold no pump or reference noise (a mismatch sample)")

        # one-sided phase density in rad^2/Hz
        density = {
            "reference": time_to_phase * sampled(parameters.reference_noise, parameters.reference_edge_s, nyquist, f)
                         * low_pass,
            "dtc_quantization": time_to_phase * parameters.dtc_step_s ** 2 / 12 / nyquist * shaping * low_pass,
            # measured at one trim code; its density is taken to follow the current, as equal legs add in power
            "pump": (parameters.pump_noise_at(f, self.control_v) * self.trim_scale
                     * np.abs(parameters.filter.impedance(f)) ** 2 * to_phase * high_pass),
            "filter": parameters.filter_noise.at(f) * to_phase * high_pass,
        }
        if parameters.dtc_edge_s is not None:
            density["dtc"] = time_to_phase * sampled(parameters.dtc_noise, parameters.dtc_edge_s, nyquist, f) * low_pass
        if parameters.divider_edge_s is not None:
            density["divider"] = (time_to_phase * sampled(parameters.divider_noise, parameters.divider_edge_s, nyquist, f)
                                  * low_pass)
        # cml_div2 and cml2cmos also clock the mmd, but are taken outside the loop and unfiltered, each
        # edge's jitter white over the ADC clock's own Nyquist band
        for name, edge_s in parameters.clock_path_edge_s.items():
            density[name] = time_to_phase * edge_s ** 2 / (self.adc_hz / 2) * np.ones_like(f)
        oscillator = parameters.phase_noise.get(parameters.lowpower)
        if oscillator is None:
            raise LinearError(f"no phase noise for mode {parameters.lowpower}")
        if oscillator.offset_hz[0] > f.min() or oscillator.offset_hz[-1] < f.max():
            raise LinearError("the oscillator's phase noise does not span the offsets asked for")
        tank = np.interp(np.log10(f), np.log10(oscillator.offset_hz), oscillator.dbc_hz)
        density["oscillator"] = 2 * 10 ** ((tank - TANK_TO_ADC_DB) / 10) * high_pass
        return {name: 10 * np.log10(values / 2) for name, values in density.items()}

    def pfd_jitter(self, low_hz=JITTER_BAND[0], points=801):
        """RMS of the random phase error at the PFD in seconds, from low_hz to the reference's Nyquist
        frequency: the sampled sources through 1/(1 + G), and the ADC clock's phase from the loop's own
        sources over N. The clock path outside the loop and the DTC's rounding, which the cycle model
        carries, are left out."""
        parameters = self.parameters
        nyquist = parameters.reference_hz / 2
        offset = np.logspace(math.log10(low_hz), math.log10(nyquist), points)
        error = np.abs(self.error_transfer(offset)) ** 2
        density = np.zeros_like(offset)
        for noise, edge_s in ((parameters.reference_noise, parameters.reference_edge_s),
                              (parameters.dtc_noise, parameters.dtc_edge_s),
                              (parameters.divider_noise, parameters.divider_edge_s)):
            if edge_s is not None:
                density = density + sampled(noise, edge_s, nyquist, offset) * error
        levels = self.noise(offset)
        for name in ("pump", "filter", "oscillator"):
            density = density + 2 * 10 ** (levels[name] / 10) / (2 * np.pi * self.adc_hz) ** 2
        return math.sqrt(float(np.trapezoid(density, offset)))

    def jitter(self, band=JITTER_BAND, points=801):
        """RMS jitter of each source and their root sum over band, at the ADC clock; an estimate
        from simulated sensitivities and device noise."""
        offset = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        levels = self.noise(offset)
        rms = {name: rms_jitter(offset, level, band[0], band[1], self.adc_hz) for name, level in levels.items()}
        total = math.sqrt(sum(value ** 2 for value in rms.values()))
        return Jitter(offset, levels, rms, total)
