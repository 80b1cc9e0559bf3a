"""Charge-pump and detector figures from per-cycle measurements."""

import numpy as np


class PumpError(ValueError):
    pass


def _pairs(x, y, name_x, name_y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise PumpError(f"{x.size} {name_x} for {y.size} {name_y}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise PumpError(f"{name_x} or {name_y} hold values that are not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise PumpError(f"{name_x} repeat a value")
    return x, y


def zero_crossing(errors, charges, resolution=0.05e-12):
    """Phase error at which the net charge per cycle is zero, and the charge's slope there.

    The charge of a tri-state pump is a hinge: a constant (the up and down currents' difference over
    the reset pulse) plus the up current times a late error and the down current times an early one,
    the two slopes meeting where the edges coincide. That hinge is fitted by least squares over a
    grid of hinge positions, and the fitted line is solved for zero charge. The charge must rise with
    the error on both sides (a late divider pumps up).
    """
    errors, charges = _pairs(errors, charges, "phase errors", "charges")
    if errors.size < 5:
        raise PumpError(f"{errors.size} points, at least 5 are needed")
    if not (charges[0] < 0 < charges[-1]):
        raise PumpError("the charge does not run from negative to positive over the sweep")
    best = None
    for hinge in np.arange(errors[1], errors[-2] + resolution, resolution):
        basis = np.column_stack((np.ones_like(errors), np.maximum(errors - hinge, 0), np.minimum(errors - hinge, 0)))
        solution, residual, *_ = np.linalg.lstsq(basis, charges, rcond=None)
        error = float(np.sum((basis @ solution - charges) ** 2))
        if best is None or error < best[0]:
            best = (error, hinge, solution)
    _, hinge, (constant, late, early) = best
    if late <= 0 or early <= 0:
        raise PumpError("the fitted charge does not rise with the phase error on both sides")
    slope = late if constant < 0 else early
    return float(hinge - constant / slope), float(slope)


def value_at(x, y, at):
    """y linearly interpolated at one x inside the measured range."""
    x, y = _pairs(x, y, "abscissae", "values")
    if not x[0] <= at <= x[-1]:
        raise PumpError(f"{at:.4g} lies outside the measured range {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(at, x, y))


def pulse_widths(time, values, level, starts, stops):
    """Width of the high pulse inside each window, zero where the signal stays low.

    A window that opens or closes high, or holds more than one pulse, fails, since its width
    would belong to a neighbouring cycle.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise PumpError("time and values need the same shape and at least two points")
    widths = []
    for start, stop in zip(starts, stops):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise PumpError(f"no samples between {start:.4g} and {stop:.4g} s")
        if np.interp(start, time, values) >= level or np.interp(stop, time, values) >= level:
            raise PumpError(f"the pulse window {start:.4g} to {stop:.4g} s opens or closes high")
        window = np.flatnonzero(inside)
        span = np.arange(max(window[0] - 1, 0), min(window[-1] + 2, time.size))
        t, v = time[span], values[span]
        above = v >= level
        turns = np.flatnonzero(above[:-1] != above[1:])
        if turns.size == 0:
            widths.append(0.0)
            continue
        if turns.size != 2:
            raise PumpError(f"{turns.size // 2 or 1} pulses or a broken pulse between {start:.4g} and {stop:.4g} s")
        crossings = t[turns] + (level - v[turns]) * (t[turns + 1] - t[turns]) / (v[turns + 1] - v[turns])
        widths.append(float(crossings[1] - crossings[0]))
    return np.array(widths)
