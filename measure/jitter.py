"""RMS jitter integrated from a single-sideband phase-noise density."""

import math

import numpy as np


class JitterError(ValueError):
    pass


def integrated_phase_noise(freq, dbc_hz, f1, f2):
    """Integral of L(f) in 1/Hz x Hz from f1 to f2, with L linear in dB against log f between points."""
    freq = np.asarray(freq, dtype=float)
    level = np.asarray(dbc_hz, dtype=float)
    if freq.ndim != 1 or freq.shape != level.shape or freq.size < 2:
        raise JitterError("frequency and density need the same shape and at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(level))):
        raise JitterError("frequency or density holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise JitterError("frequency must be positive and strictly increasing")
    if not freq[0] <= f1 < f2 <= freq[-1]:
        raise JitterError(f"band {f1:.4g} to {f2:.4g} Hz is empty or outside the grid "
                          f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")

    inside = (freq > f1) & (freq < f2)
    log_grid = np.log10(freq)
    edges = np.concatenate(([f1], freq[inside], [f2]))
    levels = np.interp(np.log10(edges), log_grid, level)

    total = 0.0
    for fa, fb, la, lb in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        density = 10 ** (la / 10)
        ratio = fb / fa
        slope = (lb - la) / (10 * math.log10(ratio))
        if abs(slope + 1) < 1e-9:
            total += density * fa * math.log(ratio)
        else:
            total += density * fa * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def rms_jitter(freq, dbc_hz, f1, f2, carrier):
    """RMS jitter in seconds at the carrier from L(f) in dBc/Hz integrated over f1 to f2."""
    if not carrier > 0:
        raise JitterError("carrier frequency must be positive")
    phase_rad = math.sqrt(2 * integrated_phase_noise(freq, dbc_hz, f1, f2))
    return phase_rad / (2 * math.pi * carrier)
