#!/usr/bin/env python3
"""Band chosen at one end of the temperature range and locked at the other, at this corner's process and supply."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop  # noqa: E402

REFERENCE_HZ = 125e6
ADC_RANGE_HZ = (1.80e9, 1.89e9)
CONTROLS = (0.25, 0.6, 0.95)
HOLD_LOW, HOLD_MIDDLE, HOLD_HIGH = 0.38, 0.61, 0.82
PUMP_RANGE = (0.25, 0.95)
TEMPERATURES = (-40, 125)
TARGET_STEP_HZ = 1e6


class DriftError(RuntimeError):
    pass


class Oscillator(loop.Bench):
    """The oscillator bench of the loop, run at a temperature of its own."""

    def __init__(self, folder, header, netlist, vdd, temperature):
        folder.mkdir(parents=True, exist_ok=True)
        super().__init__(folder, header, netlist, vdd)
        self.temperature = temperature

    def deck(self, title, body, extra=""):
        if ".control" not in extra:
            raise DriftError("an oscillator deck without a control block cannot take a temperature")
        extra = extra.replace(".control", f".control\noption temp={self.temperature}", 1)
        return super().deck(f"{title} at {self.temperature} C", body, extra)

    def curve(self, band):
        self.measure_band(band, CONTROLS)
        controls, hertz = super().curve(band)
        if np.any(hertz <= 0):
            raise DriftError(f"band {band} did not oscillate at {self.temperature} C")
        return controls, hertz


def frequency(curve, volts):
    return loop.curve_value(*curve, volts)


def lock_voltage(curve, target):
    return loop.control_for(*curve, target)


def bands_in_range(oscillator):
    """Codes that band search can keep for a target in the ADC clock range: from the last code above
    the range at mid control to the first at or below its low end.

    A code below that first one is never the nearest, and a target above the nearest code's middle
    only brings in the code above it, so its curve would never be read.
    """
    first = max(loop.first_band_below(oscillator.frequency_at, HOLD_MIDDLE, ADC_RANGE_HZ[1]) - 1, 0)
    last = loop.first_band_below(oscillator.frequency_at, HOLD_MIDDLE, ADC_RANGE_HZ[0])
    return list(range(first, last + 1))


def choose(curves, target):
    """Band search as the logic does it: the band nearest the target at mid control, then by reach.

    The reach of a band is its span between the low and high hold levels. A target in the middle half
    of the nearest band's reach keeps that band, and otherwise the neighbour on the target's side is
    counted too, and the band that puts the target nearer the middle of its reach is kept.
    """
    nearest = min(curves, key=lambda band: abs(frequency(curves[band], HOLD_MIDDLE) - target))

    def placement(band):
        low, high = frequency(curves[band], HOLD_LOW), frequency(curves[band], HOLD_HIGH)
        return abs(target - (low + high) / 2) / abs(high - low)

    if placement(nearest) <= 0.25:
        return nearest
    above = frequency(curves[nearest], HOLD_MIDDLE) < target
    neighbour = nearest - 1 if above else nearest + 1
    if neighbour not in curves:
        return nearest
    return min((nearest, neighbour), key=placement)


def margin(volts):
    return min(volts - PUMP_RANGE[0], PUMP_RANGE[1] - volts)


def drift(chosen_at, locked_at, targets):
    """Worst lock voltage over the targets: each band chosen from chosen_at's curves and locked on locked_at's."""
    worst = None
    for target in targets:
        band = choose(chosen_at, target)
        volts = lock_voltage(locked_at[band], target)
        if worst is None or margin(volts) < margin(worst[2]):
            worst = (target, band, volts)
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    oscillators = {temperature: Oscillator(folder / f"temp{temperature}", header, netlist, vdd, temperature)
                   for temperature in TEMPERATURES}

    # bands near the range at both temperatures, two decks at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(bands_in_range, oscillators.values()))
        codes = sorted(set(found[0]) | set(found[1]))
        jobs = {(temperature, band): pool.submit(oscillators[temperature].curve, band)
                for temperature in TEMPERATURES for band in codes}
        curves = {temperature: {band: jobs[(temperature, band)].result() for band in codes} for temperature in TEMPERATURES}

    targets = np.arange(ADC_RANGE_HZ[0], ADC_RANGE_HZ[1] + TARGET_STEP_HZ / 2, TARGET_STEP_HZ)
    worst_margin = None
    for first, second in (TEMPERATURES, TEMPERATURES[::-1]):
        target, band, volts = drift(curves[first], curves[second], targets)
        name = f"{'cold' if first < second else 'hot'}_choice"
        print(f"{name}_target_ghz = {target / 1e9:.4f}")
        print(f"{name}_band = {band}")
        print(f"{name}_lock_v = {volts:.4f}")
        if worst_margin is None or margin(volts) < worst_margin:
            worst_margin = margin(volts)
    for temperature in TEMPERATURES:
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        for band in codes:
            low, middle, high = (frequency(curves[temperature][band], volts) for volts in CONTROLS)
            print(f"band{band}_{label}c_mid_ghz = {middle / 1e9:.5f}")
            print(f"band{band}_{label}c_reach_pct = {(high - low) / middle * 100:.4f}")
    cpu = sum(sum(oscillator.cpu.values()) for oscillator in oscillators.values())
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"margin_v = {worst_margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, DriftError) as error:
        print(f"band_drift failed: {error}", file=sys.stderr)
        sys.exit(1)
