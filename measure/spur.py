"""Tone amplitude, FM spur level and worst spur of a phase sequence."""

import math

import numpy as np


class SpurError(ValueError):
    pass


FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def tone_amplitude(time, values, frequency, start=None, stop=None, points_per_cycle=64):
    """Peak amplitude of the sinusoid at frequency, over the whole cycles inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpurError("time and values need the same shape and at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise SpurError("time is not monotonic")
    if not frequency > 0:
        raise SpurError("tone frequency must be positive")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"window {start:.4g} to {stop:.4g} s is empty or outside the waveform")

    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 2:
        raise SpurError(f"window holds {cycles} cycles of {frequency:.4g} Hz, at least two are needed")
    samples = cycles * points_per_cycle
    grid = start + np.arange(samples) / (points_per_cycle * frequency)
    uniform = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))

    # a hann window keeps other tones that are not whole cycles in the window from leaking in
    window = 1 - np.cos(2 * np.pi * np.arange(samples) / samples)
    return float(2 * abs(np.sum(uniform * window * phasor)) / np.sum(window))


def fm_spur_dbc(amplitude, gain, modulation, division=1):
    """Level of each sideband in dBc when a control ripple of peak amplitude (V) moves an
    oscillator of gain (Hz/V) at modulation (Hz), seen after a divider by division.

    Uses the narrowband approximation J1(beta) = beta / 2.
    """
    if not (amplitude > 0 and gain > 0 and modulation > 0 and division >= 1):
        raise SpurError("amplitude, gain and modulation must be positive, division at least one")
    index = gain * amplitude / modulation / division
    return 20 * math.log10(index / 2)


def _window(size):
    n = np.arange(size)
    window = np.zeros(size)
    for k, a in enumerate(FLAT_TOP):
        window += (-1) ** k * a * np.cos(2 * np.pi * k * n / size)
    return window


def phase_spectrum_dbc(phase, sample_rate):
    """Sideband level in dBc of each bin of a uniformly sampled phase sequence in radians.

    A flat-top window keeps a tone's level within 0.01 dB wherever it falls between bins.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64:
        raise SpurError(f"{phase.size} phase samples, at least 64 are needed")
    if not np.all(np.isfinite(phase)):
        raise SpurError("phase holds values that are not finite")
    if not sample_rate > 0:
        raise SpurError("sample rate must be positive")
    window = _window(phase.size)
    spectrum = np.fft.rfft((phase - np.mean(phase)) * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / 2)
    return np.fft.rfftfreq(phase.size, 1 / sample_rate), level


def worst_spur(phase, sample_rate, min_offset, max_offset=None):
    """Offset and level in dBc of the largest spur between min_offset and max_offset."""
    offsets, level = phase_spectrum_dbc(phase, sample_rate)
    max_offset = offsets[-1] if max_offset is None else max_offset
    resolution = sample_rate / len(phase)
    if min_offset < 5 * resolution:
        raise SpurError(f"min offset {min_offset:.4g} Hz is within the window's main lobe "
                        f"({5 * resolution:.4g} Hz): the record is too short")
    band = (offsets >= min_offset) & (offsets <= max_offset)
    if not np.any(band):
        raise SpurError(f"no bins between {min_offset:.4g} and {max_offset:.4g} Hz")
    k = np.flatnonzero(band)[np.argmax(level[band])]
    return float(offsets[k]), float(level[k])


def cycle_phasors(time, values, frequency, start, cycles, order=3, points_per_cycle=256):
    """Complex amplitude of the tone at frequency in each of cycles whole periods from start, and the
    drift (units per second) at the middle of them.

    The drift is a polynomial of the given order through the periods' means. It is taken out before the
    phasors, since the change of a drift's slope from one period to the next would otherwise show as a
    tone of about that change over pi. A sinusoid alone has equal means and is left as it is.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpurError("time and values need the same shape and at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time is not strictly increasing")
    if not frequency > 0:
        raise SpurError("tone frequency must be positive")
    if int(cycles) != cycles or cycles < 2 or cycles <= order:
        raise SpurError(f"{cycles} periods, more than the drift's order {order} and at least two are needed")
    period = 1 / frequency
    if start < time[0] or start + cycles * period > time[-1] * (1 + 1e-12):
        raise SpurError(f"{cycles} periods from {start:.4g} s run outside the waveform "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")

    offsets = np.arange(points_per_cycle) / points_per_cycle * period
    grid = start + np.arange(cycles)[:, None] * period + offsets[None, :]
    uniform = np.interp(grid, time, values)

    # periods' means against their centres, in periods from the middle to keep the fit well scaled
    middle = start + cycles * period / 2
    centres = (np.arange(cycles) + 0.5 - cycles / 2)
    drift = np.polynomial.Polynomial.fit(centres, uniform.mean(axis=1), order, domain=[-1, 1], window=[-1, 1])
    uniform -= drift((grid - middle) / period)
    phasor = np.exp(-2j * np.pi * frequency * offsets)
    return 2 * (uniform * phasor).mean(axis=1), float(drift.deriv()(0.0) / period)


def periodicity_error(phasors):
    """Largest change of the phasor from one period to the next, as a fraction of their mean's size."""
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.ndim != 1 or phasors.size < 2:
        raise SpurError("periodicity needs the phasors of two periods or more")
    if not np.all(np.isfinite(phasors)):
        raise SpurError("phasors hold values that are not finite")
    mean = abs(np.mean(phasors))
    if mean == 0:
        raise SpurError("the tone is zero, so its periodicity is undefined")
    return float(np.max(np.abs(np.diff(phasors))) / mean)


def largest(values):
    """Index and value of the largest of several finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise SpurError("no values to pick the largest from")
    if not np.all(np.isfinite(values)):
        raise SpurError("values hold entries that are not finite")
    index = int(np.argmax(values))
    return index, float(values[index])
