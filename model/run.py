"""Locked figures of one corner from its parameters.json, as name = value lines.

Random jitter and phase noise are estimates from simulated sensitivities and device noise; the
residue's jitter comes from the noiseless cycle model.
"""

import argparse
import importlib
import math
import sys
import time
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from measure.spur import SpurError, worst_spur
from model import driver
from model.cycle import CycleError
from model.filter import FilterError
from model.linear import JITTER_BAND, LinearError, Loop
from model.parameters import ParameterError, load

ADC_RANGE_HZ = (1.80e9, 1.89e9)
RATIO_RANGE = (14.40, 15.12)
BANDWIDTH_LIMITS_HZ = (1.0e6, 2.0e6)
PEAKING_LIMIT_DB = 1.5
TRIM_CODES = 8

# cp_trim that the pump runs at while the logic measures the loop gain, the reset value of band_search
START_TRIM = 3

# share ends are found to this resolution, far inside a channel step of 1.9 kHz
SHARE_SCAN_HZ = 250e3
SHARE_RESOLUTION_HZ = 100.0

# fractions of the spur sweep, 1/256 to 1/2; each is run on every side of an integer the range allows
SPUR_FRACTIONS = tuple(Fraction(k, 256) for k in (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 19, 22, 25, 28, 32,
                                                  40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 116, 120, 124, 127,
                                                  128)) + (Fraction(1, 3), Fraction(1, 5), Fraction(2, 5))
SPUR_SETTLE = 768
SPUR_RECORD = 4096
# spurs are searched from this offset up; a fraction of 1/256 puts its first at 488 kHz
SPUR_MIN_OFFSET_HZ = 300e3

# a share end near an integer records eight periods of its residue's first tone, up to this many cycles,
# whose bins of 954 Hz lie inside the jitter band's 10 kHz
RESIDUE_RECORD_LIMIT = 1 << 17


class RunError(RuntimeError):
    pass


@dataclass
class Trimmed:
    trim: int
    bandwidth: float
    peaking: float
    jitter: object


@dataclass
class Channel:
    band: int
    end: str
    nint: int
    fraction: int
    adc_hz: float
    control_v: float
    kvco: float
    pump_gain_a: float
    crossing_total: int
    trim: int
    bandwidth: float
    peaking: float
    jitter: object
    ideal: Trimmed
    label: str = ""


@dataclass
class Unlocked:
    band: int
    end: str
    adc_hz: float
    reason: str = "unreached"
    label: str = ""


@dataclass
class Total:
    channel: Channel
    residue_s: float

    @property
    def random_s(self):
        return self.channel.jitter.total_s

    @property
    def total_s(self):
        return math.hypot(self.random_s, self.residue_s)


def band_shares(parameters):
    """Each band's share of the ADC clock range as band search keeps bands, as (band, low, high) in
    rising frequency; a band kept over two separate spans has two shares."""
    low_end, high_end = ADC_RANGE_HZ
    grid = np.linspace(low_end, high_end, int(math.ceil((high_end - low_end) / SHARE_SCAN_HZ)) + 1)
    kept = [driver.choose_band(parameters, target) for target in grid]
    shares = []
    start = low_end
    for k in range(1, grid.size):
        if kept[k] == kept[k - 1]:
            continue
        inside, outside = grid[k - 1], grid[k]
        while outside - inside > SHARE_RESOLUTION_HZ:
            middle = (inside + outside) / 2
            if driver.choose_band(parameters, middle) == kept[k - 1]:
                inside = middle
            else:
                outside = middle
        shares.append((kept[k - 1], start, inside))
        start = outside
    shares.append((kept[-1], start, high_end))
    return shares


def end_channel(low, high, end, reference_hz):
    """(nint, fraction word) of the channel nearest a share's end on the inside of the share."""
    ratio = (low if end == "low" else high) / reference_hz
    words = ratio * driver.FRACTION_ONE
    word = math.ceil(words - 1e-6) if end == "low" else math.floor(words + 1e-6)
    if not low / reference_hz * driver.FRACTION_ONE - 1e-6 <= word <= high / reference_hz * driver.FRACTION_ONE + 1e-6:
        raise RunError(f"no channel lies inside the share {low / 1e9:.6f} to {high / 1e9:.6f} GHz")
    return word // driver.FRACTION_ONE, word % driver.FRACTION_ONE


def margin(bandwidth):
    """How far a bandwidth lies inside its limits, as the smaller log ratio; negative outside."""
    low, high = BANDWIDTH_LIMITS_HZ
    return min(math.log(bandwidth / low), math.log(high / bandwidth))


def trimmed(parameters, ratio, kvco, trim, control_v):
    loop = Loop(parameters, ratio, kvco, trim, control_v)
    return Trimmed(trim, loop.bandwidth(), loop.peaking(), loop.jitter())


def ideal_trim(parameters, ratio, kvco, control_v):
    """The trim code that a choice from the local gain would take: the bandwidth furthest inside its
    limits among the codes within the peaking limit, or among all codes when none is."""
    options = []
    for trim in range(TRIM_CODES):
        loop = Loop(parameters, ratio, kvco, trim, control_v)
        options.append((loop.peaking() <= PEAKING_LIMIT_DB, margin(loop.bandwidth()), trim))
    return max(options)[2]


def gain_step_module():
    """The logic's loop-gain measurement as the model states it; a missing module fails the run."""
    try:
        return importlib.import_module("model.gain_step")
    except ImportError as error:
        raise RunError(f"the loop-gain measurement model.gain_step cannot be imported: {error}") from error


def checked_measurement(measurement=None):
    measurement = measurement or gain_step_module()
    measured_at = getattr(measurement, "MEASURE_TRIM", START_TRIM)
    if measured_at != START_TRIM:
        raise RunError(f"the loop-gain measurement runs at cp_trim {measured_at}, the model starts it at {START_TRIM}")
    return measurement


def lock(parameters, measurement, code, nint, fraction, end, label=""):
    """The channel locked in band code at the trim that the logic chooses from its loop-gain
    measurement there, or Unlocked when the band does not reach it or the measurement misses."""
    band = parameters.bands[code]
    ratio = nint + fraction / driver.FRACTION_ONE
    adc_hz = ratio * parameters.reference_hz
    control = band.control(adc_hz)
    if control is None:
        return Unlocked(code, end, adc_hz, label=label)
    kvco = band.gain(control)

    # a step with no sign change fails the logic's calibration, so that channel has no lock either
    try:
        total = int(measurement.crossing_total(parameters, code, control, nint, fraction, START_TRIM))
    except getattr(measurement, "GainStepError", ()) as error:
        print(f"{label or f'band{code}_{end}'}_gain_measurement: {error}")
        return Unlocked(code, end, adc_hz, "unmeasured", label)
    trim = int(measurement.trim_from_total(total))
    if trim not in range(TRIM_CODES):
        raise RunError(f"the loop-gain measurement gives cp_trim {trim!r} for a total of {total}")
    chosen = trimmed(parameters, ratio, kvco, trim, control)
    ideal = trimmed(parameters, ratio, kvco, ideal_trim(parameters, ratio, kvco, control), control)
    return Channel(code, end, nint, fraction, adc_hz, control, kvco, parameters.pump_gain_at(control),
                   total, trim, chosen.bandwidth, chosen.peaking, chosen.jitter, ideal, label)


def channels(parameters, measurement=None):
    """Bandwidth, peaking and jitter at both ends of every band's share, at the lock voltage, with the
    trim that the logic chooses from its loop-gain measurement there (started at START_TRIM) and with
    the ideal trim; and the ends that the band band search keeps there does not reach."""
    measurement = checked_measurement(measurement)
    found, unlocked = [], []
    for code, low, high in band_shares(parameters):
        for end in ("low", "high"):
            nint, fraction = end_channel(low, high, end, parameters.reference_hz)
            adc_hz = (nint + fraction / driver.FRACTION_ONE) * parameters.reference_hz
            if driver.choose_band(parameters, adc_hz) != code:
                raise RunError(f"the channel at {adc_hz / 1e9:.6f} GHz falls outside band {code}'s share")
            locked = lock(parameters, measurement, code, nint, fraction, end)
            (found if isinstance(locked, Channel) else unlocked).append(locked)
    return found, unlocked


def worst_bandwidth(values):
    """The bandwidth nearest to either limit, or furthest beyond one."""
    low, high = BANDWIDTH_LIMITS_HZ
    return min(values, key=lambda value: min(value - low, high - value))


def highest_peaking(found):
    return max(found, key=lambda channel: channel.peaking)


def noisiest(found):
    return max(found, key=lambda channel: channel.jitter.total_s)


def worst_spur_of(levels):
    """The channel and (offset, level) of the highest spur."""
    return max(levels.items(), key=lambda item: item[1][1])


def spur_channels():
    """(nint, fraction word) of every channel in range whose fraction from an integer is in the sweep."""
    found = []
    for fraction in SPUR_FRACTIONS:
        for nint in (14, 15):
            for ratio in (nint + fraction, nint + 1 - fraction):
                if RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
                    whole = math.floor(ratio)
                    word = round((ratio - whole) * driver.FRACTION_ONE)
                    if (whole, word) not in found:
                        found.append((whole, word))
    return found


def residue_record(word):
    """Reference cycles to record for a channel's residue: eight periods of its first tone, at least
    SPUR_RECORD and at most RESIDUE_RECORD_LIMIT."""
    distance = min(word, driver.FRACTION_ONE - word) / driver.FRACTION_ONE
    if distance == 0:
        return SPUR_RECORD
    return min(max(SPUR_RECORD, 1 << math.ceil(math.log2(8 / distance))), RESIDUE_RECORD_LIMIT)


def residue_phase(parameters, nint, word, gain_error, record=SPUR_RECORD):
    """The ADC clock's phase (rad) at each recorded reference edge of the noiseless cycle model, with
    the DTC's delay table and its gain off the true value by gain_error."""
    ratio = nint + word / driver.FRACTION_ONE
    gain = driver.true_gain(parameters, ratio * parameters.reference_hz) * (1 + gain_error)
    return driver.fractional_phase(parameters, nint, word, gain, SPUR_SETTLE, record)


def residue_jitter(phase, sample_rate, adc_hz, band=JITTER_BAND):
    """RMS time at the ADC clock of a phase sequence (rad, one sample a reference edge) over band.

    Sampled once a reference period, the phase holds nothing above sample_rate / 2, so the band
    ends there when it reaches further.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64:
        raise RunError(f"{phase.size} phase samples, at least 64 are needed")
    if not np.all(np.isfinite(phase)):
        raise RunError("the phase holds values that are not finite")
    if not (sample_rate > 0 and adc_hz > 0):
        raise RunError("sample rate and ADC clock must be positive")

    # a frequency error left from the settling is a drift, not jitter
    edges = np.arange(phase.size)
    rest = phase - np.polyval(np.polyfit(edges, phase, 1), edges)

    # power of each one-sided bin, hann window, so a tone's bins sum to its mean square
    window = 0.5 - 0.5 * np.cos(2 * np.pi * edges / phase.size)
    power = np.abs(np.fft.rfft(rest * window)) ** 2 / (phase.size * np.sum(window ** 2))
    power[1:(phase.size + 1) // 2] *= 2
    offsets = np.fft.rfftfreq(phase.size, 1 / sample_rate)
    inside = (offsets >= band[0]) & (offsets <= band[1])
    return math.sqrt(float(np.sum(power[inside]))) / (2 * np.pi * adc_hz)


def fractional_runs(parameters, gain_error):
    """Worst spur and residue jitter of every channel of the sweep, with the DTC gain off its true
    value by gain_error, as {(nint, word): ((offset, level), residue_s)}."""
    found = {}
    for nint, word in spur_channels():
        phase = residue_phase(parameters, nint, word, gain_error)
        adc_hz = (nint + word / driver.FRACTION_ONE) * parameters.reference_hz
        found[(nint, word)] = (worst_spur(phase, parameters.reference_hz, SPUR_MIN_OFFSET_HZ),
                               residue_jitter(phase, parameters.reference_hz, adc_hz))
    return found


def ratio_name(nint, word):
    return f"n{nint + word / driver.FRACTION_ONE:.6f}".replace(".", "p", 1)


def name_of(end):
    return getattr(end, "label", "") or f"band{end.band}_{end.end}"


def worst_total(totals):
    """The channel of the largest root sum of random and residue jitter."""
    return max(totals, key=lambda total: total.total_s)


def row_figures(found, unlocked):
    """Bandwidth, peaking and jitter rows over every share end, each with the end that sets it.

    An end its band does not reach has no lock, so it sets the bandwidth at zero and the peaking and
    jitter at infinity, each of which fails its row.
    """
    if unlocked:
        first = name_of(unlocked[0])
        return {"bandwidth": (0.0, first), "peaking": (math.inf, first), "jitter": (math.inf, first)}
    if not found:
        raise RunError("no share end to take the rows over")
    bandwidth = worst_bandwidth([channel.bandwidth for channel in found])
    widest = next(channel for channel in found if channel.bandwidth == bandwidth)
    peaked = highest_peaking(found)
    noisy = noisiest(found)
    return {"bandwidth": (bandwidth, name_of(widest)), "peaking": (peaked.peaking, name_of(peaked)),
            "jitter": (noisy.jitter.total_s, name_of(noisy))}


def loop_figures(parameters, measurement=None):
    """Bandwidth, peaking and random jitter of every share end, the oscillator's figures and the
    loop's settling, and the share ends found and not locked. The jitter row is printed here only
    when an end has no lock; jitter_figures prints it otherwise."""
    measurement = measurement or gain_step_module()
    print("model, jitter and phase noise estimated from simulated sensitivities and device noise:")
    print(f"pump trim from the loop-gain measurement at each lock voltage, started at cp_trim {START_TRIM}, "
          f"thresholds {' '.join(str(value) for value in measurement.THRESHOLDS)}; pump slope and noise "
          f"interpolated at the lock voltage, current scaled from trim code {parameters.pump_trim_code}")
    found, unlocked = channels(parameters, measurement)
    for end in unlocked:
        print(f"{name_of(end)}_{end.reason}_adc_ghz = {end.adc_hz / 1e9:.6f}")
    print(f"unreached_channel_ends = {sum(end.reason == 'unreached' for end in unlocked)}")
    print(f"unmeasured_channel_ends = {sum(end.reason == 'unmeasured' for end in unlocked)}")
    for channel in found:
        name = name_of(channel)
        print(f"{name}_adc_ghz = {channel.adc_hz / 1e9:.6f}")
        print(f"{name}_control_v = {channel.control_v:.4f}")
        print(f"{name}_kvco_mhz_per_v = {channel.kvco / 1e6:.3f}")
        print(f"{name}_pump_gain_ua = {channel.pump_gain_a * 1e6:.3f}")
        print(f"{name}_crossing_total = {channel.crossing_total}")
        print(f"{name}_cp_trim = {channel.trim}")
        print(f"{name}_bandwidth_mhz = {channel.bandwidth / 1e6:.4f}")
        print(f"{name}_peaking_db = {channel.peaking:.4f}")
        print(f"{name}_jitter_ps = {channel.jitter.total_s * 1e12:.4f}")

    # the trim that a choice from the local gain would take, an analysis and not a row
    for channel in found:
        name = f"{name_of(channel)}_ideal"
        print(f"{name}_cp_trim = {channel.ideal.trim}")
        print(f"{name}_bandwidth_mhz = {channel.ideal.bandwidth / 1e6:.4f}")
        print(f"{name}_peaking_db = {channel.ideal.peaking:.4f}")
    if found:
        bandwidths = [channel.bandwidth for channel in found]
        print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.4f}")
        print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.4f}")

    rows = row_figures(found, unlocked)
    for row, (value, where) in rows.items():
        if row == "jitter" and not unlocked:
            continue
        reason = f" ({unlocked[0].reason}, no lock)" if unlocked else ""
        print(f"row {row} set at {where}{reason}")
    bandwidth, peaking, jitter = (rows[row][0] for row in ("bandwidth", "peaking", "jitter"))
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"peaking_db = {peaking:.4f}")
    if unlocked:
        print(f"jitter_ps = {jitter * 1e12:.4f}")

    # oscillator figures as measured, each mode present
    for mode, noise in sorted(parameters.phase_noise.items()):
        at_1mhz = float(np.interp(6.0, np.log10(noise.offset_hz), noise.dbc_hz))
        print(f"oscillator_mode{mode}_tank_dbc_hz_1mhz = {at_1mhz:.2f}")
        print(f"oscillator_mode{mode}_adc_dbc_hz_1mhz = {at_1mhz - 20 * np.log10(2):.2f}")
        print(f"oscillator_mode{mode}_fom_db = {noise.fom_db:.2f}")
        print(f"oscillator_mode{mode}_power_mw = {noise.power_w * 1e3:.3f}")

    # loop settling alone, from the mid hold voltage, without LMS
    try:
        print(f"loop_settling_us = {driver.settling(parameters, 14, 52429) * 1e6:.3f}")
    except driver.DriverError as error:
        print(f"loop settling at N = 14.8 not taken: {error}")
    return found, unlocked


def jitter_figures(parameters, found, sweep, gain_error, measurement=None):
    """The jitter row: random and residue jitter in root sum at every share end and every channel of
    the fractional sweep, the largest total over them all.

    The residue of a share end comes from its own cycle-model run, that of a sweep channel from the
    run of its spur (sweep, from fractional_runs). A sweep channel whose gain measurement misses has
    no lock and sets the row at infinity.
    """
    measurement = checked_measurement(measurement)
    totals = []
    for channel in found:
        phase = residue_phase(parameters, channel.nint, channel.fraction, gain_error, residue_record(channel.fraction))
        totals.append(Total(channel, residue_jitter(phase, parameters.reference_hz, channel.adc_hz)))
    missed = []
    for (nint, word), (_, residue) in sweep.items():
        adc_hz = (nint + word / driver.FRACTION_ONE) * parameters.reference_hz
        code = driver.choose_band(parameters, adc_hz)
        locked = lock(parameters, measurement, code, nint, word, None, ratio_name(nint, word))
        if isinstance(locked, Unlocked):
            missed.append(locked)
            continue
        totals.append(Total(locked, residue))

    print(f"jitter of the DTC's residue from the cycle model, gain error {gain_error * 100:.2f} %, "
          f"at least {SPUR_RECORD} reference cycles after {SPUR_SETTLE}:")
    for total in totals:
        name = name_of(total.channel)
        if total.channel.end is None:
            print(f"{name}_jitter_random_ps = {total.random_s * 1e12:.4f}")
        print(f"{name}_jitter_residue_ps = {total.residue_s * 1e12:.4f}")
        print(f"{name}_jitter_total_ps = {total.total_s * 1e12:.4f}")
    for end in missed:
        print(f"{name_of(end)}_{end.reason}_adc_ghz = {end.adc_hz / 1e9:.6f}")
    print(f"unlocked_sweep_channels = {len(missed)}")
    if missed:
        print(f"row jitter set at {name_of(missed[0])} ({missed[0].reason}, no lock)")
        print("jitter_ps = inf")
        return

    random = max(totals, key=lambda total: total.random_s)
    residue = max(totals, key=lambda total: total.residue_s)
    print(f"jitter_random_max_ps = {random.random_s * 1e12:.4f}")
    print(f"jitter_random_max_channel_ghz = {random.channel.adc_hz / 1e9:.6f}")
    print(f"jitter_residue_max_ps = {residue.residue_s * 1e12:.4f}")
    print(f"jitter_residue_max_channel_ghz = {residue.channel.adc_hz / 1e9:.6f}")

    worst = worst_total(totals)
    channel = worst.channel
    print(f"row jitter set at {name_of(channel)}")
    for source, value in channel.jitter.rms_s.items():
        print(f"jitter_{source}_ps = {value * 1e12:.4f}")
    for source in ("dtc", "divider", "cml_div2", "cml2cmos"):
        if source not in channel.jitter.rms_s:
            print(f"{source} jitter not measured at this corner, so not in the root sum")
    print(f"jitter_worst_channel_ghz = {channel.adc_hz / 1e9:.6f}")
    print(f"jitter_worst_ratio = {channel.nint + channel.fraction / driver.FRACTION_ONE:.6f}")
    print(f"jitter_random_ps = {worst.random_s * 1e12:.4f}")
    print(f"jitter_residue_ps = {worst.residue_s * 1e12:.4f}")
    print(f"jitter_ps = {worst.total_s * 1e12:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("--dtc-gain-error", type=float, required=True,
                        help="DTC gain that LMS settles to, as a relative error from the true gain")
    parser.add_argument("--jitter-only", action="store_true",
                        help="the loop's figures and the jitter row alone, without the fractional spur rows")
    arguments = parser.parse_args(argv)
    start = time.process_time()
    parameters = load(arguments.parameters)
    print(f"filter_fit_error_pct = {parameters.filter_fit_error * 100:.3f}")
    found, unlocked = [], []
    if parameters.sample:
        print(f"mismatch sample {parameters.seed}: the fractional spur alone, as the sample carries no noise")
    else:
        found, unlocked = loop_figures(parameters)
    if parameters.sample and arguments.jitter_only:
        print(f"model_cpu_s = {time.process_time() - start:.1f}")
        return

    # cycle-model runs of the sweep with the gain LMS settles to, for the residue's jitter and the spurs
    sweep = {}
    if not (arguments.jitter_only and unlocked):
        sweep = fractional_runs(parameters, arguments.dtc_gain_error)
    if found and not unlocked:
        jitter_figures(parameters, found, sweep, arguments.dtc_gain_error)
    if arguments.jitter_only:
        print(f"model_cpu_s = {time.process_time() - start:.1f}")
        return

    levels = {channel: spur for channel, (spur, _) in sweep.items()}
    for (nint, word), (offset, level) in levels.items():
        ratio = nint + word / driver.FRACTION_ONE
        print(f"frac_spur_n{ratio:.6f}_dbc = {level:.2f}".replace(".", "p", 1))
    (nint, word), (offset, level) = worst_spur_of(levels)
    print(f"frac_spur_worst_ratio = {nint + word / driver.FRACTION_ONE:.6f}")
    print(f"frac_spur_worst_offset_mhz = {offset / 1e6:.4f}")
    print(f"frac_spur_dtc_gain_error_pct = {arguments.dtc_gain_error * 100:.2f}")
    print(f"frac_spur_dbc = {level:.2f}")
    print(f"model_cpu_s = {time.process_time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, FilterError, LinearError, CycleError, SpurError, RunError, driver.DriverError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
