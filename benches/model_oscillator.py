#!/usr/bin/env python3
"""Oscillator section of the model's parameters: tuning curves near use, and phase noise in both modes.

Phase noise and random jitter are estimates from simulated sensitivities and device noise. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the impulse sensitivity function
comes from small charge kicks in one transient and the device noise from .noise at bias points taken
from that transient.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import edges, isf, raw  # noqa: E402

TANK_LOW = 3.60e9
TANK_HIGH = 3.78e9
TANK_CENTRE = (TANK_LOW + TANK_HIGH) / 2
CONTROLS = (0.25, 0.6, 0.95)
MID = 1
FIRST_LOOK = (6, 11)
SWING_FLOOR = 0.3

# preset current codes of the two modes, as the osc and loop benches set them
MODE_CODES = {0: 40, 1: 56}

POINT_STEP = 5.4e-12
POINT_STOP = 2.0e-9
POINT_WINDOW = (1.0e-9, 2.0e-9)

# start kick over 60 ps, about the settled differential swing of each mode at tt
START_KICK = {0: 30e-3, 1: 21e-3}

KICK_PAIRS = 10
KICK_CHARGE = 10e-15
KICK_WIDTH = 8e-12
KICK_SPACING = 3
KICK_START = 2.0e-9
KICK_BEFORE = 40e-12
KICK_GUARD = 1.0
BIAS_POINTS = 12
NOISE_FREQUENCIES = (1e3, 1e9)
FLICKER_BELOW = 1e4
WHITE_ABOVE = 1e8
OFFSETS = np.logspace(4, 8, 25)
FOM_OFFSET = 1e6

SNAPSHOT_NETS = ("tank_p", "tank_n", "tank_ct", "ngate_p", "ngate_n", "pgate_p", "pgate_n", "psource")


class OscillatorError(Exception):
    pass


def stdcells():
    return f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def deck(bench, title, body, control):
    return "\n".join([
        title,
        f".include {bench.header}",
        f".include {stdcells()}",
        ".option reltol=2e-3",
        f".include {bench.netlist}",
        f".include {ROOT}/benches/coil.spice",
        ".option method=trap",
        body,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def oscillator(bench, lowpower):
    """The vco on its own supply, with the coil, the cml_div2 load and its bias, band bits from sources
    through kit buffers so that alter can change them, and the mode's current code tied."""
    ties = [f"xtie_lowpower lowpower vddd 0 sg13g2_{'tiehi' if lowpower else 'tielo'}"]
    for index, bit in enumerate(bits(MODE_CODES[lowpower], 6)):
        ties.append(f"xtie_idac{index} idac{index} vddd 0 sg13g2_{'tiehi' if bit else 'tielo'}")
    bands = []
    for index in range(4):
        bands += [f"vband{index} band{index}_in 0 0", f"xband{index} band{index} band{index}_in vddd 0 sg13g2_buf_1"]
    # The start kick sets the tank near its settled swing at once, so a point's frequency from 1 to 2 ns
    # is closer to settled than from 2.2 to 4 ns after the osc bench's 0.3 pC kick.
    return "\n".join([
        "voscillator vosc 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        *ties,
        *bands,
        "vctrl vctrl 0 0.6",
        *loop.oscillator_with_load("vosc"),
        f"ikick tank_n tank_p pulse(0 {START_KICK[lowpower]:g} 0 10p 10p 50p 1)",
    ])


def settings(bench, band, control):
    lines = [f"alter vband{index} dc={bit * bench.vdd:g}" for index, bit in enumerate(bits(band, 4))]
    return lines + [f"alter vctrl dc={control:.4f}"]


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def adc_frequency(path):
    run_data = raw.read_raw(path)
    tank = run_data["v(tank_p)"] - run_data["v(tank_n)"]
    return edges.frequency(run_data["time"], tank, 0.0, start=POINT_WINDOW[0], stop=POINT_WINDOW[1],
                           swing=SWING_FLOOR) / 2


# tuning curves near use

class Tuning:
    """ADC clock frequency of the bands at the control voltages, measured in short kicked transients.

    Every point starts from the operating point at its own control voltage, so the varactor's coupled
    gates start at their settled bias; a step of the control inside one run would have to wait out the
    varactor network's 7 to 11 ns instead.
    """

    def __init__(self, bench, lowpower):
        self.bench = bench
        self.lowpower = lowpower
        self.points = {}
        self.runs = 0

    def measure(self, wanted):
        wanted = [point for point in dict.fromkeys(wanted) if point not in self.points]
        if not wanted:
            return
        name = f"osc_tuning{self.lowpower}_{self.runs}"
        self.runs += 1
        control = []
        for index, (band, volts) in enumerate(wanted):
            control += settings(self.bench, band, volts)
            control += [f"tran {POINT_STEP:g} {POINT_STOP:g}", f"write {name}_{index}.raw v(tank_p) v(tank_n)", "destroy all"]
        self.bench.run(name, deck(self.bench, f"oscillator tuning points {name}",
                                   oscillator(self.bench, self.lowpower), control))
        for index, point in enumerate(wanted):
            self.points[point] = adc_frequency(self.bench.folder / f"{name}_{index}.raw")

    def curves(self):
        """Every band that may touch the tank's 3.60 to 3.78 GHz, measured at each of CONTROLS.

        Two bands at mid control give the ladder, the band nearest the centre (the reference) is
        measured at every control voltage for the shape, and every band whose predicted curve comes
        within half a band step of the range is measured at mid control. The half step keeps the bands
        just outside the range, which band search may count as a neighbour. The lowest and highest of
        these bands are measured at both ends as well, and the others' ends are interpolated.
        """
        self.measure([(FIRST_LOOK[0], CONTROLS[MID]), (FIRST_LOOK[1], CONTROLS[MID])])
        mids = self.mids()
        reference = min(range(16), key=lambda code: abs(predicted_mid(code, mids) - TANK_CENTRE / 2))
        self.measure([(reference, volts) for volts in CONTROLS])
        shape = np.array([self.points[(reference, volts)] for volts in CONTROLS])

        # mid control of every band that may touch, until no unmeasured band may
        while True:
            mids = self.mids()
            wanted = [code for code in range(16) if code not in mids
                      and touches(superposed(shape, predicted_mid(code, mids), MID), 2 * margin(code, mids))]
            if not wanted:
                break
            self.measure([(code, CONTROLS[MID]) for code in wanted])
        mids = self.mids()
        near = sorted(code for code, hertz in mids.items()
                      if touches(superposed(shape, hertz, MID), 2 * margin(code, mids)))
        if reference not in near:
            raise OscillatorError(f"the reference band {reference} does not reach the range")

        # the outermost bands at every control, the rest from their mid points
        shapes = sorted({near[0], reference, near[-1]})
        self.measure([(code, volts) for code in shapes for volts in CONTROLS])
        curves = {code: np.array([self.points[(code, volts)] for volts in CONTROLS]) for code in shapes}
        for code in near:
            if code not in curves:
                curves[code] = interpolated(curves, code, mids[code])
        if not any(touches(curve, 0.0) for curve in curves.values()):
            raise OscillatorError("no measured band reaches the range")
        return reference, curves

    def mids(self):
        return {band: hertz for (band, volts), hertz in self.points.items() if volts == CONTROLS[MID]}


def touches(adc_curve, spread):
    """Whether a curve (ADC clock) touches the tank's range, widened by spread (tank) on either side."""
    return min(adc_curve) * 2 - spread <= TANK_HIGH and max(adc_curve) * 2 + spread >= TANK_LOW


def predicted_mid(band, mids):
    """ADC clock at mid control, measured, or with 1/f^2 linear in the code through the nearest
    measured bands on either side (the two nearest on one side beyond the measured codes)."""
    if band in mids:
        return mids[band]
    codes = sorted(mids)
    if len(codes) < 2:
        raise OscillatorError("band prediction needs two measured bands")
    below = [code for code in codes if code < band]
    above = [code for code in codes if code > band]
    if below and above:
        pair = (below[-1], above[0])
    elif below:
        pair = tuple(below[-2:])
    else:
        pair = tuple(above[:2])
    first, second = (mids[code] ** -2 for code in pair)
    inverse = first + (second - first) * (band - pair[0]) / (pair[1] - pair[0])
    if inverse <= 0:
        raise OscillatorError(f"band {band} extrapolates to no frequency")
    return inverse ** -0.5


def margin(band, mids):
    """A quarter of the tank's step from this band to its neighbour, the uncertainty of a band predicted
    from its measured neighbours."""
    neighbour = band + 1 if band < 15 else band - 1
    return abs(predicted_mid(band, mids) - predicted_mid(neighbour, mids)) / 2


def superposed(shape, mid_hz, mid_index):
    """A band's curve from the reference's shape: 1/f^2 moves with the control as in the reference."""
    shape = np.asarray(shape, dtype=float)
    return (mid_hz ** -2 + shape ** -2 - shape[mid_index] ** -2) ** -0.5


def interpolated(curves, band, mid_hz):
    """A band's curve from its own mid point and the measured bands' swing of 1/f^2 about theirs,
    taken linear in the code between the nearest measured bands.

    The varactor adds the same capacitance in every band, but a band's swing and so the varactor's
    large-signal capacitance change slowly with the code. Against every band measured at every control
    (model bench at tt, schematic and one mismatch sample) this missed by 81 ppm at most, against 794 ppm
    for the reference band's swing alone.
    """
    codes = sorted(curves)
    if len(codes) < 2 or not codes[0] < band < codes[-1]:
        raise OscillatorError(f"band {band} lies outside the measured bands {codes}")
    swings = np.array([curves[code] ** -2.0 - curves[code][MID] ** -2.0 for code in codes])
    swing = np.array([np.interp(band, codes, swings[:, index]) for index in range(len(CONTROLS))])
    return (mid_hz ** -2.0 + swing) ** -0.5


def local_gain(controls, hertz):
    """Slope at each point: the central difference inside, the end segment's slope at either end.

    A parabola through the last three points turns negative at 0.95 V, where the varactor's gain
    collapses, so the ends take the plain slope of their segment instead.
    """
    controls = np.asarray(controls, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if controls.size < 3 or controls.shape != hertz.shape or np.any(np.diff(controls) <= 0):
        raise OscillatorError("a gain needs three or more points at increasing control voltages")
    gains = np.empty(controls.size)
    gains[1:-1] = (hertz[2:] - hertz[:-2]) / (controls[2:] - controls[:-2])
    gains[0] = (hertz[1] - hertz[0]) / (controls[1] - controls[0])
    gains[-1] = (hertz[-1] - hertz[-2]) / (controls[-1] - controls[-2])
    return gains


# phase noise

def coil_inductance():
    """Differential inductance of the coil model, the sum of its inductors."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    total = []
    for line in (ROOT / "benches/coil.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "l":
            match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)h?", words[3].lower())
            if not match:
                raise OscillatorError(f"unreadable coil inductance {words[3]!r}")
            total.append(float(match[1]) * scale[match[2]])
    if len(total) != 2:
        raise OscillatorError("the coil model must hold two inductors")
    return sum(total)


def kick_schedule(period):
    """Kick times and signs: pairs of opposite kicks at the same phase, KICK_SPACING cycles apart, for the
    impulse sensitivity function behind the phase-noise estimate."""
    times, signs = [], []
    for pair in range(KICK_PAIRS):
        phase = (pair * 3 % KICK_PAIRS) / KICK_PAIRS
        for sign in (1, -1):
            cycle = len(times) * KICK_SPACING
            times.append(KICK_START + (cycle + phase) * period)
            signs.append(sign)
    return np.array(times), np.array(signs)


def kick_source(times, signs):
    """A sum of Gaussian current pulses into tank_p. A behavioural source sets no breakpoints, so
    the time step does not change at each kick the way a pulse source would make it."""
    scale = KICK_CHARGE / (KICK_WIDTH * math.sqrt(2 * math.pi))
    terms = [f"{'+' if sign > 0 else '-'}exp(-0.5*((time-{time:.6e})/{KICK_WIDTH:g})^2)" for time, sign in zip(times, signs)]
    lines = [f"bkicks 0 tank_p i={scale:.6e}*(0"]
    lines += [f"+ {term}" for term in terms]
    lines.append("+ )")
    return "\n".join(lines)


def vco_body(netlist):
    """Ports and element lines (as word lists, comments and continuations joined) of the vco subcircuit."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise OscillatorError("no vco subcircuit in the netlist")
    lines = []
    for line in body[2].splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += [word for word in [words[0][1:]] + words[1:] if word]
        else:
            lines.append(words)
    return [port.lower() for port in body[1].split()], lines


def element_nets(words):
    """Net positions of an element line: two for r, c and l, every word before the model for x."""
    kind = words[0][0].lower()
    if kind in "rcl":
        return [1, 2]
    if kind == "x":
        last = max(index for index, word in enumerate(words) if "=" not in word)
        return list(range(1, last))
    raise OscillatorError(f"the vco holds an element of kind {kind!r}, which the noise deck cannot copy")


def is_transistor(words):
    return words[0][0].lower() == "x" and re.search(r"_(nmos|pmos)$", words[max(element_nets(words)) + 1].lower())


def snapshot_devices(netlist):
    """Transistors of the vco whose drain or source is tank_p, as (name, nets, model and parameters)."""
    _, lines = vco_body(netlist)
    devices = []
    for words in lines:
        if len(words) < 6 or words[0][0].lower() != "x" or not re.search(r"_(nmos|pmos)$", words[5].lower()):
            continue
        if "tank_p" in (words[1].lower(), words[3].lower()):
            devices.append((words[0].lower(), [word.lower() for word in words[1:5]], " ".join(words[5:])))
    if not devices:
        raise OscillatorError("no transistor of the vco drives tank_p")
    return devices


def stationary_deck(bench, band, control, lowpower, tank_dc, tank_hz, name):
    """Noise current into tank_p, and of the difference of the currents into tank_p and tank_n, at the
    tank frequency, of everything but the cross-coupled pairs.

    The vco's elements are copied with their own bias networks and the tank's three nodes held at their
    mean levels, the centre tap being the differential mode's ground. The pair transistors on either
    tank node are left out, since the bias points take them. The difference gives the correlation of
    the sources that sit between the two tank nodes (bank and mode switches, the collapsed pmos gates).
    A second copy holds the coil alone. These densities feed the phase-noise estimate, which rests on
    simulated sensitivities and device noise.
    """
    ports, lines = vco_body(bench.netlist)
    levels = {"vctrl": control, "lowpower": lowpower * bench.vdd}
    levels.update({f"band{index}": bit * bench.vdd for index, bit in enumerate(bits(band, 4))})
    levels.update({f"idac{index}": bit * bench.vdd for index, bit in enumerate(bits(MODE_CODES[lowpower], 6))})
    deck_lines = ["vdda_hold vdda 0 {vdd}"]
    for copy in ("rest", "coil"):
        for net in ("tank_p", "tank_n"):
            stimulus = " ac 1" if net == "tank_n" else ""
            deck_lines += [f"vhold_{copy}_{net} {copy}_{net}_held 0 dc {tank_dc[net]:.6f}{stimulus}",
                           f"vsense_{copy}_{net} {copy}_{net}_held {copy}_{net} 0",
                           f"fcopy_{copy}_{net} 0 {copy}_out_{net} vsense_{copy}_{net} 1000",
                           f"rcopy_{copy}_{net} {copy}_out_{net} 0 1k"]
        deck_lines.append(f"vhold_{copy}_tank_ct {copy}_tank_ct 0 dc {tank_dc['tank_ct']:.6f}")
    for port in ports:
        if port in levels:
            deck_lines.append(f"vport_{port} rest_{port} 0 dc {levels[port]:.4f}")
        elif port not in ("tank_p", "tank_n", "tank_ct", "vdda", "vss"):
            raise OscillatorError(f"the vco port {port} has no level in the noise deck")
    for words in lines:
        nets = element_nets(words)
        terminals = {words[index].lower() for index in nets}
        if is_transistor(words) and terminals & {"tank_p", "tank_n"}:
            continue
        copied = list(words)
        copied[0] = f"{words[0]}_rest"
        for index in nets:
            net = words[index].lower()
            copied[index] = {"vdda": "vdda", "vss": "0", "0": "0"}.get(net, f"rest_{net}")
        deck_lines.append(" ".join(copied))
    deck_lines += ["xcoil_rest rest_tank_p rest_tank_n rest_tank_ct coil",
                   "xcoil_coil coil_tank_p coil_tank_n coil_tank_ct coil"]
    points = f"lin 3 {0.99 * tank_hz:.6e} {1.01 * tank_hz:.6e}"
    control_lines = []
    for copy, output in (("rest", "tank_p"), ("rest", "difference"), ("coil", "tank_p")):
        probe = f"v({copy}_out_tank_p)" if output == "tank_p" else f"v({copy}_out_tank_p,{copy}_out_tank_n)"
        control_lines += [f"noise {probe} vhold_{copy}_tank_n {points}", "setplot previous",
                          f"write {name}_{copy}_{output}.raw onoise_spectrum", "destroy all"]
    return deck(bench, f"oscillator stationary noise, {name}", "\n".join(deck_lines), control_lines)


def snapshot_deck(bench, devices, nets, name):
    """Each bias point as a copy of the tank_p devices with every terminal held at its transient value.
    Their .noise densities feed the phase-noise estimate, which rests on simulated sensitivities and
    device noise.

    The drain current's noise is copied by a current-controlled source with a gain of 1000 into 1 kohm,
    whose own noise is then 60 dB below any transistor's.
    """
    lines = ["vdda_hold vdda 0 {vdd}"]
    control = []
    for point, values in enumerate(nets):
        held = {net: f"p{point}_{net}" for net in SNAPSHOT_NETS}
        held.update({"vss": "0", "0": "0", "vdda": "vdda"})
        for net in SNAPSHOT_NETS:
            stimulus = " ac 1" if net == "ngate_p" else ""
            lines.append(f"vhold{point}_{net} p{point}_{net} 0 dc {values[net]:.6f}{stimulus}")
        lines += [f"vsense{point} p{point}_tank_p p{point}_drain 0",
                  f"fcopy{point} 0 p{point}_out vsense{point} 1000",
                  f"rcopy{point} p{point}_out 0 1k"]
        for device, terminals, model in devices:
            mapped = []
            for net in terminals:
                if net == "tank_p":
                    mapped.append(f"p{point}_drain")
                elif net in held:
                    mapped.append(held[net])
                else:
                    raise OscillatorError(f"{device} has a terminal on {net}, which the snapshot does not hold")
            lines.append(f"{device}_{point} {' '.join(mapped)} {model}")
        control += [f"noise v(p{point}_out) vhold{point}_ngate_p dec 4 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g}",
                    "setplot previous", f"write {name}_{point}.raw onoise_spectrum", "destroy all"]
    return deck(bench, f"oscillator noise at the bias points, {name}", "\n".join(lines), control)


def phase_noise_mode(bench, band, control, period, lowpower):
    """ISF from kicks into tank_p, device noise at bias points across the cycle, and L(f) from both.

    L(f) is an estimate from simulated sensitivities and device noise.
    """
    times, signs = kick_schedule(period)
    stop = times[-1] + (KICK_GUARD + 2) * period
    nodes = ["v(tank_p)", "v(tank_n)", "v(tank_ct)", "v(xvco.ngate_p)", "v(xvco.ngate_n)", "v(xvco.pgate_p)",
             "v(xvco.pgate_n)", "v(xvco.psource)", "i(voscillator)"]
    name = f"osc_kicks{lowpower}"
    lines = settings(bench, band, control) + [f"save {' '.join(nodes)}", f"tran {POINT_STEP:g} {stop:.6e}",
                                              f"write {name}.raw {' '.join(nodes)}"]
    body = oscillator(bench, lowpower) + "\n" + kick_source(times, signs)
    bench.run(name, deck(bench, f"oscillator kicks, lowpower {lowpower}", body, lines))
    waves = raw.read_raw(bench.folder / f"{name}.raw")
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]

    # settled cycles before the first kick
    rising = edges.crossings(time, tank, 0.0, "rise")
    falling = edges.crossings(time, tank, 0.0, "fall")
    before = rising[rising < times[0] - KICK_BEFORE]
    if before.size < 4:
        raise OscillatorError("fewer than four cycles before the first kick")
    settled_start, settled_stop = before[-4], before[-1]
    tank_hz = 3 / (settled_stop - settled_start)
    edges.period(time, tank, 0.0, settled_start, settled_stop, swing=SWING_FLOOR)
    window = (time >= settled_start) & (time <= settled_stop)
    amplitude = (np.max(waves["v(tank_p)"][window]) - np.min(waves["v(tank_p)"][window])) / 2
    current = -float(np.trapezoid(waves["i(voscillator)"][window], time[window]) / (settled_stop - settled_start))

    # phase steps of the kicks
    crossings = np.concatenate((rising, falling))
    directions = np.concatenate((np.ones(rising.size, bool), np.zeros(falling.size, bool)))
    order = np.argsort(crossings)
    crossings, directions = crossings[order], directions[order]
    shifts, residual = isf.kick_steps(crossings, directions, times, KICK_BEFORE, KICK_GUARD / tank_hz)
    phases = isf.kick_phases(rising, times)
    inductance = coil_inductance()
    q_max = 2 / ((2 * math.pi * tank_hz) ** 2 * inductance) * amplitude
    gamma_samples, even = isf.isf_samples(shifts, signs, 1 / tank_hz, KICK_CHARGE, q_max)
    gamma_phases = np.angle(np.exp(1j * phases[0::2]) + np.exp(1j * phases[1::2])) % (2 * math.pi)
    gamma = isf.fourier(gamma_phases, gamma_samples, (KICK_PAIRS - 1) // 2)

    # bias points over the last settled cycle
    bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = before[-2] + bias_phases / (2 * math.pi) * (before[-1] - before[-2])
    nets = []
    for moment in bias_times:
        values = {net: float(np.interp(moment, time, waves[f"v({net})" if net.startswith("tank") else f"v(xvco.{net})"]))
                  for net in SNAPSHOT_NETS}
        nets.append(values)
    devices = snapshot_devices(bench.netlist)
    noise_name = f"osc_noise{lowpower}"
    bench.run(noise_name, snapshot_deck(bench, devices, nets, noise_name))
    white, flicker, spectra = [], [], []
    for point in range(BIAS_POINTS):
        spectrum = raw.read_raw(bench.folder / f"{noise_name}_{point}.raw")
        frequency = np.real(spectrum["frequency"])
        density = (np.real(spectrum["onoise_spectrum"]) / 1e6) ** 2
        level, coefficient = isf.white_and_flicker(frequency, density, FLICKER_BELOW, WHITE_ABOVE)
        white.append(level)
        flicker.append(coefficient)
        spectra.append(density.tolist())

    # stationary sources at the tank frequency
    tank_dc = {net: float(np.mean(waves[f"v({net})"][window])) for net in ("tank_p", "tank_n", "tank_ct")}
    stationary_name = f"osc_stationary{lowpower}"
    bench.run(stationary_name, stationary_deck(bench, band, control, lowpower, tank_dc, tank_hz, stationary_name))
    stationary = {}
    for copy, output in (("rest", "tank_p"), ("rest", "difference"), ("coil", "tank_p")):
        spectrum = raw.read_raw(bench.folder / f"{stationary_name}_{copy}_{output}.raw")
        stationary[f"{copy}_{output}"] = float(np.mean((np.real(spectrum["onoise_spectrum"]) / 1e6) ** 2))
    cross = stationary["rest_tank_p"] - stationary["rest_difference"] / 2

    dbc, corner, white_effective, flicker_effective = isf.phase_noise(
        OFFSETS, gamma, bias_phases, white, flicker, stationary["rest_tank_p"], q_max, sides=2, cross=cross)
    dense = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gamma_rms = float(np.sqrt(np.mean(gamma(dense) ** 2)))
    gamma_dc = float(np.mean(gamma(dense)))
    power = bench.vdd * current
    at_fom = float(np.interp(math.log10(FOM_OFFSET), np.log10(OFFSETS), dbc))
    return {
        "offset_hz": OFFSETS.tolist(),
        "dbc_hz": dbc.tolist(),
        "tank_hz": tank_hz,
        "current_a": current,
        "power_w": power,
        "fom_db": isf.figure_of_merit(FOM_OFFSET, at_fom, tank_hz, power),
        "isf_rms": gamma_rms,
        "isf_dc": gamma_dc,
        "q_max_c": q_max,
        "noise_a2_hz": 2 * white_effective / gamma_rms ** 2,
        "flicker_corner_hz": corner,
        "band": band,
        "control_v": control,
        "idac_code": MODE_CODES[lowpower],
        "amplitude_v": amplitude,
        "node": "tank_p",
        "sides": 2,
        "kicks": {
            "charge_c": KICK_CHARGE,
            "width_s": KICK_WIDTH,
            "time_s": times.tolist(),
            "sign": signs.tolist(),
            "phase_rad": phases.tolist(),
            "phase_shift_rad": (-2 * math.pi * tank_hz * shifts).tolist(),
            "fit_residual_s": residual,
        },
        "isf": {"phase_rad": gamma_phases.tolist(), "gamma": gamma_samples.tolist(), "even_rad": even.tolist()},
        "bias_points": {
            "phase_rad": bias_phases.tolist(),
            "nets_v": {net: [values[net] for values in nets] for net in SNAPSHOT_NETS},
            "devices": [device for device, _, _ in devices],
            "frequency_hz": frequency.tolist(),
            "density_a2_hz": spectra,
            "white_a2_hz": white,
            "flicker_a2": flicker,
        },
        "stationary_a2_hz": stationary["rest_tank_p"],
        "stationary_cross_a2_hz": cross,
        "coil_a2_hz": stationary["coil_tank_p"],
        "white_effective_a2_hz": white_effective,
        "flicker_effective_a2": flicker_effective,
    }


def measure(bench):
    """The "oscillator" section of parameters.json at the bench's corner.

    Phase noise and random jitter from these figures are estimates from simulated sensitivities and
    device noise. bench needs folder, header, netlist, vdd and run(name, text), as the loop bench's
    Bench has; the tuning curves and the phase noise are taken in the mode that SIGNOFF_LOWPOWER names
    (full resolution when it is unset), and the phase noise is left out of a mismatch sample.
    """
    lowpower = int(float(os.environ.get("SIGNOFF_LOWPOWER") or 0))
    cpu = {}

    started = cpu_of_children()
    tuning = Tuning(bench, lowpower)
    reference, curves = tuning.curves()
    cpu["tuning"] = cpu_of_children() - started

    started = cpu_of_children()
    period = 1 / (2 * tuning.points[(reference, CONTROLS[MID])])
    # a mismatch sample needs the tuning alone, and each mode its own phase noise alone, since the
    # other mode's serves no row of the run
    modes = () if getattr(bench, "mismatch", False) else (lowpower,)
    noise = {str(mode): phase_noise_mode(bench, reference, CONTROLS[MID], period, mode) for mode in modes}
    cpu["phase_noise"] = cpu_of_children() - started

    measured = sorted(f"{band}:{volts}" for band, volts in tuning.points)
    return {
        "lowpower": lowpower,
        "bands": {str(band): {"control_v": list(CONTROLS), "adc_hz": values.tolist()} for band, values in curves.items()},
        "kvco_adc_hz_per_v": {str(band): local_gain(CONTROLS, values).tolist() for band, values in curves.items()},
        "reference_band": reference,
        "measured_points": measured,
        "tuning_method": "every band within half a band step of the range measured at mid control, the "
                         "reference band and the outermost two of them at each control voltage, the other ends "
                         "interpolated in 1/f^2 between them (81 ppm at most at tt); each point 1 to 2 ns after "
                         "a start kick of about the settled swing, about 300 ppm above its frequency 6 to 8 ns "
                         "after the start (tt, band 8)",
        "phase_noise": noise,
        "method": "phase noise computed here by Hajimiri and Lee's formulation with cyclostationary sources: "
                  "L(f) = sides (mean(gamma^2 white) + stationary gamma_rms^2 + cross mean(gamma(x) gamma(x + pi)) "
                  "+ mean(gamma sqrt(flicker))^2 / f) / (2 q_max^2 (2 pi f)^2), sides 2; an estimate from "
                  "simulated sensitivities and device noise",
        "cpu_s": cpu,
    }


class CommandBench:
    """The minimum the measurement needs when run on its own as a command bench."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cpu = {}

    def run(self, name, text):
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(text)
        before = cpu_of_children()
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder, capture_output=True, text=True,
                              timeout=20 * 60)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "aborted" in line]
        if done.returncode != 0 or bad:
            raise OscillatorError(f"ngspice run {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
        self.cpu[name] = cpu_of_children() - before
        return log


def main():
    bench = CommandBench()
    section = measure(bench)
    (bench.folder / "oscillator.json").write_text(json.dumps(section, indent=1))

    print("oscillator tuning near use (schematic), ADC clock:")
    for band, values in section["bands"].items():
        gains = section["kvco_adc_hz_per_v"][band]
        print(f"  band {band}: " + " ".join(f"{volts:.3f} V {hertz / 1e9:.5f} GHz {gain / 1e6:.1f} MHz/V"
                                           for volts, hertz, gain in zip(CONTROLS, values["adc_hz"], gains)))
    for band, gains in section["kvco_adc_hz_per_v"].items():
        print(f"kvco_adc_mhz_per_v_band{band}_mid = {gains[MID] / 1e6:.2f}")
    print("oscillator phase noise, an estimate from simulated sensitivities and device noise (schematic):")
    for mode, figures in section["phase_noise"].items():
        at = float(np.interp(math.log10(FOM_OFFSET), np.log10(figures["offset_hz"]), figures["dbc_hz"]))
        print(f"pn_adc_1mhz_dbc_hz_lowpower{mode} = {at - 20 * math.log10(2):.2f}")
        print(f"pn_tank_1mhz_dbc_hz_lowpower{mode} = {at:.2f}")
        print(f"fom_db_lowpower{mode} = {figures['fom_db']:.2f}")
        print(f"isf_rms_lowpower{mode} = {figures['isf_rms']:.4f}")
        print(f"isf_dc_lowpower{mode} = {figures['isf_dc']:.4f}")
        print(f"flicker_corner_khz_lowpower{mode} = {figures['flicker_corner_hz'] / 1e3:.1f}")
        print(f"tank_ghz_lowpower{mode} = {figures['tank_hz'] / 1e9:.5f}")
        print(f"current_ma_lowpower{mode} = {figures['current_a'] * 1e3:.3f}")
        print(f"amplitude_v_lowpower{mode} = {figures['amplitude_v']:.4f}")
        print(f"kick_fit_residual_fs_lowpower{mode} = {figures['kicks']['fit_residual_s'] * 1e15:.2f}")
    for part, seconds in section["cpu_s"].items():
        print(f"cpu_{part}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OscillatorError, isf.IsfError, edges.EdgeError, raw.RawFileError, subprocess.TimeoutExpired) as error:
        print(f"oscillator bench: {error}", file=sys.stderr)
        sys.exit(1)
