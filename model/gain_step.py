"""Loop-gain measurement at the lock point as the logic makes it, and the pump table it feeds.

A one-cycle step of the modulus moves the divider by one ADC period. The logic counts divider
edges from the step to the first change of the bang-bang sign, four times up and four times down
in turn, and sums the eight counts. cp_trim is 7 less the number of thresholds that the sum
reaches from above, so a larger gain, with its shorter crossing, gets less current.

Run as a script it derives the thresholds from a parameter file and writes rtl/gain_table.svh.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from model import driver
from model.cycle import LoopModel
from model.linear import Loop
from model.parameters import Band, load

TRIM_CODES = 8

# the reset values of regs, which python3 -m model.gain_step derives from tests/cases/parameters_tt.json
# and writes to rtl/gain_table.svh; a test holds the two equal
THRESHOLDS = (207, 254, 312, 368, 428, 480, 535)

# pump code while the gain is measured, which the logic holds from the band search on
MEASURE_TRIM = 3

# gain_step.sv: settling cycles before each step, steps, the count's limit, and the first count
# whose decision the step has reached
SETTLE = 64
STEPS = 8
LIMIT = 255
FIRST_SEEN = 3

# edges run at the lock voltage before the first settling, while the detector's threshold is found
LOCK_EDGES = 1024
THRESHOLD_EDGES = 256

BANDWIDTH_LIMITS_HZ = (1.0e6, 2.0e6)
PEAKING_LIMIT_DB = 1.5

# at fast the peaking reaches its limit near 1.2 MHz, so the trim aims at the middle of 1.3 to 2 MHz
LOWEST_AIM_HZ = 1.3e6

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rtl" / "gain_table.svh"
CASES = ROOT / "tests" / "cases"


class GainStepError(RuntimeError):
    pass


def with_trim(parameters, trim):
    """Parameters whose pump carries the current of trim code trim."""
    scale = parameters.trim_scale(trim)
    return dataclasses.replace(parameters, pump_gain_a=parameters.pump_gain_a * scale,
                               pump_up_a=parameters.pump_up_a * scale,
                               pump_down_a=parameters.pump_down_a * scale)


def crossing_counts(parameters, band, control_v, nint, fraction, trim, gain_codes=None):
    """The eight counts of one measurement, in the logic's order (up, down, up, ...).

    The noiseless cycle model starts locked at control_v, as driver.run starts a channel. Edge r
    of the logic issues the modulus of edge r + 2 and reads the decision of edge r - 1, whose
    threshold sits at the median phase error of the settled loop, where the detector trim puts it.
    """
    if not 0 <= fraction < driver.FRACTION_ONE or nint not in (14, 15):
        raise GainStepError(f"channel {nint} + {fraction}/2^16 is not one the logic runs")
    trimmed = with_trim(parameters, trim)
    ratio = nint + fraction / driver.FRACTION_ONE
    if gain_codes is None:
        gain_codes = driver.true_gain(trimmed, ratio * trimmed.reference_hz)
    period = 1 / trimmed.reference_hz

    steps = driver.modulator(nint, fraction)
    dtc_code = driver.DtcCode()
    issued = [next(steps) for _ in range(2)]
    modulus, residue = issued[0]
    # the first edge's code from an empty leftover, as the run's own converter gives it below
    code = driver.DtcCode()(residue, gain_codes)
    probe = LoopModel(trimmed, band, control_v)
    start_phase = modulus - probe.adc_frequency() * (period - float(trimmed.dtc_delay_s[code]))
    model = LoopModel(trimmed, band, control_v, divider_phase=start_phase, reference_start_s=period)
    errors = []

    def edge():
        modulus, residue = issued.pop(0)
        model.next_divider_edge(modulus, dtc_code(residue, gain_codes))
        errors.append(model.phase_error())

    # at edge r the list holds the entries of edges r and r + 1, and r + 2 is issued
    for _ in range(LOCK_EDGES):
        issued.append(next(steps))
        edge()
    threshold = float(np.median(errors[-THRESHOLD_EDGES:]))

    counts = []
    state, wait, count, seen, down = "settling", 0, 0, False, False
    for _ in range(STEPS * (SETTLE + 64 + LIMIT) + 64):
        issued.append(next(steps))
        early = errors[-1] < threshold
        with_step = early if down else not early
        if state == "settling":
            wait += 1
            if wait == SETTLE:
                wait, state = 0, "stepping"
        elif state == "stepping":
            modulus, residue = issued[-1]
            if (modulus - 14 != 0) if down else (modulus - 14 != 2):
                issued[-1] = (modulus - 1 if down else modulus + 1, residue)
                count, seen, state = 1, False, "counting"
        elif state == "counting":
            crossed = seen and not with_step
            if count >= FIRST_SEEN and with_step:
                seen = True
            if crossed or count == LIMIT:
                if not crossed:
                    raise GainStepError(f"no sign change within {LIMIT} cycles of step {len(counts) + 1} "
                                        f"in band {band} at {control_v:.3f} V")
                counts.append(count)
                down = not down
                state = "settling" if len(counts) < STEPS else "finished"
            count += 1
        if state == "finished":
            return counts
        edge()
    raise GainStepError("the measurement did not finish")


def crossing_total(parameters, band, control_v, nint, fraction, trim, gain_codes=None):
    """The eight counts summed, as the logic counts them; raises GainStepError on a missed crossing."""
    return sum(crossing_counts(parameters, band, control_v, nint, fraction, trim, gain_codes))


def trim_from_total(total, thresholds=THRESHOLDS):
    """cp_trim from the measured total: one code less for every threshold the total is at or below."""
    if len(thresholds) != TRIM_CODES - 1:
        raise GainStepError(f"{len(thresholds)} thresholds, {TRIM_CODES - 1} expected")
    return TRIM_CODES - 1 - sum(total <= threshold for threshold in thresholds)


# thresholds

def middle_hz():
    return math.sqrt(LOWEST_AIM_HZ * BANDWIDTH_LIMITS_HZ[1])


def best_trim(parameters, ratio, kvco):
    """The code whose bandwidth lies nearest the middle of the limits on a log scale, among the codes
    within the peaking limit."""
    options = []
    for trim in range(TRIM_CODES):
        loop = Loop(parameters, ratio, kvco, trim)
        if loop.peaking() <= PEAKING_LIMIT_DB:
            options.append((abs(math.log(loop.bandwidth() / middle_hz())), trim))
    if not options:
        raise GainStepError(f"no pump code keeps the peaking within {PEAKING_LIMIT_DB} dB at "
                            f"{kvco / 1e6:.1f} MHz/V")
    return min(options)[1]


def straight_band(parameters, kvco, ratio, control_v=0.6):
    """A band of constant gain kvco through the channel's frequency at control_v."""
    target = ratio * parameters.reference_hz
    control = np.array([0.0, 1.2])
    return Band(control, target + kvco * (control - control_v), np.full(2, float(kvco)))


def switching_gain(parameters, ratio, trim, low_hz_per_v, high_hz_per_v):
    """The gain at which code trim + 1 and code trim put the bandwidth equally far from the middle,
    found by bisection on a log scale."""
    def closer_to_lower(kvco):
        spread = [abs(math.log(Loop(parameters, ratio, kvco, code).bandwidth() / middle_hz()))
                  for code in (trim, trim + 1)]
        return spread[0] <= spread[1]

    if closer_to_lower(low_hz_per_v) or not closer_to_lower(high_hz_per_v):
        raise GainStepError(f"codes {trim} and {trim + 1} do not swap between {low_hz_per_v / 1e6:.1f} "
                            f"and {high_hz_per_v / 1e6:.1f} MHz/V")
    low, high = low_hz_per_v, high_hz_per_v
    for _ in range(40):
        middle = math.sqrt(low * high)
        if closer_to_lower(middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def total_at_gain(parameters, kvco, nint, fraction, control_v=0.6):
    """crossing_total on a straight band of gain kvco locked at control_v."""
    ratio = nint + fraction / driver.FRACTION_ONE
    probe = dataclasses.replace(parameters, bands={0: straight_band(parameters, kvco, ratio, control_v)})
    return crossing_total(probe, 0, control_v, nint, fraction, MEASURE_TRIM)


def derive(parameters, nint=14, fraction=49807):
    """Seven thresholds at a channel in the middle of the range: the total measured at each gain
    where one code gives way to the next. Code trim serves the gains above its switch to trim + 1,
    whose totals are at or below the total at that switch.
    """
    ratio = nint + fraction / driver.FRACTION_ONE
    switches = [switching_gain(parameters, ratio, trim, 5e6, 500e6) for trim in range(TRIM_CODES - 1)]
    totals = [total_at_gain(parameters, kvco, nint, fraction) for kvco in switches]
    return tuple(totals), switches


def lock_points(parameters, low_v=0.25, high_v=0.95, step_v=0.05):
    """(band, control, nint, fraction) of every band at control voltages low_v to high_v whose frequency
    is a channel of 14.40 to 15.12."""
    points = []
    for code, band in sorted(parameters.bands.items()):
        for control in np.arange(low_v, high_v + step_v / 2, step_v):
            ratio = band.frequency(float(control)) / parameters.reference_hz
            if not 14.40 <= ratio <= 15.12:
                continue
            nint = 14 if ratio < 15 else 15
            fraction = min(round((ratio - nint) * driver.FRACTION_ONE), driver.FRACTION_ONE - 1)
            points.append((code, float(control), nint, fraction))
    if not points:
        raise GainStepError("no band reaches a channel of 14.40 to 15.12")
    return points


def check(parameters, thresholds=THRESHOLDS):
    """Trim, bandwidth and peaking that the thresholds give at every lock point, against the best code."""
    rows = []
    for code, control, nint, fraction in lock_points(parameters):
        ratio = nint + fraction / driver.FRACTION_ONE
        kvco = parameters.bands[code].gain(control)
        total = crossing_total(parameters, code, control, nint, fraction, MEASURE_TRIM)
        trim = trim_from_total(total, thresholds)
        loop = Loop(parameters, ratio, kvco, trim)
        rows.append({"band": code, "control_v": control, "ratio": ratio, "kvco": kvco, "total": total,
                     "trim": trim, "best": best_trim(parameters, ratio, kvco), "bandwidth": loop.bandwidth(),
                     "peaking": loop.peaking()})
    return rows


def write_table(thresholds, source):
    lines = [f"// generated by python3 -m model.gain_step {source} --write from the model at tt, do not edit"]
    for index, threshold in enumerate(thresholds):
        lines.append(f"localparam logic [10:0] GAIN_THRESHOLD_{index} = 11'd{threshold};")
    lines.append(f"localparam logic [2:0] MEASURE_TRIM = 3'd{MEASURE_TRIM};")
    TABLE.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="thresholds of the loop-gain total and rtl/gain_table.svh")
    parser.add_argument("parameters", nargs="?", default=str(CASES / "parameters_tt.json"))
    parser.add_argument("--write", action="store_true", help="write rtl/gain_table.svh")
    parser.add_argument("--check", nargs="*", default=None, metavar="PARAMETERS",
                        help="parameter files on which to check the thresholds at every lock point")
    arguments = parser.parse_args(argv)
    path = Path(arguments.parameters).resolve()
    parameters = load(path)
    thresholds, switches = derive(parameters)
    for index, (threshold, kvco) in enumerate(zip(thresholds, switches)):
        print(f"threshold_{index} = {threshold}  (code {index} from {kvco / 1e6:.2f} MHz/V)")
    print(f"thresholds = {thresholds}")
    if arguments.write:
        try:
            source = path.relative_to(ROOT)
        except ValueError:
            source = path
        write_table(thresholds, source)
        print(f"wrote {TABLE}")
    failed = False
    for name in arguments.check or []:
        rows = check(load(name), thresholds)
        for row in rows:
            print(f"{Path(name).name} band {row['band']} {row['control_v']:.2f} V N {row['ratio']:.4f} "
                  f"{row['kvco'] / 1e6:.1f} MHz/V total {row['total']} cp_trim {row['trim']} (best {row['best']}) "
                  f"{row['bandwidth'] / 1e6:.3f} MHz {row['peaking']:.2f} dB")
        low = min(rows, key=lambda row: row["bandwidth"])
        high = max(rows, key=lambda row: row["bandwidth"])
        peak = max(rows, key=lambda row: row["peaking"])
        print(f"{Path(name).name}: {len(rows)} lock points, bandwidth {low['bandwidth'] / 1e6:.3f} MHz (band "
              f"{low['band']} at {low['control_v']:.2f} V) to {high['bandwidth'] / 1e6:.3f} MHz (band {high['band']} "
              f"at {high['control_v']:.2f} V), peaking up to {peak['peaking']:.2f} dB, "
              f"{sum(row['trim'] != row['best'] for row in rows)} codes other than the best")
        limits = BANDWIDTH_LIMITS_HZ
        failed = failed or low["bandwidth"] < limits[0] or high["bandwidth"] > limits[1] \
            or peak["peaking"] > PEAKING_LIMIT_DB
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
