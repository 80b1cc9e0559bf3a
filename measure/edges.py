"""Threshold crossings, period and frequency of sampled waveforms."""

import numpy as np


class EdgeError(ValueError):
    pass


DIRECTIONS = ("rise", "fall", "both")


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise EdgeError(f"time and values differ in shape ({time.shape} against {values.shape})")
    if time.size < 2:
        raise EdgeError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise EdgeError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise EdgeError("time is not monotonic")
    return time, values


def crossings(time, values, level, direction="rise"):
    """Times at which values cross level, linearly interpolated between samples."""
    if direction not in DIRECTIONS:
        raise EdgeError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    time, values = _waveform(time, values)
    above = values >= level

    # a sample exactly on the level counts once, at the step that reaches it
    start = np.flatnonzero(above[:-1] != above[1:])
    if direction == "rise":
        start = start[~above[start]]
    elif direction == "fall":
        start = start[above[start]]

    v0 = values[start]
    v1 = values[start + 1]
    t0 = time[start]
    t1 = time[start + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(edges, start, stop):
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def period(time, values, level, start=None, stop=None, direction="rise", min_edges=3, *, swing):
    """Mean period between the first and last crossing inside [start, stop].

    Every cycle between the crossings used must swing at least swing (peak to peak), because the
    crossings of numerical noise on a dead or dying oscillator give periods too.
    """
    if min_edges < 2:
        raise EdgeError("a period needs at least two edges")
    if not swing > 0:
        raise EdgeError(f"the swing floor must be positive, not {swing!r}")
    time, values = _waveform(time, values)
    edges = _window(crossings(time, values, level, direction), start, stop)
    if edges.size < min_edges:
        raise EdgeError(f"found {edges.size} {direction} crossings of {level} in the window, "
                        f"at least {min_edges} are needed")
    bounds = np.searchsorted(time, edges)
    for first, last in zip(bounds[:-1], bounds[1:]):
        cycle = values[first:last + 1]
        if cycle.max() - cycle.min() < swing:
            raise EdgeError(f"the cycle from {time[first]:.6g} s swings {cycle.max() - cycle.min():.3g}, "
                            f"below the floor of {swing:g}")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(time, values, level, start=None, stop=None, direction="rise", min_edges=3, *, swing):
    return 1.0 / period(time, values, level, start, stop, direction, min_edges, swing=swing)



def settling(time, values, level, start, stop, *, swing):
    """Final frequency of an oscillator whose frequency settles exponentially.

    Each cycle's frequency between start and stop is fitted by final + excess * exp(-(t - stop) / tau),
    by least squares over a grid of time constants. Returns (final, excess, tau), the excess being that at
    stop. A frequency that moves by less than 5 ppm over the window is taken as settled, with no excess;
    one whose best time constant is four times the window or more does not settle within sight, and fails.
    """
    time, values = _waveform(time, values)
    found = _window(crossings(time, values, level, "rise"), start, stop)
    period(time, values, level, start, stop, min_edges=8, swing=swing)
    middle = (found[1:] + found[:-1]) / 2 - stop
    cycle = 1 / np.diff(found)
    slope, mean = np.polyfit(middle, cycle, 1)
    span = middle[-1] - middle[0]
    if abs(slope * span) < 5e-6 * mean:
        return float(np.mean(cycle)), 0.0, float("inf")
    best = None
    for tau in np.geomspace(span / 50, 4 * span, 400):
        basis = np.column_stack((np.ones_like(middle), np.exp(-middle / tau)))
        solution = np.linalg.lstsq(basis, cycle, rcond=None)[0]
        error = float(np.sum((basis @ solution - cycle) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    _, tau, (final, excess) = best
    if tau >= 3.9 * span:
        raise EdgeError(f"the frequency does not settle within sight: it moves {slope * span / mean * 1e6:.0f} ppm "
                        f"over the window with no sign of a final value")
    return float(final), float(excess), float(tau)


def slopes(time, values, level, delta, direction="rise"):
    """Slope at each crossing of level, over the span from level - delta to level + delta.

    Every crossing of level must have its own crossings of both bounds within the same edge, so a
    glitch or an edge that stops short of a bound fails rather than borrowing a neighbour's.
    """
    if direction not in ("rise", "fall"):
        raise EdgeError(f"direction must be rise or fall, not {direction!r}")
    if not delta > 0:
        raise EdgeError(f"the span must be positive, not {delta!r}")
    time, values = _waveform(time, values)
    centre = crossings(time, values, level, direction)
    low = crossings(time, values, level - delta, direction)
    high = crossings(time, values, level + delta, direction)
    if not (centre.size == low.size == high.size):
        raise EdgeError(f"{centre.size} crossings of {level:g} against {low.size} and {high.size} of its bounds")
    first, last = (low, high) if direction == "rise" else (high, low)
    if np.any(first > centre) or np.any(last < centre) or np.any(first[1:] < centre[:-1]):
        raise EdgeError("the crossings of the bounds do not bracket their edges")
    sign = 1 if direction == "rise" else -1
    return sign * 2 * delta / (last - first)
