"""Block figures of one corner, read from the model bench's parameters.json and checked."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.filter import FilterError, LoopFilter, fit

CODES = 256
TRIM_CODES = 8

# starting point of the filter fit: the loop filter's netlist values, with the varactor gates' bias
# network as the third pole
DRAWN_FILTER = LoopFilter(r1=7.27e3, c1=137.3e-12, c2=1.2e-12, r3=1.2e3, c3=6.4e-12)

# the pump's gain is the charge curve's slope over this much phase error either side of zero
NEAR_LOCK_S = 30e-12

# worst relative error of the fitted filter against its .ac run before the fit is refused
FIT_LIMIT = 0.05

# the fit and its error stop at ten times the widest bandwidth allowed, since above that the oscillator's
# coupling network adds a pole and zero (25 to 40 MHz) that the third-order form does not follow
FIT_BAND_HZ = 20e6


class ParameterError(ValueError):
    pass


def _get(section, key, where):
    if not isinstance(section, dict):
        raise ParameterError(f"{where} is not an object")
    if key not in section:
        raise ParameterError(f"{where}.{key} is missing")
    return section[key]


def _optional(section, key, where, allowed):
    """A section that may be null or absent where allowed, and must be there otherwise."""
    if not isinstance(section, dict):
        raise ParameterError(f"{where} is not an object")
    value = section.get(key)
    if value is None and not allowed:
        raise ParameterError(f"{where}.{key} is missing")
    return value


def _whole(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def _number(section, key, where, positive=False):
    value = _get(section, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where}.{key} must be positive: {value!r}")
    return float(value)


def _array(section, key, where, size=None, positive=False, increasing=False):
    value = _get(section, key, where)
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where}.{key} is not a non-empty list")
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise ParameterError(f"{where}.{key} holds an entry that is not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}.{key} holds values that are not finite")
    if size is not None and array.size != size:
        raise ParameterError(f"{where}.{key} has {array.size} entries, {size} expected")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{where}.{key} holds values that are not positive")
    if increasing and np.any(np.diff(array) <= 0):
        raise ParameterError(f"{where}.{key} is not strictly increasing")
    return array


@dataclass
class Density:
    """One-sided noise density against frequency."""
    frequency: np.ndarray
    values: np.ndarray

    def at(self, frequency):
        """Log-log interpolation inside the measured range."""
        frequency = np.asarray(frequency, dtype=float)
        if np.min(frequency) < self.frequency[0] * (1 - 1e-9) or np.max(frequency) > self.frequency[-1] * (1 + 1e-9):
            raise ParameterError(f"noise asked for at {np.min(frequency):.4g} to {np.max(frequency):.4g} Hz, "
                                 f"measured from {self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.values)))


def _density(section, frequency_key, values_key, where):
    frequency = _array(section, frequency_key, where, positive=True, increasing=True)
    values = _array(section, values_key, where, size=frequency.size, positive=True)
    return Density(frequency, values)


@dataclass
class Band:
    control_v: np.ndarray
    adc_hz: np.ndarray
    kvco_hz_per_v: np.ndarray

    def frequency(self, control):
        return float(np.interp(control, self.control_v, self.adc_hz))

    def gain(self, control):
        return float(np.interp(control, self.control_v, self.kvco_hz_per_v))

    def control(self, frequency):
        """Control voltage where the band's curve reaches frequency, or None outside it."""
        if not self.adc_hz.min() <= frequency <= self.adc_hz.max():
            return None
        order = np.argsort(self.adc_hz)
        return float(np.interp(frequency, self.adc_hz[order], self.control_v[order]))


@dataclass
class PhaseNoise:
    offset_hz: np.ndarray
    dbc_hz: np.ndarray
    tank_hz: float
    power_w: float
    fom_db: float


@dataclass
class Parameters:
    corner: str
    seed: int | None
    reference_hz: float
    pump_current_a: float
    pump_gain_a: float
    pump_up_a: float
    pump_down_a: float
    pump_output_v: np.ndarray
    pump_static_offset_s: np.ndarray
    pump_reset_s: float
    pump_noise: Density | None
    pump_noise_duty: float | None
    pump_slope_by_output_a: np.ndarray
    pump_up_by_output_a: np.ndarray
    pump_down_by_output_a: np.ndarray
    pump_curve_v: float
    pump_noise_by_output: list | None
    pump_duty_by_output: np.ndarray | None
    pump_trim_code: int | None
    pump_trim_current_a: np.ndarray | None
    filter: LoopFilter
    filter_fit_error: float
    filter_noise: Density
    reference_noise: Density | None
    detector_offset_s: float
    detector_trim_step_s: float | None
    detector_trim_bits: int
    detector_jitter_s: float | None
    divider_noise: Density | None
    reference_edge_s: float | None
    dtc_edge_s: float | None
    divider_edge_s: float | None
    clock_path_edge_s: dict
    detector_input_noise_s: float | None
    dtc_delay_s: np.ndarray
    dtc_full_scale_s: float
    dtc_step_s: float
    dtc_inl_s: np.ndarray
    dtc_noise: Density | None
    lowpower: int
    bands: dict
    phase_noise: dict

    @property
    def sample(self):
        """A mismatch sample, which carries only what mismatch moves and the loop's own figures."""
        return self.seed is not None

    def static_offset(self, output_v):
        return float(np.interp(output_v, self.pump_output_v, self.pump_static_offset_s))

    def _inside(self, output_v):
        low, high = self.pump_output_v[0], self.pump_output_v[-1]
        if not low - 1e-9 <= output_v <= high + 1e-9:
            raise ParameterError(f"pump asked for at {output_v:.4f} V, measured from {low:.2f} to {high:.2f} V")
        return float(output_v)

    def _relative(self, table, output_v):
        """A per-voltage table at output_v over its value at the charge curve's voltage."""
        at = np.interp(self._inside(output_v), self.pump_output_v, table)
        return float(at / np.interp(self.pump_curve_v, self.pump_output_v, table))

    def pump_gain_at(self, output_v):
        """Near-lock charge slope at an output voltage, interpolated between the measured voltages and
        tied to pump_gain_a at the charge curve's voltage, so a change of pump_gain_a carries over."""
        return self.pump_gain_a * self._relative(self.pump_slope_by_output_a, output_v)

    def pump_currents_at(self, output_v):
        """Static up and down currents at an output voltage, tied to pump_up_a and pump_down_a."""
        return (self.pump_up_a * self._relative(self.pump_up_by_output_a, output_v),
                self.pump_down_a * self._relative(self.pump_down_by_output_a, output_v))

    def pump_noise_at(self, frequency, output_v):
        """Output noise density times its duty at an output voltage, linear in the voltage between the
        measured ones."""
        if self.pump_noise_by_output is None:
            raise ParameterError("the parameters hold no pump noise by output voltage")
        volts = self._inside(output_v)
        levels = [density.at(frequency) * duty
                  for density, duty in zip(self.pump_noise_by_output, self.pump_duty_by_output)]
        k = int(np.clip(np.searchsorted(self.pump_output_v, volts) - 1, 0, self.pump_output_v.size - 2))
        share = (volts - self.pump_output_v[k]) / (self.pump_output_v[k + 1] - self.pump_output_v[k])
        return levels[k] * (1 - share) + levels[k + 1] * share

    def trim_scale(self, code):
        """Pump current at trim code over that at the code of the charge curve, both at DC."""
        if self.pump_trim_current_a is None:
            raise ParameterError("the parameters hold no pump current by trim code")
        if not _whole(code) or code not in range(TRIM_CODES):
            raise ParameterError(f"pump trim code {code!r} is not 0 to {TRIM_CODES - 1}")
        return float(self.pump_trim_current_a[code] / self.pump_trim_current_a[self.pump_trim_code])


def _slope(errors, charges, where):
    """Net charge per cycle against phase error, fitted within NEAR_LOCK_S of zero."""
    near = np.abs(errors) <= NEAR_LOCK_S
    if np.count_nonzero(near) < 3:
        raise ParameterError(f"{where} has {np.count_nonzero(near)} points within "
                             f"{NEAR_LOCK_S * 1e12:.0f} ps of zero, at least three are needed")
    slope = float(np.polyfit(errors[near], charges[near], 1)[0])
    if slope <= 0:
        raise ParameterError(f"{where} falls with the phase error ({slope:.3g} A)")
    return slope


def check(data):
    """Parameters from the decoded JSON object; any missing or garbled key raises ParameterError."""
    if not isinstance(data, dict):
        raise ParameterError("parameters are not a JSON object")
    corner = _get(data, "corner", "parameters")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("parameters.corner is not a name")
    reference_hz = _number(data, "reference_hz", "parameters", positive=True)
    seed = _get(data, "seed", "parameters")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ParameterError(f"parameters.seed is neither null nor a whole number: {seed!r}")
    sample = seed is not None

    # the loop bench's step comparison carries the loop's own blocks alone: no noise and no detector
    purpose = data.get("purpose", "full")
    if purpose not in ("full", "step"):
        raise ParameterError(f"parameters.purpose is {purpose!r}, neither full nor step")
    step = purpose == "step"
    relaxed = sample or step

    # pump and PFD
    pump = _get(data, "pump", "parameters")
    output_v = _array(pump, "output_v", "pump", increasing=True)
    offsets = _array(pump, "static_offset_s", "pump", size=output_v.size)
    charge = _get(pump, "charge_curve", "pump")
    errors = _array(charge, "phase_error_s", "pump.charge_curve", increasing=True)
    charges = _array(charge, "charge_c", "pump.charge_curve", size=errors.size)
    pump_gain = _slope(errors, charges, "pump.charge_curve")
    curve_v = _number(charge, "output_v", "pump.charge_curve")
    if not np.any(np.isclose(output_v, curve_v, atol=1e-9)):
        raise ParameterError(f"pump.charge_curve.output_v {curve_v} is not one of pump.output_v")

    # slope and currents at every output voltage; the loop bench's step run measures the pump at its
    # own lock point alone, so there the charge curve's values stand for every voltage
    curves = _optional(pump, "charge_curves", "pump", step)
    if curves is None:
        slopes = np.full(output_v.size, pump_gain)
        ups = np.full(output_v.size, _number(pump, "up_a", "pump", positive=True))
        downs = np.full(output_v.size, _number(pump, "down_a", "pump", positive=True))
    else:
        if not isinstance(curves, list) or len(curves) != output_v.size:
            raise ParameterError(f"pump.charge_curves needs one curve at each of the {output_v.size} output voltages")
        slopes = np.empty(output_v.size)
        for index, curve in enumerate(curves):
            where = f"pump.charge_curves[{index}]"
            volts = _number(curve, "output_v", where)
            if abs(volts - output_v[index]) > 1e-9:
                raise ParameterError(f"{where}.output_v is {volts}, pump.output_v has {output_v[index]}")
            phase = _array(curve, "phase_error_s", where, increasing=True)
            slopes[index] = _slope(phase, _array(curve, "charge_c", where, size=phase.size), where)
        ups = _array(pump, "up_by_output_a", "pump", size=output_v.size, positive=True)
        downs = _array(pump, "down_by_output_a", "pump", size=output_v.size, positive=True)

    noise = _optional(pump, "noise", "pump", relaxed)
    duty = pump_noise = noise_by_output = duty_by_output = None
    if noise is not None:
        frequency = _array(noise, "frequency_hz", "pump.noise", positive=True, increasing=True)
        volts = _array(noise, "output_v", "pump.noise", size=output_v.size)
        if np.any(np.abs(volts - output_v) > 1e-9):
            raise ParameterError("pump.noise.output_v differs from pump.output_v")
        duty_by_output = _array(noise, "duty", "pump.noise", size=output_v.size, positive=True)
        if np.any(duty_by_output > 1):
            raise ParameterError(f"pump.noise.duty holds a value above one: {duty_by_output.max()}")
        levels = _get(noise, "current_a2_hz", "pump.noise")
        if not isinstance(levels, list) or len(levels) != output_v.size:
            raise ParameterError(f"pump.noise.current_a2_hz needs one density at each of the {output_v.size} "
                                 f"output voltages")
        noise_by_output = [Density(frequency, _array({"values": values}, "values", f"pump.noise.current_a2_hz[{index}]",
                                                     size=frequency.size, positive=True))
                           for index, values in enumerate(levels)]
        at_curve = int(np.argmin(np.abs(output_v - curve_v)))
        pump_noise, duty = noise_by_output[at_curve], float(duty_by_output[at_curve])
    reference = _optional(data, "reference", "parameters", relaxed)

    # dc current of every trim code; the charge curve belongs to trim_code
    trim_code = trim_current = None
    by_trim = _optional(pump, "current_by_trim", "pump", step)
    if by_trim is not None:
        trim_code = _get(pump, "trim_code", "pump")
        if not _whole(trim_code) or trim_code not in range(TRIM_CODES):
            raise ParameterError(f"pump.trim_code is not a code 0 to {TRIM_CODES - 1}: {trim_code!r}")
        up = _array(by_trim, "up_a", "pump.current_by_trim", size=TRIM_CODES, positive=True)
        down = _array(by_trim, "down_a", "pump.current_by_trim", size=TRIM_CODES, positive=True)
        trim_current = (up + down) / 2
        if np.any(np.diff(trim_current) <= 0):
            raise ParameterError("pump.current_by_trim does not rise with the trim code")

    # filter
    section = _get(data, "filter", "parameters")
    frequency = _array(section, "frequency_hz", "filter", positive=True, increasing=True)
    real = _array(section, "transimpedance_re", "filter", size=frequency.size)
    imaginary = _array(section, "transimpedance_im", "filter", size=frequency.size)
    noise_v2 = None
    if not step or "noise_v2_hz" in section:
        noise_v2 = _array(section, "noise_v2_hz", "filter", size=frequency.size, positive=True)
    try:
        band = frequency <= FIT_BAND_HZ
        fitted, fit_error = fit(frequency[band], real[band] + 1j * imaginary[band], DRAWN_FILTER)
    except FilterError as error:
        raise ParameterError(f"filter: {error}") from error
    if fit_error > FIT_LIMIT:
        raise ParameterError(f"filter: the third-order fit misses the measured transimpedance by "
                             f"{fit_error:.1%}, more than {FIT_LIMIT:.0%}")

    # detector; low-power mode runs no logic, which alone reads it
    oscillator = _get(data, "oscillator", "parameters")
    detector = _optional(data, "detector", "parameters", step or (isinstance(oscillator, dict) and oscillator.get("lowpower") == 1))
    bits = None
    if detector is not None:
        bits = _get(detector, "trim_bits", "detector")
        if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= 8:
            raise ParameterError(f"detector.trim_bits is not a small whole number: {bits!r}")

    # divider, measured, null or absent
    divider = data.get("divider")
    divider_noise = None if divider is None else _density(divider, "frequency_hz", "jitter_s2_hz", "divider")
    divider_edge = None if divider is None else _number(divider, "rms_s", "divider", positive=True)

    # blocks between the tank and the ADC clock, each measured, null or absent
    path = data.get("adc_clock_path")
    clock_path = {}
    if path is not None:
        if not isinstance(path, dict):
            raise ParameterError("adc_clock_path is not an object")
        for name, block in path.items():
            if block is not None:
                clock_path[name] = _number(block, "rms_s", f"adc_clock_path.{name}", positive=True)

    # dtc
    dtc = _get(data, "dtc", "parameters")
    delay = _array(dtc, "delay_s", "dtc", size=CODES)
    inl = _array(dtc, "inl_s", "dtc", size=CODES)
    jitter = _optional(dtc, "jitter_s2_hz", "dtc", True)
    dtc_noise = None if jitter is None else _density(jitter, "frequency_hz", "values", "dtc.jitter_s2_hz")
    dtc_edge = None if jitter is None else _number(jitter, "rms_s", "dtc.jitter_s2_hz", positive=True)

    # oscillator
    lowpower = _get(oscillator, "lowpower", "oscillator")
    if lowpower not in (0, 1) or isinstance(lowpower, bool):
        raise ParameterError(f"oscillator.lowpower is {lowpower!r}, not 0 or 1")
    curves = _get(oscillator, "bands", "oscillator")
    gains = _get(oscillator, "kvco_adc_hz_per_v", "oscillator")
    if not isinstance(curves, dict) or not curves:
        raise ParameterError("oscillator.bands holds no band")
    bands = {}
    for code, curve in curves.items():
        where = f"oscillator.bands.{code}"
        if not code.isdigit() or not 0 <= int(code) <= 15:
            raise ParameterError(f"{where} is not a band code 0 to 15")
        control = _array(curve, "control_v", where, increasing=True)
        if control.size < 2:
            raise ParameterError(f"{where}.control_v needs at least two points")
        adc_hz = _array(curve, "adc_hz", where, size=control.size, positive=True)
        kvco = _array(gains, code, "oscillator.kvco_adc_hz_per_v", size=control.size)
        bands[int(code)] = Band(control, adc_hz, kvco)
    modes = _get(oscillator, "phase_noise", "oscillator")
    if not isinstance(modes, dict) or (not modes and not relaxed):
        raise ParameterError("oscillator.phase_noise holds no mode")
    phase_noise = {}
    for mode, entry in modes.items():
        where = f"oscillator.phase_noise.{mode}"
        if mode not in ("0", "1"):
            raise ParameterError(f"{where} is not mode 0 or 1")
        offset = _array(entry, "offset_hz", where, positive=True, increasing=True)
        phase_noise[int(mode)] = PhaseNoise(offset, _array(entry, "dbc_hz", where, size=offset.size),
                                            _number(entry, "tank_hz", where, positive=True),
                                            _number(entry, "power_w", where, positive=True),
                                            _number(entry, "fom_db", where))

    return Parameters(
        corner=corner,
        seed=seed,
        reference_hz=reference_hz,
        pump_current_a=_number(pump, "current_a", "pump", positive=True),
        pump_gain_a=pump_gain,
        pump_up_a=_number(pump, "up_a", "pump", positive=True),
        pump_down_a=_number(pump, "down_a", "pump", positive=True),
        pump_output_v=output_v,
        pump_static_offset_s=offsets,
        pump_reset_s=_number(pump, "reset_pulse_s", "pump", positive=True),
        pump_noise=pump_noise,
        pump_noise_duty=duty,
        pump_slope_by_output_a=slopes,
        pump_up_by_output_a=ups,
        pump_down_by_output_a=downs,
        pump_curve_v=curve_v,
        pump_noise_by_output=noise_by_output,
        pump_duty_by_output=duty_by_output,
        pump_trim_code=trim_code,
        pump_trim_current_a=trim_current,
        filter=fitted,
        filter_fit_error=fit_error,
        filter_noise=None if noise_v2 is None else Density(frequency, noise_v2),
        reference_noise=None if reference is None else _density(reference, "frequency_hz", "jitter_s2_hz",
                                                                "reference"),
        detector_offset_s=None if detector is None else _number(detector, "offset_s", "detector"),
        detector_trim_step_s=(None if detector is None or (sample and detector.get("trim_step_s") is None)
                              else _number(detector, "trim_step_s", "detector", positive=True)),
        detector_trim_bits=bits,
        detector_jitter_s=(None if detector is None or _optional(detector, "jitter_rms_s", "detector", True) is None
                           else _number(detector, "jitter_rms_s", "detector")),
        divider_noise=divider_noise,
        reference_edge_s=None if reference is None else _number(reference, "rms_s", "reference", positive=True),
        dtc_edge_s=dtc_edge,
        divider_edge_s=divider_edge,
        clock_path_edge_s=clock_path,
        detector_input_noise_s=(None if detector is None or detector.get("input_noise_rms_s") is None
                                else _number(detector, "input_noise_rms_s", "detector")),
        dtc_delay_s=delay,
        dtc_full_scale_s=_number(dtc, "full_scale_s", "dtc", positive=True),
        dtc_step_s=_number(dtc, "step_s", "dtc", positive=True),
        dtc_inl_s=inl,
        dtc_noise=dtc_noise,
        lowpower=lowpower,
        bands=bands,
        phase_noise=phase_noise,
    )


def load(path):
    """Checked parameters from a parameters.json file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    return check(data)
