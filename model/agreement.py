"""Agreement of the model's and the transistor loop's responses to the settling run's phase step."""

import argparse
import csv
import dataclasses
import math
import sys
from dataclasses import dataclass

import numpy as np

from model import driver
from model.parameters import ParameterError, load

SETTLED_CYCLES = 32
GAIN_CHECK = (0.8, 1.2)
FIT_RANGE = (0.5, 2.0)
FIT_GRID = 16
FIT_STEPS = 24


class AgreementError(ValueError):
    pass


@dataclass
class Agreement:
    share_of_step: float

    @property
    def mismatch_pct(self):
        return 100 * self.share_of_step


def normalise(errors, settled_cycles=SETTLED_CYCLES):
    """(e - e_settled) / (e_0 - e_settled), with e_settled the mean of the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * settled_cycles:
        raise AgreementError(f"{errors.size} phase errors, at least {2 * settled_cycles} are needed")
    if not np.all(np.isfinite(errors)):
        raise AgreementError("phase errors hold values that are not finite")
    settled = float(np.mean(errors[-settled_cycles:]))
    step = errors[0] - settled
    if abs(step) < 10 * float(np.std(errors[-settled_cycles:])) or step == 0:
        raise AgreementError("the first error does not stand out of the settled errors; there is no step")
    return (errors - settled) / step


def compare(model, measured):
    """Largest difference of two normalised responses over the window, as a share of the step.

    A share of each cycle's own response would magnify the DTC's per-cycle error in the tail, where
    the response is small, so the step is the only scale.
    """
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.ndim != 1:
        raise AgreementError("the two responses need the same number of cycles")
    return Agreement(float(np.max(np.abs(model - measured))))


def scaled_pump(parameters, scale):
    """The parameters with the pump's gain near lock and its static currents scale times theirs,
    which moves Icp Kvco by scale for errors near lock and far from it alike."""
    return dataclasses.replace(parameters, pump_gain_a=parameters.pump_gain_a * scale,
                               pump_current_a=parameters.pump_current_a * scale,
                               pump_up_a=parameters.pump_up_a * scale, pump_down_a=parameters.pump_down_a * scale)


def near_lock_gain(parameters, scale):
    """The parameters with the pump's charge slope near lock alone scale times theirs."""
    return dataclasses.replace(parameters, pump_gain_a=parameters.pump_gain_a * scale)


def model_response(parameters, nint, fraction, start_error_s, cycles):
    """Normalised phase errors of the cycle model from the settling run's preset start error."""
    return normalise(driver.run(parameters, nint, fraction, cycles, start_error_s=start_error_s).error_s)


def read_step_response(path):
    """Phase errors of the loop bench's step_response.csv (time_s, phase_error_s, vctrl_v)."""
    try:
        with open(path, newline="") as stream:
            text = stream.read()
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    if not text.endswith("\n"):
        raise AgreementError(f"{path} ends inside a line: the file is truncated")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:2] != ["time_s", "phase_error_s"]:
        raise AgreementError(f"{path} does not start with the columns time_s, phase_error_s")
    times, errors = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            times.append(float(row[0]))
            errors.append(float(row[1]))
        except (IndexError, ValueError) as error:
            raise AgreementError(f"{path} line {number} is not two numbers: {row!r}") from error
    times = np.asarray(times)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise AgreementError(f"{path} holds fewer than two cycles or times that do not rise")
    return times, np.asarray(errors)


def model_start(parameters, nint, fraction, errors):
    """The model's start error that puts it as far from its own settled error as the run starts from
    the run's.

    The two settle at errors some picoseconds apart (the pump's offset as each sees it), and the pump's
    charge law bends at a fixed distance from the settled point, so the two must start equally far
    from it.
    """
    settled = float(np.mean(np.asarray(errors, dtype=float)[-SETTLED_CYCLES:]))
    first = driver.run(parameters, nint, fraction, len(errors), start_error_s=float(errors[0])).error_s
    return float(np.mean(first[-SETTLED_CYCLES:])) + float(errors[0]) - settled


def step_mismatch(parameters, nint, fraction, errors):
    """Agreement of the cycle model with a measured response, from the same step."""
    measured = normalise(errors)
    start = model_start(parameters, nint, fraction, errors)
    return compare(model_response(parameters, nint, fraction, start, len(errors)), measured)


def gain_check(parameters, nint, fraction, start_error_s, cycles):
    """The figure that the model with its near-lock pump gain 20 % low and 20 % high gives against
    itself, from the same start; returns {scale: Agreement}."""
    nominal = model_response(parameters, nint, fraction, start_error_s, cycles)
    return {scale: compare(nominal, model_response(near_lock_gain(parameters, scale), nint, fraction,
                                                   start_error_s, cycles))
            for scale in GAIN_CHECK}


def fitted_gain(parameters, nint, fraction, errors):
    """The scale of the near-lock pump gain at which the model's response best fits a measured one, in the
    least-squares sense over every cycle.

    A 20 % gain error moves the largest difference by only 3 to 8 % of the step, about what the DTC's
    and the pump's small errors do, so the gain is read from the whole response instead. The cost has one
    minimum over FIT_RANGE, found on a logarithmic grid and then by golden section.
    """
    measured = normalise(errors)
    start = model_start(parameters, nint, fraction, errors)

    def cost(log_scale):
        scaled = near_lock_gain(parameters, math.exp(log_scale))
        return float(np.mean((model_response(scaled, nint, fraction, start, len(errors)) - measured) ** 2))

    grid = np.linspace(math.log(FIT_RANGE[0]), math.log(FIT_RANGE[1]), FIT_GRID)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise AgreementError(f"the fitted gain lies at the end of {FIT_RANGE}: the model cannot follow the run")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    cost_low, cost_high = cost(inner_low), cost(inner_high)
    for _ in range(FIT_STEPS):
        if cost_low < cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = cost(inner_high)
    return math.exp((low + high) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against a measured step response, or against itself "
                                                 "with Icp Kvco moved")
    parser.add_argument("parameters")
    parser.add_argument("--measured", help="the loop bench's step_response.csv")
    parser.add_argument("--nint", type=int, default=14)
    parser.add_argument("--fraction", type=int, default=52429)
    parser.add_argument("--window", type=float, default=0.6e-6)
    parser.add_argument("--start", type=float, default=100e-12)
    arguments = parser.parse_args(argv)
    parameters = load(arguments.parameters)
    if arguments.measured:
        _, errors = read_step_response(arguments.measured)
        result = step_mismatch(parameters, arguments.nint, arguments.fraction, errors)
        start = model_start(parameters, arguments.nint, arguments.fraction, errors)
        checks = gain_check(parameters, arguments.nint, arguments.fraction, start, len(errors))
        for scale, check in checks.items():
            print(f"step_gain_{round(scale * 100)}pct_mismatch_pct = {check.mismatch_pct:.2f}")
        smallest = min(check.mismatch_pct for check in checks.values())
        print(f"step_gain_check_pct = {smallest:.2f}")
        print(f"step_mismatch_pct = {result.mismatch_pct:.2f}")
        gain = fitted_gain(parameters, arguments.nint, arguments.fraction, errors)
        print(f"step_gain_fit = {gain:.4f}")
        print(f"step_gain_fit_error_pct = {abs(gain - 1) * 100:.2f}")
        return
    cycles = int(round(arguments.window * parameters.reference_hz)) + 1
    nominal = model_response(parameters, 14, 52429, arguments.start, cycles)
    for scale in (0.8, 0.9, 1.1, 1.2):
        result = compare(nominal, model_response(scaled_pump(parameters, scale), 14, 52429, arguments.start, cycles))
        print(f"icp_kvco_{round(scale * 100)}pct_mismatch_pct = {result.mismatch_pct:.2f}")
        result = compare(nominal, model_response(near_lock_gain(parameters, scale), 14, 52429, arguments.start, cycles))
        print(f"near_lock_{round(scale * 100)}pct_mismatch_pct = {result.mismatch_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, AgreementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
