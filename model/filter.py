"""Third-order passive loop filter: C1 in series with R1, C2 across the input, then R3 and C3."""

import math
from dataclasses import dataclass

import numpy as np


class FilterError(ValueError):
    pass


@dataclass(frozen=True)
class LoopFilter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise FilterError(f"filter {name} must be a positive finite number, not {value!r}")

    def impedance(self, frequency):
        """Transimpedance vctrl / input current (ohm) at each frequency."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        branch = 1 / (self.r1 + 1 / (s * self.c1))
        output = 1 / (self.r3 + 1 / (s * self.c3))
        shunt = 1 / (branch + s * self.c2 + output)
        return shunt / (1 + s * self.r3 * self.c3)

    def polynomials(self):
        """Numerator and denominator of Zt(s), highest power first."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        numerator = np.array([r1 * c1, 1.0])
        denominator = np.array([r1 * c1 * c2 * r3 * c3,
                                r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2),
                                c1 + c2 + c3,
                                0.0])
        return numerator, denominator

    def state_space(self):
        """A and b of x' = A x + b i with x = (v(zero), v(in), v(out)) and i the current into the input."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                      [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                      [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
        b = np.array([0.0, 1 / c2, 0.0])
        return a, b

    def held_state_space(self, resistance):
        """A and b with the input tied through resistance to a source, whose voltage is then the input u."""
        a, b = self.state_space()
        a = a.copy()
        a[1, 1] -= 1 / (resistance * self.c2)
        return a, b / resistance


def fit(frequency, impedance, start, iterations=60):
    """Element values whose transimpedance matches the measured one, and the worst relative error.

    Levenberg-Marquardt on the logarithms of the five values, weighting every point by the
    measured magnitude, from the start values (a LoopFilter). The transimpedance fixes only four
    combinations of the five values (its polynomial coefficients), so the fit settles on the member
    of that family nearest the start; vctrl's response to the pump is the same for each, and only
    the input impedance that the pre hold sees differs.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 8:
        raise FilterError("the transimpedance needs at least eight points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise FilterError("the transimpedance holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FilterError("the transimpedance's frequencies must be positive and increasing")
    if np.any(np.abs(impedance) == 0):
        raise FilterError("the transimpedance has a zero magnitude")

    def residual(logs):
        model = LoopFilter(*np.exp(logs)).impedance(frequency)
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate((error.real, error.imag))

    logs = np.log([start.r1, start.c1, start.c2, start.r3, start.c3])
    damping = 1e-3
    cost = float(np.sum(residual(logs) ** 2))
    for _ in range(iterations):
        base = residual(logs)
        jacobian = np.empty((base.size, logs.size))
        for k in range(logs.size):
            moved = logs.copy()
            moved[k] += 1e-6
            jacobian[:, k] = (residual(moved) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = logs + np.clip(step, -1, 1)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                logs, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(step)) < 1e-10:
            break

    fitted = LoopFilter(*(float(value) for value in np.exp(logs)))
    error = np.abs(fitted.impedance(frequency) - impedance) / np.abs(impedance)
    return fitted, float(np.max(error))
