"""The loop model closed by an ideal first-order modulator and a fixed DTC gain, without LMS."""

import math
from dataclasses import dataclass

import numpy as np

from model.cycle import LoopModel

FRACTION_BITS = 16
FRACTION_ONE = 1 << FRACTION_BITS
# one code in the steps of 1/256 that rtl dtc_code keeps of its product and carries between edges
CODE_FRACTION_ONE = 256
CODE_LIMIT = 255
# the bias block's three taps at tt (bias bench); the slow and fast corners move them by 3 mV at most
HOLD_V = 0.61
LOW_HOLD_V = 0.38
HIGH_HOLD_V = 0.82


class DriverError(ValueError):
    pass


def modulator(nint, fraction, accumulator=0):
    """Modulus and residue (0 to 1 of an ADC period) of each divider edge, as rtl dsm issues them."""
    if not 0 <= fraction < FRACTION_ONE:
        raise DriverError(f"fraction {fraction} outside 16 bits")
    while True:
        accumulator += fraction
        carry = accumulator >> FRACTION_BITS
        accumulator &= FRACTION_ONE - 1
        yield nint + carry, accumulator / FRACTION_ONE


class DtcCode:
    """Codes of one run's edges as rtl dtc_code issues them, with gain_codes the DTC codes a whole
    ADC period takes.

    The product is truncated to 1/256 code and the fraction left over from the last edge is added
    before the integer part is taken, so the rounding error is first-order shaped. A sum beyond
    the last code clips to it and clears the leftover. A run creates one and calls it once an edge.
    """

    def __init__(self):
        self.leftover = 0

    def __call__(self, residue, gain_codes):
        product = math.floor(residue * gain_codes * CODE_FRACTION_ONE)
        if product < 0:
            raise DriverError(f"residue {residue} and gain {gain_codes} give a negative code")
        total = product + self.leftover
        if total >= (CODE_LIMIT + 1) * CODE_FRACTION_ONE:
            self.leftover = 0
            return CODE_LIMIT
        self.leftover = total % CODE_FRACTION_ONE
        return total // CODE_FRACTION_ONE


def true_gain(parameters, adc_hz):
    """Codes per ADC period of the DTC's end-point line, the value LMS settles to without errors."""
    return 1 / (adc_hz * parameters.dtc_step_s)


def _mid_error(parameters, code, target):
    """Band frequency at the mid hold less the target; a band without a curve lies beyond the range,
    above it for a code below every measured one and below it for a code above."""
    band = parameters.bands.get(code)
    if band is not None:
        return band.frequency(HOLD_V) - target
    return math.inf if code < min(parameters.bands) else -math.inf


def _reach(band):
    return band.frequency(LOW_HOLD_V), band.frequency(HIGH_HOLD_V)


def _off_middle(band, target):
    low, high = _reach(band)
    return abs(target - (low + high) / 2)


def choose_band(parameters, target):
    """Band that band search keeps for an ADC clock target, from frequencies at the three hold levels.

    Binary search of the bank at the mid hold, a higher code being lower in frequency, then the nearer
    of the two bands around the target (the higher-frequency one on a tie). The chosen band is kept
    when the target lies in the middle half of its reach, the span between the low and high holds;
    otherwise the neighbour on the target's side is kept if its reach puts the target nearer its
    middle. The model counts without the logic's quantisation of one edge in a window.
    """
    if not parameters.bands:
        raise DriverError("the parameters hold no band")
    chosen = 0
    for bit in (3, 2, 1, 0):
        if _mid_error(parameters, chosen | (1 << bit), target) >= 0:
            chosen |= 1 << bit
    pick = chosen
    if chosen < 15 and abs(_mid_error(parameters, chosen + 1, target)) < abs(_mid_error(parameters, chosen, target)):
        pick = chosen + 1
    if pick not in parameters.bands:
        raise DriverError(f"band search stops on band {pick}, which has no curve")

    band = parameters.bands[pick]
    low, high = _reach(band)
    quarter = (high - low) / 4
    if min(low, high) + abs(quarter) <= target <= max(low, high) - abs(quarter):
        return pick
    side = pick - 1 if target > (low + high) / 2 else pick + 1
    neighbour = parameters.bands.get(side)
    if neighbour is not None and _off_middle(neighbour, target) < _off_middle(band, target):
        return side
    return pick


def channel(parameters, ratio):
    """Band that band search keeps for the channel, and the lock voltage on its curve."""
    target = ratio * parameters.reference_hz
    code = choose_band(parameters, target)
    control = parameters.bands[code].control(target)
    if control is None:
        raise DriverError(f"band {code}, which band search keeps, does not reach {target / 1e9:.5f} GHz")
    return code, control


@dataclass
class Run:
    reference_s: np.ndarray
    error_s: np.ndarray
    vctrl_v: np.ndarray
    phase_cycles: np.ndarray
    ratio: float


def run(parameters, nint, fraction, cycles, gain_codes=None, start_error_s=0.0, band=None, control_v=None,
        reference_step_s=0.0, step_edge=None, frequency_offset_hz=0.0, record=False):
    """Lock the model at nint + fraction / 2^16 for cycles divider edges.

    The loop starts at the lock voltage with the first DTC edge start_error_s after the first
    reference edge, as the settling run does from its preset state.
    """
    ratio = nint + fraction / FRACTION_ONE
    adc_hz = ratio * parameters.reference_hz
    if band is None or control_v is None:
        band, control_v = channel(parameters, ratio)
    if gain_codes is None:
        gain_codes = true_gain(parameters, adc_hz)
    period = 1 / parameters.reference_hz

    # divider phase that puts the first DTC edge at the first reference edge plus the start error
    steps = modulator(nint, fraction)
    dtc_code = DtcCode()
    modulus, residue = next(steps)
    code = dtc_code(residue, gain_codes)
    probe = LoopModel(parameters, band, control_v, frequency_offset_hz=frequency_offset_hz)
    first_divider = period + start_error_s - float(parameters.dtc_delay_s[code])
    start_phase = modulus - probe.adc_frequency() * first_divider
    model = LoopModel(parameters, band, control_v, frequency_offset_hz=frequency_offset_hz,
                      divider_phase=start_phase, reference_start_s=period)
    if step_edge is not None:
        model.reference_step(reference_step_s, step_edge)

    errors = np.empty(cycles)
    references = np.empty(cycles)
    controls = np.empty(cycles)
    for j in range(cycles):
        if j:
            modulus, residue = next(steps)
            code = dtc_code(residue, gain_codes)
        model.next_divider_edge(modulus, code)
        errors[j] = model.phase_error()
        references[j] = model.edge_reference
        controls[j] = model.vctrl()
    times, phases = model.recorded_phases() if record else (None, None)
    return Run(references, errors, controls, phases, ratio)


def fractional_phase(parameters, nint, fraction, gain_codes, settle=1536, record=4096):
    """Phase of the ADC clock (rad) at each reference edge after settling, less the locked ramp."""
    result = run(parameters, nint, fraction, settle + record, gain_codes=gain_codes, record=True)
    phases = result.phase_cycles[-record:]
    edges = np.arange(phases.size)
    return 2 * np.pi * (phases - result.ratio * edges)


def settling(parameters, nint, fraction, hold_v=0.6, cycles=4000, ppm=1.0):
    """Time from the PFD's release to the last edge after which the average frequency stays within
    ppm of the channel, from the band's curve at the hold voltage as band search leaves it.
    """
    ratio = nint + fraction / FRACTION_ONE
    target = ratio * parameters.reference_hz
    band, _ = channel(parameters, ratio)
    gain = true_gain(parameters, target)
    model = LoopModel(parameters, band, control_v=hold_v)
    model.reset_pfd(True)
    steps = modulator(nint, fraction)
    dtc_code = DtcCode()
    release = None
    previous = 0.0
    times = np.empty(cycles)
    errors = np.empty(cycles)
    for j in range(cycles):
        modulus, residue = next(steps)
        edge = model.next_divider_edge(modulus, dtc_code(residue, gain))
        if release is None:
            # released 0.5 ns after a reference edge inside this divider period, as the sequencer does
            k = math.ceil((previous - 0.5e-9) / model.period)
            if model.reference_edge(k) + 0.5e-9 < edge and j > 0:
                release = model.reference_edge(k) + 0.5e-9
                edge = model.reset_pfd(False, release)
        times[j] = edge
        errors[j] = abs(model.average_frequency() / target - 1) * 1e6
        previous = edge
    if release is None:
        raise DriverError("the PFD was never released")
    outside = np.flatnonzero(errors > ppm)
    if outside.size and outside[-1] >= cycles - 64:
        raise DriverError(f"the loop is not within {ppm} ppm for the last 64 of {cycles} cycles")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return max(settled - release, 0.0)

