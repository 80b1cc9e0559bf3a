"""Impulse sensitivity function of an oscillator from charge kicks, and phase noise from it.

Phase noise and random jitter from these functions are estimates from simulated sensitivities and
device noise: ngspice has no periodic noise analysis and its devices are silent in a transient.
"""

import math

import numpy as np


class IsfError(ValueError):
    pass


def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise IsfError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds values that are not finite")
    return values


def kick_steps(crossings, rising, kicks, before, guard):
    """Time shift of the zero crossings that each kick leaves behind.

    Around each kick, the crossings from the previous kick to the next (one median spacing at either
    end of the series) are fitted by one line in the crossing's index (the local half period), an
    offset between rising and falling crossings, and a step at the kick. Crossings from before ahead
    of a kick to guard after it are left out, so each step is the shift once the kick's fast transient
    has passed. Returns the shifts in seconds (negative for a phase advance) and the rms residual of
    the fits.
    """
    crossings = _vector(crossings, "crossing times")
    kicks = _vector(kicks, "kick times")
    rising = np.asarray(rising, dtype=bool)
    if rising.shape != crossings.shape:
        raise IsfError("every crossing needs a direction")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise IsfError("crossing and kick times must increase")

    if kicks.size < 2:
        raise IsfError("at least two kicks are needed to set the fitting window")

    kept = np.ones(crossings.size, dtype=bool)
    for time in kicks:
        kept &= ~((crossings > time - before) & (crossings < time + guard))
    spacing = float(np.median(np.diff(kicks)))
    bounds = np.concatenate(([kicks[0] - spacing], kicks, [kicks[-1] + spacing]))
    index = np.arange(crossings.size, dtype=float)
    shifts, residuals = [], []
    for number, time in enumerate(kicks):
        earlier = kept & (crossings > bounds[number] + guard) & (crossings < time - before)
        later = kept & (crossings > time + guard) & (crossings < bounds[number + 2] - before)
        if np.count_nonzero(earlier) < 2 or np.count_nonzero(later) < 2:
            raise IsfError(f"kick {number} at {time:.6g} s has fewer than two usable crossings on a side")
        used = earlier | later
        basis = np.column_stack((np.ones(np.count_nonzero(used)), index[used] - index[used].mean(),
                                 (~rising[used]).astype(float), later[used].astype(float)))
        if not rising[used].any() or rising[used].all():
            basis = basis[:, [0, 1, 3]]
        solution, _, rank, _ = np.linalg.lstsq(basis, crossings[used], rcond=None)
        if rank < basis.shape[1]:
            raise IsfError(f"the step of kick {number} cannot be separated from the period")
        shifts.append(solution[-1])
        residuals.append(crossings[used] - basis @ solution)
    return np.array(shifts), float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def kick_phases(rising_crossings, kicks):
    """Phase of the cycle (0 to 2 pi from a rising crossing) at which each kick falls."""
    rising_crossings = _vector(rising_crossings, "rising crossings")
    kicks = _vector(kicks, "kick times")
    slot = np.searchsorted(rising_crossings, kicks) - 1
    if np.any(slot < 0) or np.any(slot + 1 >= rising_crossings.size):
        raise IsfError("a kick falls outside the recorded cycles")
    start = rising_crossings[slot]
    return 2 * math.pi * (kicks - start) / (rising_crossings[slot + 1] - start)


def isf_samples(shifts, signs, period, charge, q_max):
    """Gamma at each pair of opposite kicks, and the part common to both (a numerical artefact).

    Kicks come in pairs of charge +charge then -charge at the same phase. Gamma is the odd part of the
    phase step scaled by q_max / charge; the even part (drift, time-step changes, second order) cancels.
    """
    shifts = _vector(shifts, "shifts")
    signs = _vector(signs, "signs")
    if shifts.size != signs.size or shifts.size % 2:
        raise IsfError("kicks must come in pairs with a sign each")
    if not (np.all(signs[0::2] > 0) and np.all(signs[1::2] < 0)):
        raise IsfError("each pair must be a positive kick followed by a negative one")
    if not (period > 0 and charge > 0 and q_max > 0):
        raise IsfError("period, charge and q_max must be positive")
    steps = -2 * math.pi * shifts / period
    odd = (steps[0::2] - steps[1::2]) / 2
    even = (steps[0::2] + steps[1::2]) / 2
    return odd * q_max / charge, even


def fourier(phases, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at phases; returns a callable."""
    phases = _vector(phases, "phases")
    values = _vector(values, "values")
    if phases.size != values.size:
        raise IsfError("phases and values differ in length")
    if phases.size < 2 * harmonics + 1:
        raise IsfError(f"{phases.size} samples cannot fit {harmonics} harmonics")

    def basis(angle):
        angle = np.asarray(angle, dtype=float)
        rows = [np.ones_like(angle)]
        for order in range(1, harmonics + 1):
            rows += [np.cos(order * angle), np.sin(order * angle)]
        return np.column_stack(rows)

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return lambda angle: basis(np.atleast_1d(angle)) @ coefficients


def white_and_flicker(frequency, density, corner_low, corner_high):
    """White level and flicker coefficient K (density K / f) of a noise density.

    The white level is the mean density above corner_high; K is the mean of (density - white) * f
    below corner_low, floored at zero.
    """
    frequency = _vector(frequency, "frequency")
    density = _vector(density, "density")
    if frequency.size != density.size:
        raise IsfError("frequency and density differ in length")
    if np.any(density < 0):
        raise IsfError("a noise density is negative")
    high = frequency >= corner_high
    low = frequency <= corner_low
    if not high.any() or not low.any():
        raise IsfError("the noise sweep does not reach both ends of the fit")
    white = float(np.mean(density[high]))
    flicker = float(max(np.mean((density[low] - white) * frequency[low]), 0.0))
    return white, flicker


def phase_noise(offsets, gamma, phases, white, flicker, stationary, q_max, sides, cross=0.0):
    """Single-sideband phase noise L(f) in dBc/Hz at each offset, with the 1/f^3 corner, an estimate from
    simulated sensitivities and device noise.

    Hajimiri and Lee's formulation with cyclostationary sources: at bias point j (phase phases[j]) a
    source has white density white[j] and flicker density flicker[j] / f, and its effective ISF is
    gamma(phase) times their square root. Stationary white sources at the same node add stationary *
    mean(gamma^2). sides counts identical nodes (2 for a differential tank, whose second node sees the
    same function half a cycle later); cross is the cross-spectral density of the stationary sources
    between the two, which adds cross * mean(gamma(x) gamma(x + pi)).

        L(f) = sides * (mean(gamma^2 white) + stationary * gamma_rms^2 + cross * mean(gamma(x) gamma(x + pi))
                        + mean(gamma sqrt(flicker))^2 / f) / (2 q_max^2 (2 pi f)^2)
    """
    offsets = _vector(offsets, "offsets")
    phases = _vector(phases, "bias phases")
    white = _vector(white, "white densities")
    flicker = _vector(flicker, "flicker coefficients")
    if not (phases.size == white.size == flicker.size):
        raise IsfError("bias points differ in length")
    if np.any(offsets <= 0) or np.any(white < 0) or np.any(flicker < 0) or stationary < 0:
        raise IsfError("offsets must be positive and densities not negative")
    if not (q_max > 0 and sides >= 1):
        raise IsfError("q_max must be positive and sides at least one")
    if sides == 1 and cross != 0:
        raise IsfError("a cross-spectral density needs a second node")
    dense = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gamma_rms2 = float(np.mean(gamma(dense) ** 2))
    at_bias = gamma(phases)
    mirror = float(np.mean(gamma(dense) * gamma(dense + math.pi))) if sides > 1 else 0.0
    white_effective = float(np.mean(at_bias ** 2 * white)) + stationary * gamma_rms2 + cross * mirror
    flicker_effective = float(np.mean(at_bias * np.sqrt(flicker))) ** 2
    if white_effective <= 0:
        raise IsfError("no white noise reaches the phase")
    density = sides * (white_effective + flicker_effective / offsets) / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)
    return 10 * np.log10(density), flicker_effective / white_effective, white_effective, flicker_effective


def figure_of_merit(offset, dbc_hz, carrier, power):
    """FoM in dBc/Hz (positive, larger is better): -L + 20 log10(f0 / df) - 10 log10(P / 1 mW).

    With L from phase_noise it is an estimate from simulated sensitivities and device noise.
    """
    if not (offset > 0 and carrier > 0 and power > 0) or not math.isfinite(dbc_hz):
        raise IsfError("offset, carrier and power must be positive and L finite")
    return -dbc_hz + 20 * math.log10(carrier / offset) - 10 * math.log10(power / 1e-3)
