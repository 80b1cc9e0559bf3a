"""Phase error, lock error, divider count and correction sign of a locked loop."""

import numpy as np


class LockError(ValueError):
    pass


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise LockError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise LockError(f"{name} edges hold values that are not finite")
    if np.any(np.diff(edges) <= 0):
        raise LockError(f"{name} edges are not strictly increasing")
    return edges


def phase_errors(ref_edges, div_edges):
    """Signed t_div - t_ref for each reference edge and the divider edge nearest to it (positive: div late)."""
    ref = _edges(ref_edges, "reference")
    div = _edges(div_edges, "divider")
    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def lock_error(errors, last=32):
    """Largest |error| over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if last < 1:
        raise LockError("last must be at least one cycle")
    if errors.ndim != 1 or errors.size < last:
        raise LockError(f"{errors.size} phase errors, the last {last} are needed")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise LockError("phase errors hold values that are not finite")
    return float(np.max(np.abs(tail)))


def cycle_counts(clock_edges, div_edges):
    """Clock edges in each divider period (t_div[k], t_div[k + 1]]."""
    clock = _edges(clock_edges, "clock")
    div = _edges(div_edges, "divider")
    if div.size < 2:
        raise LockError("a divider period needs two divider edges")
    if clock[0] >= div[0] or clock[-1] < div[-1]:
        raise LockError("clock edges do not span the divider edges")
    return np.diff(np.searchsorted(clock, div, side="right"))


def count_errors(clock_edges, div_edges, moduli):
    """Divider periods whose clock count differs from the modulus issued for that period."""
    counts = cycle_counts(clock_edges, div_edges)
    moduli = np.asarray(moduli)
    if moduli.shape != counts.shape:
        raise LockError(f"{moduli.size} moduli for {counts.size} divider periods")
    return int(np.count_nonzero(counts != moduli))


def cycle_charges(time, current, ref_edges, before=None):
    """Charge of current in each reference cycle, taken from midway before each reference edge to
    midway after it, so that a pump pulse that starts before its edge (divider early) stays in its cycle.
    With before, each window starts that long before its edge instead, for a waveform that begins
    shortly before the first edge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise LockError("time and current need the same shape and at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise LockError("time or current holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise LockError("time is not monotonic")
    ref = _edges(ref_edges, "reference")
    if ref.size < 2:
        raise LockError("reference cycles need two reference edges")

    if before is None:
        middle = (ref[:-1] + ref[1:]) / 2
        bounds = np.concatenate(([ref[0] - (middle[0] - ref[0])], middle, [ref[-1] + (ref[-1] - middle[-1])]))
    else:
        if not 0 < before < np.min(np.diff(ref)):
            raise LockError("before must lie inside one reference period")
        bounds = np.concatenate((ref - before, [2 * ref[-1] - ref[-2] - before]))
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise LockError("waveform does not cover the first and last reference cycles")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(bounds, time, cumulative))


def wrong_sign_cycles(charges, errors, dead_band=0.0):
    """Cycles whose pump charge does not oppose the phase error.

    A late divider (positive error) must get a positive charge, which raises the
    control voltage. Cycles with |error| <= dead_band are not judged; outside it a
    zero charge counts as wrong.
    """
    charges = np.asarray(charges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if charges.ndim != 1 or charges.shape != errors.shape or charges.size == 0:
        raise LockError(f"{charges.size} charges for {errors.size} phase errors")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors))):
        raise LockError("charges or errors hold values that are not finite")
    if dead_band < 0:
        raise LockError("dead band must not be negative")
    judged = np.abs(errors) > dead_band
    wrong = np.sign(charges) != np.sign(errors)
    return int(np.count_nonzero(judged & wrong))
