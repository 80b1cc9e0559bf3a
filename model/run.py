"""Locked figures of one corner from its parameters.json, as name = value lines.

Jitter and phase noise are estimates from simulated sensitivities and device noise.
"""

import argparse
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
from model.linear import LinearError, Loop
from model.parameters import ParameterError, load

ADC_RANGE_HZ = (1.80e9, 1.89e9)
RATIO_RANGE = (14.40, 15.12)
BANDWIDTH_LIMITS_HZ = (1.0e6, 2.0e6)
PEAKING_LIMIT_DB = 1.5
HOLD_V = 0.6

# pump trim as band_search sets it: edges counted over PUMP_WINDOW reference cycles at each hold level,
# and the reset values of the thresholds in regs
PUMP_WINDOW = 1024
PUMP_HOLD_V = (0.35, 0.85)
PUMP_THRESHOLDS = (12, 13, 15, 17, 21, 26, 33)
TRIM_CODES = 8

# regs resets with the pump override set at this code, so the count only chooses once firmware clears it
PUMP_OVERRIDE = 3

# fractions of the spur sweep, 1/256 to 1/2; each is run on every side of an integer the range allows
SPUR_FRACTIONS = tuple(Fraction(k, 256) for k in (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 19, 22, 25, 28, 32,
                                                  40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 116, 120, 124, 127,
                                                  128)) + (Fraction(1, 3), Fraction(1, 5), Fraction(2, 5))
SPUR_SETTLE = 768
SPUR_RECORD = 4096
# spurs are searched from this offset up; a fraction of 1/256 puts its first at 488 kHz
SPUR_MIN_OFFSET_HZ = 300e3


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
    adc_hz: float
    control_v: float
    kvco: float
    count: float
    count_trim: int
    trim: int
    bandwidth: float
    peaking: float
    jitter: object
    ideal: Trimmed


def band_shares(parameters):
    """Each band's share of the ADC clock range, split where band search switches to the neighbour."""
    centres = sorted((band.frequency(HOLD_V), code) for code, band in parameters.bands.items())
    shares = {}
    for k, (centre, code) in enumerate(centres):
        low = ADC_RANGE_HZ[0] if k == 0 else (centres[k - 1][0] + centre) / 2
        high = ADC_RANGE_HZ[1] if k == len(centres) - 1 else (centre + centres[k + 1][0]) / 2
        low, high = max(low, ADC_RANGE_HZ[0]), min(high, ADC_RANGE_HZ[1])
        if low < high:
            shares[code] = (low, high)
    covered = sorted(shares.values())
    if not covered or covered[0][0] > ADC_RANGE_HZ[0] or covered[-1][1] < ADC_RANGE_HZ[1]:
        raise RunError("the bands' shares do not cover 1.80 to 1.89 GHz")
    return shares


def gain_count(band, ratio, reference_hz):
    """Divider edges over the pump window at the high hold level less those at the low one, with the
    modulator off, so the divider divides by nint. Each of the logic's two counts can be one edge off."""
    nint = math.floor(ratio)
    low, high = (band.frequency(volts) for volts in PUMP_HOLD_V)
    return PUMP_WINDOW * abs(high - low) / (nint * reference_hz)


def trim_from_count(count, thresholds):
    """cp_trim from the whole count: one code less for every threshold reached."""
    return TRIM_CODES - 1 - sum(count >= threshold for threshold in thresholds)


def margin(bandwidth):
    """How far a bandwidth lies inside its limits, as the smaller log ratio; negative outside."""
    low, high = BANDWIDTH_LIMITS_HZ
    return min(math.log(bandwidth / low), math.log(high / bandwidth))


def trimmed(parameters, ratio, kvco, trim):
    loop = Loop(parameters, ratio, kvco, trim)
    return Trimmed(trim, loop.bandwidth(), loop.peaking(), loop.jitter())


def ideal_trim(parameters, ratio, kvco):
    """The trim code that a choice from the local gain would take: the bandwidth furthest inside its
    limits among the codes within the peaking limit, or among all codes when none is."""
    options = []
    for trim in range(TRIM_CODES):
        loop = Loop(parameters, ratio, kvco, trim)
        options.append((loop.peaking() <= PEAKING_LIMIT_DB, margin(loop.bandwidth()), trim))
    return max(options)[2]


def channels(parameters, thresholds=PUMP_THRESHOLDS, override=PUMP_OVERRIDE):
    """Bandwidth, peaking and jitter at both ends of every band's share with the trim in use there (the
    override, or with none the trim that the logic chooses from the gain count) and with the ideal trim,
    and the ends that the band which band search picks there does not reach, where the loop cannot lock."""
    found, unreached = [], []
    for code, (low, high) in sorted(band_shares(parameters).items()):
        band = parameters.bands[code]
        for end, adc_hz in (("low", low), ("high", high)):
            control = band.control(adc_hz)
            if control is None:
                unreached.append((code, end, adc_hz))
                continue
            kvco = band.gain(control)
            ratio = adc_hz / parameters.reference_hz
            count = gain_count(band, ratio, parameters.reference_hz)
            count_trim = trim_from_count(math.floor(count + 0.5), thresholds)
            chosen = trimmed(parameters, ratio, kvco, count_trim if override is None else override)
            ideal = trimmed(parameters, ratio, kvco, ideal_trim(parameters, ratio, kvco))
            found.append(Channel(code, end, adc_hz, control, kvco, count, count_trim, chosen.trim,
                                 chosen.bandwidth, chosen.peaking, chosen.jitter, ideal))
    if not found:
        raise RunError("no band reaches either end of its share")
    return found, unreached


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


def fractional_spurs(parameters, gain_error):
    """Worst spur of every channel of the sweep, with the DTC gain off its true value by gain_error."""
    levels = {}
    for nint, word in spur_channels():
        ratio = nint + word / driver.FRACTION_ONE
        gain = driver.true_gain(parameters, ratio * parameters.reference_hz) * (1 + gain_error)
        phase = driver.fractional_phase(parameters, nint, word, gain, SPUR_SETTLE, SPUR_RECORD)
        levels[(nint, word)] = worst_spur(phase, parameters.reference_hz, SPUR_MIN_OFFSET_HZ)
    return levels


def loop_figures(parameters, thresholds=PUMP_THRESHOLDS, override=PUMP_OVERRIDE):
    """Bandwidth, peaking and jitter of every channel, the oscillator's figures and the loop's settling."""
    print("model, jitter and phase noise estimated from simulated sensitivities and device noise:")
    rule = (f"the gain count against thresholds {' '.join(str(value) for value in thresholds)}" if override is None
            else f"the override at code {override}, the count's choice printed beside it")
    print(f"pump trim from {rule}, pump current scaled from trim code {parameters.pump_trim_code}")
    found, unreached = channels(parameters, thresholds, override)
    for code, end, adc_hz in unreached:
        print(f"band{code}_{end}_unreached_adc_ghz = {adc_hz / 1e9:.5f}")
    print(f"unreached_channel_ends = {len(unreached)}")
    for channel in found:
        name = f"band{channel.band}_{channel.end}"
        print(f"{name}_adc_ghz = {channel.adc_hz / 1e9:.5f}")
        print(f"{name}_control_v = {channel.control_v:.4f}")
        print(f"{name}_kvco_mhz_per_v = {channel.kvco / 1e6:.3f}")
        print(f"{name}_gain_count = {channel.count:.3f}")
        print(f"{name}_count_cp_trim = {channel.count_trim}")
        print(f"{name}_cp_trim = {channel.trim}")
        print(f"{name}_bandwidth_mhz = {channel.bandwidth / 1e6:.4f}")
        print(f"{name}_peaking_db = {channel.peaking:.4f}")
        print(f"{name}_jitter_ps = {channel.jitter.total_s * 1e12:.4f}")

    # the trim that a choice from the local gain would take, an analysis and not a row
    for channel in found:
        name = f"band{channel.band}_{channel.end}_ideal"
        print(f"{name}_cp_trim = {channel.ideal.trim}")
        print(f"{name}_bandwidth_mhz = {channel.ideal.bandwidth / 1e6:.4f}")
        print(f"{name}_peaking_db = {channel.ideal.peaking:.4f}")
        print(f"{name}_jitter_ps = {channel.ideal.jitter.total_s * 1e12:.4f}")
    ideal = [channel.ideal for channel in found]
    print(f"ideal_bandwidth_min_mhz = {min(trim.bandwidth for trim in ideal) / 1e6:.4f}")
    print(f"ideal_bandwidth_max_mhz = {max(trim.bandwidth for trim in ideal) / 1e6:.4f}")
    print(f"ideal_peaking_max_db = {max(trim.peaking for trim in ideal):.4f}")
    print(f"ideal_jitter_max_ps = {max(trim.jitter.total_s for trim in ideal) * 1e12:.4f}")

    bandwidths = [channel.bandwidth for channel in found]
    worst = noisiest(found)
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.4f}")
    print(f"bandwidth_mhz = {worst_bandwidth(bandwidths) / 1e6:.4f}")
    print(f"peaking_db = {highest_peaking(found).peaking:.4f}")
    for source, value in worst.jitter.rms_s.items():
        print(f"jitter_{source}_ps = {value * 1e12:.4f}")
    for source in ("dtc", "divider"):
        if source not in worst.jitter.rms_s:
            print(f"{source} jitter not measured at this corner, so not in the root sum")
    print(f"jitter_worst_channel_ghz = {worst.adc_hz / 1e9:.5f}")
    print(f"jitter_ps = {worst.jitter.total_s * 1e12:.4f}")

    # oscillator figures as measured, each mode present
    for mode, noise in sorted(parameters.phase_noise.items()):
        at_1mhz = float(np.interp(6.0, np.log10(noise.offset_hz), noise.dbc_hz))
        print(f"oscillator_mode{mode}_tank_dbc_hz_1mhz = {at_1mhz:.2f}")
        print(f"oscillator_mode{mode}_adc_dbc_hz_1mhz = {at_1mhz - 20 * np.log10(2):.2f}")
        print(f"oscillator_mode{mode}_fom_db = {noise.fom_db:.2f}")
        print(f"oscillator_mode{mode}_power_mw = {noise.power_w * 1e3:.3f}")

    # loop settling alone, from band search's hold voltage, without LMS
    print(f"loop_settling_us = {driver.settling(parameters, 14, 52429) * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("--dtc-gain-error", type=float, required=True,
                        help="DTC gain that LMS settles to, as a relative error from the true gain")
    parser.add_argument("--jitter-only", action="store_true",
                        help="the linear loop's figures alone, without the fractional spurs")
    parser.add_argument("--gain-trim", action="store_true",
                        help="the pump trim from the gain count, as with the pump override cleared")
    parser.add_argument("--pump-thresholds", type=int, nargs=TRIM_CODES - 1, default=PUMP_THRESHOLDS,
                        metavar="COUNT", help="gain-count thresholds of the pump trim in place of the reset values")
    arguments = parser.parse_args(argv)
    thresholds = tuple(arguments.pump_thresholds)
    if any(not 0 <= value < 1024 for value in thresholds) or list(thresholds) != sorted(thresholds):
        raise RunError(f"pump thresholds {thresholds} are not rising 10-bit counts")
    start = time.process_time()
    parameters = load(arguments.parameters)
    print(f"filter_fit_error_pct = {parameters.filter_fit_error * 100:.3f}")
    if parameters.sample:
        print(f"mismatch sample {parameters.seed}: the fractional spur alone, as the sample carries no noise")
    else:
        loop_figures(parameters, thresholds, None if arguments.gain_trim else PUMP_OVERRIDE)

    if arguments.jitter_only:
        print(f"model_cpu_s = {time.process_time() - start:.1f}")
        return

    # fractional spurs with the gain LMS settles to
    levels = fractional_spurs(parameters, arguments.dtc_gain_error)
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
