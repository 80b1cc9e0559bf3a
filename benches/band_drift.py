#!/usr/bin/env python3
"""Band chosen at one end of the temperature range and locked at the other, at this corner's process and supply."""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop  # noqa: E402
from measure import edges, raw  # noqa: E402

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
    """The oscillator bench of the loop, run at a temperature of its own.

    The bank and current bits are driven from sources, and the divider from a current source at the
    bias block's output current, taken from an operating point of the whole oscillator with its load at
    the same temperature. Both are static in the transient, and the bias block and ten tie cells were
    two fifths of the devices that each step evaluated.
    """

    def __init__(self, folder, header, netlist, vdd, temperature):
        folder.mkdir(parents=True, exist_ok=True)
        super().__init__(folder, header, netlist, vdd)
        self.temperature = temperature
        self.bias_current = None
        self.bias_lock = threading.Lock()

    def deck(self, title, body, extra=""):
        if ".control" not in extra:
            raise DriftError("an oscillator deck without a control block cannot take a temperature")
        extra = extra.replace(".control", f".control\noption temp={self.temperature}", 1)
        return super().deck(f"{title} at {self.temperature} C", body, extra)

    def static_inputs(self, band):
        levels = [(f"band{index}", bit) for index, bit in enumerate(loop.bits(band, 4))]
        levels += [(f"idac{index}", bit) for index, bit in enumerate(loop.IDAC)]
        # lowpower keeps its tie cell, because it drives the collapse switch's gate directly and the
        # tie's output resistance is part of the tank: from a source it ran 340 ppm slower
        return [f"v{node} {node} 0 {bit * self.vdd:g}" for node, bit in levels] + ["xt_lowpower lowpower vddd 0 sg13g2_tielo"]

    def divider_bias(self):
        """Current that the bias block sources into cml_div2, at the operating point."""
        with self.bias_lock:
            if self.bias_current is None:
                lines = [self.supplies(), *self.static_inputs(0), "vctrl vctrl 0 0.6"]
                for line in loop.oscillator_with_load():
                    if line.startswith("xdiv2 "):
                        line = line.replace(" ibias_div ", " ibias_sense ")
                    lines.append(line)
                lines.append("vsense ibias_div ibias_sense 0")
                control = "\n".join([".control", "op", "print i(vsense)", ".endc"])
                log = self.run("divider_bias", self.deck("divider bias", "\n".join(lines), control))
                found = re.search(r"i\(vsense\)\s*=\s*([-+0-9.eE]+)", log)
                if not found:
                    raise DriftError("the operating point printed no divider bias current")
                self.bias_current = float(found[1])
                if not 10e-6 < self.bias_current < 200e-6:
                    raise DriftError(f"the divider bias reads {self.bias_current * 1e6:.1f} uA")
            return self.bias_current

    def measure_band(self, band, controls):
        """ADC clock frequency at each control voltage, on the loop bench's kick, run and window."""
        controls = [volts for volts in controls if (band, round(volts, 4)) not in self.tuning]
        if not controls:
            return
        lines = [self.supplies(), *self.static_inputs(band)]
        lines += [line for line in loop.oscillator_with_load()
                  if not line.startswith(("xbias ", "xpre_level ", "xen ", "xload_cp ", "xload_buf "))]
        lines += [
            f"idivider vdda ibias_div {self.divider_bias():.6e}",
            "ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)",
            f"vctrl vctrl 0 {controls[0]:.4f}",
        ]
        name = f"osc_band{band}_{len(self.tuning)}"
        control = [".control"]
        for index, volts in enumerate(controls):
            control += [f"alter vctrl dc={volts:.4f}", "tran 5p 14n", f"write {name}_{index}.raw v(tank_p) v(tank_n)"]
        control += [".endc"]
        self.run(name, self.deck(f"oscillator band {band}", "\n".join(lines), "\n".join(control)))
        for index, volts in enumerate(controls):
            run = raw.read_raw(self.folder / f"{name}_{index}.raw")
            tank = run["v(tank_p)"] - run["v(tank_n)"]
            self.tuning[(band, round(volts, 4))] = edges.frequency(run["time"], tank, 0.0, start=8e-9, stop=14e-9,
                                                                   swing=loop.TANK_FLOOR) / 2

    def curve(self, band):
        # A band that the search measured at the middle hold level takes that point in place of 0.6 V.
        # On the points of d9a0e1a (fast) and 0fecf3a (slow, fast) that moves the margin by 0.02 mV at most.
        middle = (band, round(HOLD_MIDDLE, 4)) in self.tuning
        self.measure_band(band, [volts for volts in CONTROLS if not (middle and volts == CONTROLS[1])])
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
    for temperature in TEMPERATURES:
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        print(f"divider_bias_{label}c_ua = {oscillators[temperature].divider_bias() * 1e6:.3f}")
    cpu = sum(sum(oscillator.cpu.values()) for oscillator in oscillators.values())
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"margin_v = {worst_margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, DriftError, edges.EdgeError, raw.RawFileError) as error:
        print(f"band_drift failed: {error}", file=sys.stderr)
        sys.exit(1)
