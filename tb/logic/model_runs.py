"""Cold start, LMS and monitor figures of one corner, with the logic in Icarus closing its loops around the model."""

import argparse
import dataclasses
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
for folder in (ROOT, BENCH):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from band_choice import ChoiceError, model_choice  # noqa: E402
from model.parameters import Band, ParameterError, load  # noqa: E402
from run import BenchError, simulate  # noqa: E402

FRACTION_ONE = 1 << 16

# (nint, fraction word) of the channels every corner runs besides both ends of one band's share:
# within 1/64 of an integer, a short-period fraction, and the middle of the range with the oscillator
# drifted after band search so that the chosen band no longer reaches it and LOCK retries
NEAR_INTEGER = (15, 512)
SHORT_PERIOD = (14, 28087)
RETRY = (14, 49807)
REDUCED_CHANNELS = ((14, 52429),)

# the band whose share ends are run holds this channel
SHARE_RATIO = 14.76
SHARE_STEP = 1 / 4096

# the retry channel's drift leaves the chosen band this share of the target short at 0.95 V, more than
# the lock detector lets pass in four windows
RETRY_SHORTFALL = 0.005
PUMP_RANGE_V = (0.25, 0.95)

# the frequency error of the cold-start figure is averaged over this many reference periods (1 us)
AVERAGE_PERIODS = 125

# gain errors of the monitor cases, frozen gain against the DTC's true gain after the move
MONITOR_ERRORS = (0.055, -0.055, 0.015, -0.015)
FLAG_ABOVE = 0.05
QUIET_BELOW = 0.02

SETTLE_PPM = 1.0
SETTLE_GAIN_SHARE = 0.02
# edges run after READY to see the loop stay settled, and the tail in which a miss means it did not
OBSERVE_EDGES = 2048
OBSERVE_TAIL = 256
CALIBRATION_EDGES = 30000
# logic_bench.monitor_run gives up on a verdict after this many edges
MONITOR_EDGES = 12000
# samples of one correlation window in the monitor; n^1.5 is about the spread of its covariance sum
# n sum(ds) - sum(d) sum(s) when decisions and signs are uncorrelated
MONITOR_SAMPLES = 3960


class RunError(RuntimeError):
    pass


def channel_name(nint, fraction):
    return f"n{nint + fraction / FRACTION_ONE:.4f}".replace(".", "p")


def ratio_of(name):
    """N of a channel name such as n14p8000."""
    return float(name[1:].replace("p", "."))


def error_name(error):
    return f"{'plus' if error > 0 else 'minus'}{abs(error) * 100:g}".replace(".", "p")


def search_ladder(parameters):
    """Parameters with a tuning curve for every bank code 0 to 15, for band search.

    The oscillator bench measures only the bands that reach the tank range, but band search
    tries codes on either side. A missing code takes the curve of the nearest measured band,
    moved by the spacing at 0.6 V of the two outermost measured bands on its side for each code.
    """
    codes = sorted(parameters.bands)
    if len(codes) < 2:
        raise RunError("band search needs at least two measured bands to extend the ladder")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise RunError(f"the measured bands {codes} leave a gap in the ladder")

    def rise_per_code(lower, upper):
        bands = parameters.bands
        return (bands[upper].frequency(0.6) - bands[lower].frequency(0.6)) / (upper - lower)

    ladder = dict(parameters.bands)
    for code in range(16):
        if code in ladder:
            continue
        if code < codes[0]:
            nearest, rise = codes[0], rise_per_code(codes[0], codes[1])
        else:
            nearest, rise = codes[-1], rise_per_code(codes[-2], codes[-1])
        band = parameters.bands[nearest]
        moved = band.adc_hz + rise * (code - nearest)
        if moved.min() <= 0:
            raise RunError(f"bank code {code} extends to a frequency below zero")
        ladder[code] = Band(band.control_v, moved, band.kvco_hz_per_v)
    return dataclasses.replace(parameters, bands=ladder)


def railed(parameters, low_v=PUMP_RANGE_V[0], high_v=PUMP_RANGE_V[1]):
    """Parameters whose tuning curves stay flat outside the pump's output range, where it rails."""
    bands = {}
    for code, band in parameters.bands.items():
        inner = band.control_v[(band.control_v > low_v) & (band.control_v < high_v)]
        control = np.concatenate(([low_v - 1.0, low_v], inner, [high_v, high_v + 1.0]))
        frequency = np.array([band.frequency(min(max(volts, low_v), high_v)) for volts in control])
        gain = np.array([band.gain(volts) if low_v <= volts <= high_v else 0.0 for volts in control])
        bands[code] = Band(control, frequency, gain)
    return dataclasses.replace(parameters, bands=bands)


def share_channels(parameters, ratio=SHARE_RATIO, step=SHARE_STEP):
    """Band of ratio under the reach rule, and the lowest and highest channel word on a grid of step that
    the rule puts in that band."""
    ladder = search_ladder(parameters)
    band, _ = model_choice(ladder, ratio)
    found = [value for value in np.arange(14.40, 15.12 + step / 2, step)
             if model_choice(ladder, float(value))[0] == band]
    ends = []
    for value in (min(found), max(found)):
        nint = 14 if value < 15 else 15
        ends.append((nint, min(round((value - nint) * FRACTION_ONE), FRACTION_ONE - 1)))
    return band, ends


def retry_drift(parameters, nint, fraction):
    """Oscillator shift in Hz after band search that leaves the chosen band short of the channel at the top
    of the pump's range while its higher neighbour still reaches it."""
    ladder = search_ladder(parameters)
    ratio = nint + fraction / FRACTION_ONE
    target = ratio * parameters.reference_hz
    band, _ = model_choice(ladder, ratio)
    if band - 1 not in ladder.bands:
        raise RunError(f"band {band} has no higher neighbour for the retry")
    drift = target * (1 - RETRY_SHORTFALL) - ladder.bands[band].frequency(PUMP_RANGE_V[1])
    neighbour = ladder.bands[band - 1]
    if not neighbour.frequency(PUMP_RANGE_V[0]) + drift < target < neighbour.frequency(PUMP_RANGE_V[1]) + drift:
        raise RunError(f"after a drift of {drift / 1e6:.2f} MHz band {band - 1} does not reach N = {ratio:.5f}")
    return drift


def plan(parameters):
    """Channels of a corner, the role of each and the drift of the retry channel."""
    band, (low, high) = share_channels(parameters)
    roles = {low: f"low end of band {band}'s share", high: f"high end of band {band}'s share",
             NEAR_INTEGER: "within 1/64 of an integer", SHORT_PERIOD: "short-period fraction 3/7",
             RETRY: "drifted after band search, takes the LOCK retry"}
    return list(roles), roles, {RETRY: retry_drift(parameters, *RETRY)}


def windowed_errors(phases, ratio, periods=AVERAGE_PERIODS):
    """Frequency error of each window of periods reference periods, from the oscillator's phase in ADC
    cycles at each reference edge; entry k belongs to the window that ends at edge k + periods."""
    phases = np.asarray(phases, dtype=float)
    if phases.size <= periods:
        raise RunError(f"{phases.size} reference edges, more than {periods} are needed")
    return (phases[periods:] - phases[:-periods]) / (periods * ratio) - 1


def dtc_factor(frozen_gain, true_gain, error):
    """DTC step scale at which the frozen gain lies error above the true gain (scale_dtc divides it)."""
    if not (frozen_gain > 0 and true_gain > 0):
        raise RunError(f"gains {frozen_gain} and {true_gain} must be positive")
    return true_gain * (1 + error) / frozen_gain


def settling_time(times, frequency_errors, gains, settled_gain, ppm=SETTLE_PPM, share=SETTLE_GAIN_SHARE,
                  tail=OBSERVE_TAIL):
    """Time of the first edge from which every later edge is within ppm and the gain within share.

    Returns None when the last miss falls within the final tail edges, where staying is not seen.
    """
    if not (len(times) == len(frequency_errors) == len(gains)) or len(times) <= tail:
        raise RunError(f"settling needs more than {tail} edges of equal records, got "
                       f"{len(times)}, {len(frequency_errors)} and {len(gains)}")
    last_miss = None
    for index, (error, gain) in enumerate(zip(frequency_errors, gains)):
        if not (abs(error) <= ppm * 1e-6 and abs(gain / settled_gain - 1) <= share):
            last_miss = index
    if last_miss is None:
        return times[0]
    if last_miss >= len(times) - tail:
        return None
    return times[last_miss + 1]


def largest_magnitude(values):
    """The value furthest from zero, with its sign."""
    if not values:
        raise RunError("no values to pick from")
    return max(values, key=abs)


def monitor_counts(cases):
    """Missed and false flags and the slowest verdict, from dicts with error, flag, no_verdict and cycles.

    A case with no verdict at all within the run counts at the run's length, a lower bound.
    """
    missed = false = 0
    slowest = 0
    for case in cases:
        flagged = case["flag"] and not case["no_verdict"] and case["cycles"] is not None
        if abs(case["error"]) > FLAG_ABOVE and not flagged:
            missed += 1
        if abs(case["error"]) < QUIET_BELOW and flagged:
            false += 1
        slowest = max(slowest, MONITOR_EDGES if case["cycles"] is None else case["cycles"])
    return missed, false, slowest


def monitor_margin(case):
    """Distance of a verdict from turning, in units of the covariance's spread for uncorrelated decisions:
    the smaller of the two window sums, positive when the verdict is the one the case asks for.

    The flag needs both sums of one sign, so the smaller one turns it. A case between the two limits
    asks for neither verdict and gets None.
    """
    wanted = abs(case["error"]) > FLAG_ABOVE
    if not wanted and abs(case["error"]) >= QUIET_BELOW:
        return None
    flagged = case["flag"] and not case["no_verdict"] and case["cycles"] is not None
    smaller = min(abs(case["plus"]), abs(case["minus"]))
    return (smaller if flagged == wanted else -smaller) / MONITOR_SAMPLES ** 1.5


def collect(entries, channels):
    """Cold start and monitor records by channel; raises when a case has no result."""
    starts, monitors, cpu = {}, {}, {}
    for entry in entries:
        kind = entry.get("kind")
        if kind == "coldstart":
            starts[entry["channel"]] = entry
        elif kind == "monitor":
            monitors[(entry["channel"], entry["error"])] = entry
        elif kind == "cpu":
            cpu[(entry["channel"], entry["part"])] = entry["seconds"]
        elif kind != "note":
            raise RunError(f"a result of unknown kind: {entry}")
    missing = []
    for nint, fraction in channels:
        name = channel_name(nint, fraction)
        if name not in starts:
            missing.append(f"{name} cold start")
        elif starts[name]["ready_s"] is None:
            missing.append(f"{name} cold start, which ended in sequencer state {starts[name]['state']} "
                           f"with status {starts[name]['status']:#06x} and left no calibration for the monitor")
        for error in MONITOR_ERRORS:
            if (name, error) not in monitors:
                missing.append(f"{name} monitor at {error:+.3f}")
        for part in ("coldstart", "monitor"):
            if (name, part) not in cpu:
                missing.append(f"{name} {part} CPU time")
    if missing:
        raise RunError(f"cases without a result: {', '.join(missing)}")
    return starts, monitors, cpu


def report(starts, monitors, cpu, channels):
    lines = []
    worst_start = None
    errors = {}
    unsettled = []
    for nint, fraction in channels:
        name = channel_name(nint, fraction)
        start = starts[name]
        lines.append(f"coldstart_{name}_band = {start['band']}")
        for key in ("cp_trim", "gain_total"):
            if start.get(key) is not None:
                lines.append(f"coldstart_{name}_{key} = {start[key]}")
        if "retried" in start:
            lines.append(f"coldstart_{name}_retried = {int(start['retried'])}")
        if start.get("tail_ppm") is not None:
            lines.append(f"coldstart_{name}_tail_ppm = {start['tail_ppm']:.3f}")
        if start["ready_s"] is None:
            unsettled.append(f"{name} did not reach READY (sequencer state {start['state']})")
            continue
        lines.append(f"coldstart_{name}_ready_us = {start['ready_s'] * 1e6:.3f}")
        lines.append(f"lms_gain_error_{name}_pct = {start['gain_error'] * 100:+.3f}")
        errors[nint + fraction / FRACTION_ONE] = start["gain_error"]
        if start["settled_s"] is None:
            unsettled.append(f"{name} did not stay within {SETTLE_PPM:g} ppm and {SETTLE_GAIN_SHARE:.0%} of "
                             f"the frozen gain over the last {OBSERVE_TAIL} edges")
            continue
        figure = max(start["ready_s"], start["settled_s"])
        lines.append(f"coldstart_{name}_settled_us = {start['settled_s'] * 1e6:.3f}")
        lines.append(f"coldstart_{name}_us = {figure * 1e6:.3f}")
        if worst_start is None or figure > worst_start[1]:
            worst_start = (nint + fraction / FRACTION_ONE, figure)

    for (name, error), case in monitors.items():
        label = f"monitor_{name}_{error_name(error)}"
        lines.append(f"{label}_flag = {int(bool(case['flag']))}")
        lines.append(f"{label}_no_verdict = {int(bool(case['no_verdict']))}")
        lines.append(f"{label}_cycles = {MONITOR_EDGES if case['cycles'] is None else case['cycles']}")
        lines.append(f"{label}_sum_plus = {case['plus']}")
        lines.append(f"{label}_sum_minus = {case['minus']}")
        margin = monitor_margin(case)
        if margin is not None:
            lines.append(f"{label}_margin = {margin:.3f}")

    missed, false, slowest = monitor_counts(list(monitors.values()))
    if monitors:
        slowest_name = max(monitors, key=lambda key: MONITOR_EDGES if monitors[key]["cycles"] is None
                           else monitors[key]["cycles"])[0]
        lines.append(f"monitor_cycles_worst_ratio = {ratio_of(slowest_name):.6f}")
        for kind, cases in (("missed", [key for key, case in monitors.items() if monitor_counts([case])[0]]),
                            ("false", [key for key, case in monitors.items() if monitor_counts([case])[1]])):
            for name, error in cases:
                lines.append(f"monitor_{kind}_{name}_{error_name(error)} = 1")
    margins = [(monitor_margin(case), key) for key, case in monitors.items() if monitor_margin(case) is not None]
    if margins:
        smallest, (name, error) = min(margins)
        lines.append(f"monitor_margin_min = {smallest:.3f}")
        lines.append(f"monitor_margin_min_ratio = {ratio_of(name):.6f}")
        lines.append(f"monitor_margin_min_error_pct = {error * 100:+.2f}")
    lines.append(f"monitor_cases = {len(monitors)}")
    lines.append(f"monitor_gain_not_restored = {sum(not case['restored'] for case in monitors.values())}")
    lines.append(f"monitor_missed = {missed}")
    lines.append(f"monitor_false = {false}")
    lines.append(f"monitor_cycles = {slowest}")

    # the gain that LMS leaves needs only READY; the cold-start figure needs every channel settled
    if worst_start is not None and not unsettled:
        lines.append(f"coldstart_worst_ratio = {worst_start[0]:.6f}")
        lines.append(f"coldstart_us = {worst_start[1] * 1e6:.3f}")
    if errors and len(errors) == len(channels):
        worst = largest_magnitude(list(errors.values()))
        worst_ratio = next(ratio for ratio, error in errors.items() if error == worst)
        lines.append(f"lms_gain_error_worst_ratio = {worst_ratio:.6f}")
        lines.append(f"lms_gain_error_pct = {worst * 100:+.3f}")
        lines.append(f"dtc_gain_error = {worst:+.5f}")

    coldstart_cpu = sum(seconds for (_, part), seconds in cpu.items() if part == "coldstart")
    monitor_cpu = sum(seconds for (_, part), seconds in cpu.items() if part == "monitor")
    lines.append(f"coldstart_cpu_s = {coldstart_cpu:.1f}")
    lines.append(f"monitor_cpu_s = {monitor_cpu:.1f}")
    return lines, unsettled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters")
    parser.add_argument("--reduced", action="store_true",
                        help="the middle channel alone, for tests; the rows need the full run")
    parser.add_argument("--build", default=str(ROOT / "build" / "model_runs"),
                        help="folder for the simulator build and its logs")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build).resolve()
    parameters_path = Path(arguments.parameters).resolve()

    try:
        parameters = load(parameters_path)
        search_ladder(parameters)
        if arguments.reduced:
            channels, roles, drifts = list(REDUCED_CHANNELS), {REDUCED_CHANNELS[0]: "middle of the range"}, {}
        else:
            channels, roles, drifts = plan(parameters)
        build.mkdir(parents=True, exist_ok=True)
        listed = ",".join(f"{nint}:{fraction}:{drifts.get((nint, fraction), 0.0):.1f}" for nint, fraction in channels)
        entries = simulate("model_runs_bench", build / "results.jsonl", build=build,
                           extra_env={"MODEL_PARAMETERS": str(parameters_path), "MODEL_RUNS_CHANNELS": listed})
        starts, monitors, cpu = collect(entries, channels)
        lines, unsettled = report(starts, monitors, cpu, channels)
    except (ParameterError, ChoiceError, RunError, BenchError, OSError, ValueError, KeyError, ImportError) as error:
        print(f"model runs: {error}", file=sys.stderr)
        return 1

    if arguments.reduced:
        print("model runs, reduced: one channel, so these figures are not the rows' figures")
    print("model with the logic in Icarus, on the parameters of this corner:")
    print(f"frequency error of the cold-start figure averaged over {AVERAGE_PERIODS} reference periods (1 us)")
    for (nint, fraction), role in roles.items():
        drift = drifts.get((nint, fraction))
        print(f"channel {channel_name(nint, fraction)} ({nint} + {fraction}/65536): {role}"
              + (f", oscillator moved by {drift / 1e6:.3f} MHz after band search" if drift else ""))
    for line in lines:
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_runs_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    # an unsettled channel leaves the cold-start row without its figure, so that row fails and the other
    # rows of the bench are still judged
    print(f"coldstart_unsettled_channels = {len(unsettled)}")
    for reason in unsettled:
        print(f"model runs: cold start at {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
