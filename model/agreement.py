"""Agreement of the model's and the transistor loop's responses to the settling run's phase step."""

import argparse
import csv
import dataclasses
import sys
from dataclasses import dataclass

import numpy as np

from model import driver
from model.parameters import ParameterError, load

SETTLED_CYCLES = 32
RESPONSE_FLOOR = 0.3


class AgreementError(ValueError):
    pass


@dataclass
class Agreement:
    share_of_step: float
    share_of_response: float

    @property
    def mismatch_pct(self):
        return 100 * max(self.share_of_step, self.share_of_response)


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
    """Largest difference of two normalised responses over the window, as a share of the step, and
    as a share of the model's response wherever that is at least RESPONSE_FLOOR of the step.

    The first catches a wrong tail or offset. The second catches a loop gain 20 % off, which the
    first alone does not (it moves the largest difference by only about 10 % of the step).
    """
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.ndim != 1:
        raise AgreementError("the two responses need the same number of cycles")
    difference = np.abs(model - measured)
    large = np.abs(model) >= RESPONSE_FLOOR
    return Agreement(float(np.max(difference)), float(np.max(difference[large] / np.abs(model[large]))))


def scaled_pump(parameters, scale):
    """The parameters with the pump's gain near lock and its static currents scale times theirs,
    which moves Icp Kvco by scale for errors near lock and far from it alike."""
    return dataclasses.replace(parameters, pump_gain_a=parameters.pump_gain_a * scale,
                               pump_current_a=parameters.pump_current_a * scale,
                               pump_up_a=parameters.pump_up_a * scale, pump_down_a=parameters.pump_down_a * scale)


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


def step_mismatch(parameters, nint, fraction, errors):
    """Agreement of the cycle model with a measured response, from the same first error."""
    measured = normalise(errors)
    return compare(model_response(parameters, nint, fraction, float(errors[0]), len(errors)), measured)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against a measured step response, or against itself "
                                                 "with Icp Kvco moved")
    parser.add_argument("parameters")
    parser.add_argument("--measured", help="the loop bench's step_response.csv")
    parser.add_argument("--nint", type=int, default=14)
    parser.add_argument("--fraction", type=int, default=52429)
    parser.add_argument("--window", type=float, default=1.2e-6)
    arguments = parser.parse_args(argv)
    parameters = load(arguments.parameters)
    if arguments.measured:
        _, errors = read_step_response(arguments.measured)
        result = step_mismatch(parameters, arguments.nint, arguments.fraction, errors)
        print(f"step_share_of_step_pct = {result.share_of_step * 100:.2f}")
        print(f"step_share_of_response_pct = {result.share_of_response * 100:.2f}")
        print(f"step_mismatch_pct = {result.mismatch_pct:.2f}")
        return
    cycles = int(round(arguments.window * parameters.reference_hz)) + 1
    nominal = model_response(parameters, 14, 52429, 200e-12, cycles)
    for scale in (0.8, 0.9, 1.1, 1.2):
        result = compare(nominal, model_response(scaled_pump(parameters, scale), 14, 52429, 200e-12, cycles))
        name = f"icp_kvco_{round(scale * 100)}pct"
        print(f"{name}_share_of_step_pct = {result.share_of_step * 100:.2f}")
        print(f"{name}_share_of_response_pct = {result.share_of_response * 100:.2f}")
        print(f"{name}_mismatch_pct = {result.mismatch_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, AgreementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
