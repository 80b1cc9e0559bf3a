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


def period(time, values, level, start=None, stop=None, direction="rise", min_edges=3):
    """Mean period between the first and last crossing inside [start, stop]."""
    if min_edges < 2:
        raise EdgeError("a period needs at least two edges")
    edges = _window(crossings(time, values, level, direction), start, stop)
    if edges.size < min_edges:
        raise EdgeError(f"found {edges.size} {direction} crossings of {level} in the window, "
                        f"at least {min_edges} are needed")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(time, values, level, start=None, stop=None, direction="rise", min_edges=3):
    return 1.0 / period(time, values, level, start, stop, direction, min_edges)
