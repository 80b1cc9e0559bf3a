#!/usr/bin/env python3
"""Closed loop at one corner: block measurements, the settling run and ten cycles on transistors."""

import argparse
import copy
import csv
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import edges, lock, raw, wrdata  # noqa: E402
from model.parameters import NEAR_LOCK_S  # noqa: E402

REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
NINT = 14
FRACTION = 52429
RATIO = NINT + FRACTION / 65536
TARGET_ADC_HZ = RATIO * REFERENCE_HZ

MID_CONTROL = 0.6
CONTROL_RANGE = (0.25, 0.95)
TANK_FLOOR = 0.3
LOAD_HZ = 5e6

SETTLE_START_ERROR = 100e-12
SETTLE_STOP = 0.6e-6
SETTLE_STEP = 20e-12
CHAIN_LIMIT = 20e-6
LAST_CYCLES = 32
RELEASE_AFTER = 1.5e-9

TRIAL_FIT_START = 6e-9
TRIAL_STOP = 24e-9
TRIAL_SETTLED = 12e-9
TEN_START_ERROR = 30e-12
TEN_FLOOR = 15e-12
REFERENCE_SETTLED_CYCLES = 50
REFERENCE_BIAS_SPREAD = 0.2e-3
LOADED_PUMP_ERRORS = [step * 1e-12 for step in (-110, -80, -60, -40, -20, -10, 0, 10, 20, 40, 60, 80, 110)]

CP_TRIM = (1, 1, 0)

# root buffer of the logic's ref_clk tree, on the reference buffer's output beside the PFD and detector
LOGIC_CLOCK_LOAD = "xload_logic load_logic ref_clk vddd 0 sg13g2_buf_1"
BB_TRIM = (0, 0, 0, 0, 0, 1)
IDAC = (0, 0, 0, 1, 0, 1)


class BenchError(Exception):
    pass


def ngspice(folder, name, text, minutes=40):
    """Run one deck; returns its log and the CPU seconds it took.

    The child is reaped with wait4, so its own CPU time is known even while other runs go on beside it.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    notes_path = folder / f"{name}.err"

    # ngspice's notes on stderr are unbuffered and can land inside a printed figure, so they go apart
    with open(log_path, "w") as output, open(notes_path, "w") as notes:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=notes)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                child.kill()
                os.wait4(child.pid, 0)
                raise BenchError(f"ngspice run {name} ran past {minutes} minutes")
            time.sleep(0.2)
    child.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    bad = [line for line in (log + "\n" + notes_path.read_text()).splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if child.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {(bad or ['exit code %d' % child.returncode])[0]}")
    return log, usage.ru_utime + usage.ru_stime


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def subcircuit(netlist, name):
    """Ports and body lines of one subcircuit of the netlist."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"no {name} subcircuit in the netlist")
    lines = [line.split() for line in body[2].splitlines()]
    return body[1].split(), [words for words in lines if words and words[0][0] not in "*.+"]


def oscillator_with_load(supply="vdda"):
    """The oscillator on its coil, loaded by cml_div2 and biased by the bias block as in the top."""
    return [
        f"xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 {supply} 0 vco",
        "xcoil tank_p tank_n tank_ct coil",
        "xdiv2 tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2",
        "xbias en pre_level pre_level ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
        "xpre_level pre_level vddd 0 sg13g2_tielo",
        "xen en vddd 0 sg13g2_tiehi",
        "xload_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
        "cw_divp div_p 0 6f",
        "cw_divn div_n 0 6f",
    ]


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu = {}
        self.tuning = {}
        self.tune = None
        self.common = {}
        self.tank_common = None

    def deck(self, title, body, extra=""):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            ".option reltol=2e-3",
            f".include {self.netlist}",
            f".include {ROOT}/benches/coil.spice",
            ".option method=trap",
            body,
            extra,
            ".end",
            "",
        ])

    def supplies(self):
        return "\n".join([
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vdd}",
            "vddo vddo 0 {vdd}",
        ])

    def ties(self, prefix, nodes, values):
        lines = []
        for node, value in zip(nodes, values):
            cell = "sg13g2_tiehi" if value else "sg13g2_tielo"
            lines.append(f"x{prefix}_{node} {node} vddd 0 {cell}")
        return "\n".join(lines)

    def oscillator_controls(self, band, lowpower=0):
        nodes = [f"band{index}" for index in range(4)] + ["lowpower"] + [f"idac{index}" for index in range(6)]
        return self.ties("t", nodes, bits(band, 4) + [lowpower] + list(IDAC))

    def run(self, name, text):
        log, seconds = ngspice(self.folder, name, text)
        self.cpu[name] = seconds
        return log

    # oscillator near the lock point

    def measure_band(self, band, controls):
        """ADC clock frequency (oscillator over two) at each control voltage, on transistors.

        Each transient starts the tank with a small kick, as the osc bench does. The window starts at
        8 ns, once the coupled gates of the pair have settled to the swing, and the frequency still
        falls by tens of ppm a nanosecond there, which the whole deck's trial takes out.
        """
        controls = [volts for volts in controls if (band, round(volts, 4)) not in self.tuning]
        if not controls:
            return
        lines = [
            self.supplies(),
            self.oscillator_controls(band),
            *oscillator_with_load(),
            "ikick tank_n tank_p pulse(0 5m 0 10p 10p 50p 1)",
            f"vctrl vctrl 0 {controls[0]:.4f}",
        ]
        name = f"osc_band{band}_{len(self.tuning)}"
        control = [".control"]
        for index, volts in enumerate(controls):
            control += [
                f"alter vctrl dc={volts:.4f}",
                "tran 5p 14n",
                f"write {name}_{index}.raw v(tank_p) v(tank_n)",
            ]
        control += [".endc"]
        self.run(name, self.deck(f"oscillator band {band}", "\n".join(lines), "\n".join(control)))
        for index, volts in enumerate(controls):
            run = raw.read_raw(self.folder / f"{name}_{index}.raw")
            tank = run["v(tank_p)"] - run["v(tank_n)"]
            hertz = edges.frequency(run["time"], tank, 0.0, start=8e-9, stop=14e-9, swing=TANK_FLOOR) / 2
            self.tuning[(band, round(volts, 4))] = hertz
            window = run["time"] >= 8e-9
            self.common[(band, round(volts, 4))] = float(np.mean(run["v(tank_p)"][window] + run["v(tank_n)"][window]) / 2)

    def common_mode(self, band, volts):
        """The tank's mean voltage under its swing, from the measured point of band nearest volts."""
        points = [(abs(control - volts), common) for (code, control), common in self.common.items() if code == band]
        if not points:
            raise BenchError(f"band {band} has no measured point for the tank's mean voltage")
        return min(points)[1]

    def frequency_at(self, band, volts):
        self.measure_band(band, [volts])
        return self.tuning[(band, round(volts, 4))]

    def curve(self, band):
        points = sorted((volts, hertz) for (code, volts), hertz in self.tuning.items() if code == band)
        return np.array([volts for volts, _ in points]), np.array([hertz for _, hertz in points])

    def choose_band(self):
        """Binary search at mid control, then the nearer in frequency of that band and its faster
        neighbour, as band search does, and one more point toward the target; returns the band and
        the control voltage at which its curve so far meets the target."""
        low = first_band_below(self.frequency_at, MID_CONTROL, TARGET_ADC_HZ)
        band = min({max(low - 1, 0), low}, key=lambda code: abs(self.frequency_at(code, MID_CONTROL) - TARGET_ADC_HZ))
        side = 0.45 if self.frequency_at(band, MID_CONTROL) > TARGET_ADC_HZ else 0.75
        self.frequency_at(band, side)
        return band, locked_control(*self.curve(band), TARGET_ADC_HZ)

    def control_load(self, band, volts):
        """Series resistance and capacitance of the varactor gates' bias network as vctrl sees it.

        The gates, not vctrl, tune the tank, and they follow vctrl through their bias resistors with one
        time constant, so one series pair stands for the network. It is read at LOAD_HZ from an .ac run
        of the oscillator at rest at the lock voltage, as the model bench reads the filter.
        """
        lines = [
            self.supplies(),
            self.oscillator_controls(band),
            "xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil tank_p tank_n tank_ct coil",
            "icontrol 0 vctrl dc 0 ac 1",
            "rcontrol vctrl hold 1g",
            f"vhold hold 0 {volts:.4f}",
        ]
        control = "\n".join([
            ".control",
            f"ac lin 1 {LOAD_HZ:.4e} {LOAD_HZ:.4e}",
            "let load_r = real(v(vctrl))",
            "let load_c = -1 / (2 * pi * frequency * imag(v(vctrl)))",
            "echo control_load_r = $&load_r",
            "echo control_load_c = $&load_c",
            ".endc",
        ])
        found = figures(self.run("control_load", self.deck("oscillator's control load", "\n".join(lines), control)))
        resistance, capacitance = found.get("control_load_r"), found.get("control_load_c")
        if not (resistance and resistance > 0 and capacitance and capacitance > 0):
            raise BenchError(f"the oscillator's control load is not a positive series pair: {resistance}, {capacitance}")
        return resistance, capacitance

    def refine(self, band, estimate):
        """Points either side of the estimated lock voltage."""
        self.measure_band(band, [min(max(estimate + shift, CONTROL_RANGE[0]), CONTROL_RANGE[1]) for shift in (-0.05, 0.05)])
        return self.curve(band)

    # dtc measurement

    def dtc_gain(self):
        """Full scale of the DTC, its delay at code 255 less that at code 0, at this corner."""
        delays = []
        for code in (0, 255):
            body = "\n".join([
                self.supplies(),
                "vclock source 0 pulse(0 {vdd} 1n 40p 40p 4n 8n)",
                "xdrive in_b source vddd 0 sg13g2_inv_4",
                "xdrive2 in in_b vddd 0 sg13g2_inv_4",
                self.ties("c", [f"code{index}" for index in range(8)], bits(code, 8)),
                "xdtc in out code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
                "xpfd_load pfd_in out vddd 0 sg13g2_inv_1",
                "xbb_load bb_in out vddd 0 sg13g2_inv_1",
                "cw_out out 0 12f",
            ])
            control = "\n".join([
                ".control", "tran 2p 12n",
                f"meas tran delay trig v(in) val={self.vdd / 2} rise=2 targ v(out) val={self.vdd / 2} rise=2",
                "echo dtc_delay = $&delay", ".endc",
            ])
            log = self.run(f"dtc_code{code}", self.deck(f"dtc code {code}", body, control))
            delays.append(figures(log)["dtc_delay"])
        full_scale = delays[1] - delays[0]
        if full_scale <= 0:
            raise BenchError("the DTC's delay does not grow with its code")
        return full_scale

    # logic

    def compile_logic(self, gain):
        built = self.folder / "loop_cosim.vvp"
        command = [str(ROOT / "benches/cosim/build.sh"), str(self.folder),
                   f"-Ploop_cosim.NINT={NINT}", f"-Ploop_cosim.FRACTION={FRACTION}", f"-Ploop_cosim.GAIN={gain}"]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not built.exists():
            raise BenchError(f"the logic did not compile: {done.stderr.strip()[:300]}")
        return built

    def logic(self, vvp):
        """The modulator and code logic through d_cosim.

        A clock pulse of the bench resets the logic before the first divider edge, so that edge and every
        later one carry a consistent modulus and code, as in a loop that has run for a while.
        """
        outputs = [f"code{index}" for index in range(8)] + ["swallow0", "swallow1"]
        lines = [
            "vreset_clock reset_clock 0 pwl(0 0 0.15n 0 0.2n {vdd} 0.35n {vdd} 0.4n 0)",
            "vrst rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})",
            "xlogic_clock logic_clock div_clk reset_clock vddd 0 sg13g2_or2_1",
            "aclock [logic_clock rst_n] [d_div_clk d_rst_n] to_logic",
            ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
            "acore [d_div_clk d_rst_n] [" + " ".join(f"d_{name}" for name in outputs) + "] loop_logic",
            f'.model loop_logic d_cosim simulation="ivlng" delay=0.5n sim_args=["{vvp}"]',
            "adrive [" + " ".join(f"d_{name}" for name in outputs) + "] [" + " ".join(f"raw_{name}" for name in outputs) + "] to_pins",
            ".model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
        ]
        lines += [f"xbuf_{name} {name} raw_{name} vddd 0 sg13g2_buf_1" for name in outputs]
        return "\n".join(lines)

    def release(self, at):
        """The PFD's rst through a kit buffer, held high and released at a time, as the sequencer does
        just after a reference edge; with no time it is held through the run."""
        if at is None:
            source = "vrelease release_in 0 {vdd}"
        else:
            source = f"vrelease release_in 0 pwl(0 {{vdd}} {at:.6e} {{vdd}} {at + 50e-12:.6e} 0)"
        return "\n".join([source, "xrelease pfd_rst release_in vddd 0 sg13g2_buf_1"])

    # behavioural oscillator and dividers

    def behavioural_chain(self, curve, start_phase):
        """Phase of the divider output in divider cycles, a ramp at the curve's frequency over the modulus.

        The tuning curve is the measured one, piecewise linear in the control voltage and extended by its
        end segments. The modulus changes exactly at the rising edge, as the divider takes swallow there.
        The phase is a ramp because the trapezoidal rule integrates a ramp exactly, while it turns a
        quadrature pair by 2 atan(wh/2) a step, which ran the chain 324 to 352 ppm slow.
        """
        controls, frequencies = curve
        points = ", ".join(f"{volts:.4f}, {hertz:.7e}" for volts, hertz in zip(controls, frequencies))
        if self.tune is None:
            raise BenchError("the behavioural oscillator needs the control load first")
        resistance, capacitance = self.tune
        return "\n".join([
            "* behavioural oscillator and dividers",
            f"rtune vctrl vtune {resistance:.2f} noisy=0",
            f"ctune vtune 0 {capacitance:.4e}",
            f"brate rate 0 v = 1e-9*pwl(v(vtune), {points})/(14+v(modulus0)+2*v(modulus1))",
            "cphase phase 0 1p",
            "bphase 0 phase i = 1e-3*v(rate)",
            f".ic v(phase)={start_phase / (2 * math.pi):.6f}",
            "bedge edge 0 v = {vdd/2}*(1+tanh(sin(6.283185307*v(phase))/0.02))",
            "xedge mmd_out edge vddd 0 sg13g2_buf_4",
            "cw_mmd mmd_out 0 5f",
            "aedge [edge] [edge_digital] edge_in",
            ".model edge_in adc_bridge(in_low={vdd/2-0.001} in_high={vdd/2+0.001} rise_delay=1e-12 fall_delay=1e-12)",
            "aswallow [swallow0 swallow1] [swallow_digital0 swallow_digital1] to_logic",
            "alatch0 swallow_digital0 edge_digital unused_set unused_reset modulus_digital0 unused_q0 latch",
            "alatch1 swallow_digital1 edge_digital unused_set unused_reset modulus_digital1 unused_q1 latch",
            ".model latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)",
            "aunused_set unused_set low",
            "aunused_reset unused_reset low",
            ".model low d_pulldown(load=1e-15)",
            "amodulus [modulus_digital0 modulus_digital1] [modulus0 modulus1] modulus_out",
            ".model modulus_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12 input_load=1e-15)",
        ])

    def reference(self, start=0.0):
        """Sine of 0.8 V peak to peak from 50 ohm, at its mean until start and then falling through it,
        so its rising zero crossings fall half a period after start and every period after that.

        A source that starts later gives every edge the delay that a run started at zero measured for
        it, as long as neither run presets the buffer's input node. With no start the source stays at
        its mean through the run.
        """
        start = 1.0 if start is None else start
        return "\n".join([
            f"vref ref_source 0 sin(0 0.4 {REFERENCE_HZ:.6e} {start:.6e} 0 180)",
            "rref ref_source ref_in 50",
        ])

    def reference_bias(self):
        """The reference buffer's input node at a falling zero crossing of its source, once the coupling
        capacitor has settled under the sine.

        From the operating point at the source's mean, that node drifts by a few millivolts with a time
        constant of about 36 ns, and the buffer's delay with it, so the reference edges of a run started
        there come 11 to 14 ps earlier over its first twenty cycles at tt and slow. Runs that compare the loop with the
        model preset the node to this value instead.
        """
        body = "\n".join([
            self.supplies(),
            self.reference(),
            "xref ref_in ref_clk vdda 0 ref_buffer",
            "xpfd_load pfd_in ref_clk vddd 0 sg13g2_inv_1",
            "xbb_load bb_in ref_clk vddd 0 sg13g2_inv_1",
            LOGIC_CLOCK_LOAD,
            "cw_ref ref_clk 0 12f",
        ])
        stop = REFERENCE_SETTLED_CYCLES * REFERENCE_PERIOD
        control = "\n".join([
            ".control",
            f"tran 5p {stop:.4e} 0 {SETTLE_STEP:.0e}",
            "write reference_bias.raw v(xref.gate1) v(ref_clk)",
            ".endc",
        ])
        self.run("reference_bias", self.deck("reference buffer under the sine", body, control))
        run = raw.read_raw(self.folder / "reference_bias.raw")
        samples = np.interp(REFERENCE_PERIOD * np.arange(REFERENCE_SETTLED_CYCLES - 3, REFERENCE_SETTLED_CYCLES + 1),
                            run["time"], run["v(xref.gate1)"])
        if np.ptp(samples) > REFERENCE_BIAS_SPREAD:
            raise BenchError(f"the reference buffer's input node still moves by {np.ptp(samples) * 1e3:.2f} mV over "
                             f"the last three cycles of {REFERENCE_SETTLED_CYCLES}")
        return float(np.mean(samples)), buffer_delays(run, self.vdd)

    def core(self):
        """Reference path, pump, filter, DTC and bias as transistors, as in the top."""
        return "\n".join([
            "xref ref_in ref_clk vdda 0 ref_buffer",
            "xpfd ref_clk div_clk pfd_rst up up_b dn dn_b vddd 0 pfd",
            "xbbpd ref_clk div_clk early bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 vddd 0 bbpd",
            "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "xlf cp_out vctrl 0 loop_filter",
            "xdtc mmd_out div_clk code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
            "xbias en pre_level pre_level ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xpre_level pre_level vddd 0 sg13g2_tielo",
            "xen en vddd 0 sg13g2_tiehi",
            "xpre pre vddd 0 sg13g2_tielo",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            self.ties("bb", [f"bbtrim{index}" for index in range(6)], BB_TRIM),
            LOGIC_CLOCK_LOAD,
            "cw_ref ref_clk 0 12f",
            "cw_div div_clk 0 12f",
            "cw_up up 0 3f",
            "cw_upb up_b 0 3f",
            "cw_dn dn 0 3f",
            "cw_dnb dn_b 0 3f",
            "cw_cp cp_out 0 8f",
            "cw_vctrl vctrl 0 10f",
        ])

    def filter_nodes(self):
        """Inner nodes of the loop filter, read from its subcircuit, to start them at the locked voltage."""
        ports, lines = subcircuit(self.netlist, "loop_filter")
        nodes = set()
        for words in lines:
            if words[0][0].lower() in "xrc":
                nodes.update(word for word in words[1:3] if "=" not in word)
        return sorted(node for node in nodes if node.lower() not in {port.lower() for port in ports} and node != "0")

    def filter_branches(self, prefix):
        """Vectors of the currents that leave the pump's node into the loop filter, with their signs.

        A cap_cmim's current is that of its series resistor r1, positive into its first terminal; an
        rppd's current from its first terminal to its second is minus its operating value ibody.
        """
        ports, lines = subcircuit(self.netlist, "loop_filter")
        node = ports[0].lower()
        branches = []
        for words in lines:
            name, first, second = words[0].lower(), words[1].lower(), words[2].lower()
            if node not in (first, second):
                continue
            sign = 1 if first == node else -1
            if "cap_cmim" in (word.lower() for word in words[3:5]):
                branches.append((f"@r.{prefix}xlf.{name}.r1[i]", sign))
            elif "rppd" in (word.lower() for word in words[3:5]):
                branches.append((f"@n.{prefix}xlf.{name}.nr1[ibody]", -sign))
            else:
                raise BenchError(f"the loop filter's input branch {name} is neither cap_cmim nor rppd")
        if len(branches) < 2:
            raise BenchError("the loop filter's input has fewer than two branches")
        return branches

    def initial_filter(self, volts, prefix=""):
        """.ic of the filter's ports and inner nodes at one voltage."""
        names = [f"{prefix}cp_out", f"{prefix}vctrl"] + [f"{prefix}xlf.{node}" for node in self.filter_nodes()]
        return ".ic " + " ".join(f"v({name})={volts:.5f}" for name in names)

    def settle(self, curve, control, vvp, start_phase, stop, release, name, reference_bias=None):
        """The settling run, with the reference buffer's input node preset to reference_bias if given."""
        body = "\n".join([
            self.supplies(),
            self.core(),
            "xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            self.behavioural_chain(curve, start_phase),
            self.logic(vvp),
            self.reference(),
            self.release(release),
            self.initial_filter(control),
            f".ic v(vtune)={control:.5f}",
            "" if reference_bias is None else f".ic v(xref.gate1)={reference_bias:.5f}",
        ])
        # the chain's edge turns within one step, so the buffer's crossing follows the step grid: 20 ps
        # keeps the edge within about 0.7 ps rms, where 100 ps let it scatter by 8 ps at slow
        control_lines = "\n".join([
            ".control",
            f"tran 5p {stop:.4e} 0 {SETTLE_STEP:.0e}",
            f"write {name}.raw v(ref_clk) v(div_clk) v(vctrl) v(vtune) v(cp_out) v(early) v(mmd_out)",
            ".endc",
        ])
        self.run(name, self.deck(f"settling run with behavioural oscillator and dividers, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")

    def settle_filter(self):
        """Transimpedance from the pump's current to the tuning node with the idle pump, the wire loads
        and the control load of the settling run."""
        if self.tune is None:
            raise BenchError("the settling run's filter needs the control load first")
        resistance, capacitance = self.tune
        body = "\n".join([
            self.supplies(),
            "xbias en pre_level pre_level ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xpre_level pre_level vddd 0 sg13g2_tielo",
            "xen en vddd 0 sg13g2_tiehi",
            "xpre pre vddd 0 sg13g2_tielo",
            "xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            "vup up 0 0",
            "vup_b up_b 0 {vdd}",
            "vdn dn 0 0",
            "vdn_b dn_b 0 {vdd}",
            "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "xlf cp_out vctrl 0 loop_filter",
            "cw_cp cp_out 0 8f",
            "cw_vctrl vctrl 0 10f",
            f"rtune vctrl vtune {resistance:.2f}",
            f"ctune vtune 0 {capacitance:.4e}",
            "iin 0 cp_out dc 0 ac 1",
            "rhold cp_out hold 1g",
            f"vhold hold 0 {MID_CONTROL}",
        ])
        control = "\n".join([
            ".control",
            "ac dec 5 1k 1g",
            "let transimpedance_re = real(v(vtune))",
            "let transimpedance_im = imag(v(vtune))",
            "wrdata settle_filter.txt transimpedance_re transimpedance_im",
            ".endc",
        ])
        self.run("settle_filter", self.deck("loop filter as the settling run loads it", body, control))
        try:
            return wrdata.read_columns(self.folder / "settle_filter.txt", 2)
        except wrdata.WrdataError as error:
            raise BenchError(f"the settling run's filter table: {error}") from error

    def divider_state(self, instance, out):
        """A legal start state of the divider's flops, so the operating point needs no gmin stepping."""
        high = {"q1_n": 1, "q2": 1, "j1": 0, "j2_n": 1, "j3": 0, "j4_n": 1, "slave0": 1, "slave1": 1, "out_n": 1}
        return ".ic " + " ".join(f"v({instance}.{node})={level * self.vdd:g}" for node, level in high.items()) + f" v({out})=0"

    def transistors(self, band, control, vvp, start, release, stop, name):
        """Every block as transistors, ADC clock loads included, started at one control voltage.

        Up to the release of the PFD's rst, a run is the same whatever its reference, since the PFD and
        the pump are held and ideal supplies couple nothing. The tank starts about its mean voltage under
        the swing, as the oscillator runs measured it: started 0.27 V above it, the tank's fall coupled
        through the varactors into their gates, which then pulled vctrl 55 mV down, and R1 took about
        55 ns to restore it.
        """
        if self.tank_common is None:
            raise BenchError("the whole deck needs the tank's mean voltage first")
        ports = " ".join([
            "ref_in clk_adc_p clk_adc_n tank_p tank_n tank_ct div_clk early ref_clk",
            " ".join(f"code{index}" for index in range(8)), "swallow0 swallow1",
            " ".join(f"band{index}" for index in range(4)), "lowpower",
            " ".join(f"idac{index}" for index in range(6)),
            "cptrim0 cptrim1 cptrim2", " ".join(f"bbtrim{index}" for index in range(6)), "pre pre_level0 pre_level1 pfd_rst en vdda vddd vddo 0",
        ])
        body = "\n".join([
            f".include {ROOT}/circuits/icefield.spice",
            self.supplies(),
            f"xtop {ports} icefield",
            "xcoil tank_p tank_n tank_ct coil",
            "xadc_p adc_in_p clk_adc_p vddo 0 sg13g2_inv_16",
            "xadc_n adc_in_n clk_adc_n vddo 0 sg13g2_inv_16",
            "cw_adc_p clk_adc_p 0 0.3p",
            "cw_adc_n clk_adc_n 0 0.3p",
            "cadc_in_p adc_in_p 0 20f",
            "cadc_in_n adc_in_n 0 20f",
            LOGIC_CLOCK_LOAD,
            self.oscillator_controls(band),
            "xen en vddd 0 sg13g2_tiehi",
            "xpre pre vddd 0 sg13g2_tielo",
            "xpre_level0 pre_level0 vddd 0 sg13g2_tielo",
            "xpre_level1 pre_level1 vddd 0 sg13g2_tielo",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            self.ties("bb", [f"bbtrim{index}" for index in range(6)], BB_TRIM),
            self.logic(vvp),
            self.reference(start),
            self.release(release),
            self.initial_filter(control, "xtop.").replace(
                ".ic ", f".ic v(tank_p)={self.tank_common + 0.2:.4f} v(tank_n)={self.tank_common - 0.2:.4f} ", 1),
            ".nodeset v(xtop.xdiv2.clk_p)=0.5 v(xtop.xdiv2.clk_n)=0.5",
            ".ic v(xtop.xdiv2.m_q)=1.1 v(xtop.xdiv2.m_qb)=0.8 v(xtop.div_p)=0.8 v(xtop.div_n)=1.1",
            self.divider_state("xtop.xmmd", "xtop.mmd_out"),
        ])
        branches = " ".join(vector for vector, _ in self.filter_branches("xtop."))
        saved = ("v(ref_clk) v(div_clk) v(xtop.mmd_out) v(tank_p) v(tank_n) v(early) v(swallow0) v(swallow1)"
                 f" v(xtop.vctrl) {branches}")
        control_lines = "\n".join([
            ".control",
            f"save {saved}",
            f"tran 5p {stop:.4e}",
            f"write {name}.raw {saved}",
            ".endc",
        ])
        self.run(name, self.deck(f"every block as transistors, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")

    def trial(self, band, control, vvp, name):
        """The whole deck with the PFD held: its settled ADC clock frequency, how far above that it
        still runs at the trial's end and with what time constant, and its divider edges.

        The tank's swing pumps charge into the varactor network, which the filter's small capacitors and
        then R1 replace, so the frequency settles for several reference cycles after start-up.
        """
        run = self.transistors(band, control, vvp, None, None, TRIAL_STOP, name)
        tank = run["v(tank_p)"] - run["v(tank_n)"]
        final, excess, time_constant = edges.settling(run["time"], tank, 0.0, TRIAL_FIT_START, TRIAL_STOP,
                                                      swing=TANK_FLOOR)
        return final / 2, excess / 2, time_constant, edge_times(run, "v(div_clk)", self.vdd)


def first_band_below(frequency_at, volts, target):
    """Lowest bank code whose frequency at a control voltage is at or below a target, by binary search,
    since a higher code switches in more capacitance."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if frequency_at(middle, volts) > target:
            low = middle + 1
        else:
            high = middle
    return low


def locked_control(controls, frequencies, target):
    """Control voltage where the measured curve crosses the target, on a rising segment."""
    for index in range(len(controls) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if high > low and low <= target <= high:
            return controls[index] + (target - low) / (high - low) * (controls[index + 1] - controls[index])
    raise BenchError(f"the band does not reach {target / 1e9:.4f} GHz at the ADC clock over {controls[0]} to {controls[-1]} V")


def segment(controls, volts):
    """Index of the curve's segment that holds a control voltage, or of the nearer end segment."""
    return min(max(int(np.searchsorted(controls, volts)) - 1, 0), len(controls) - 2)


def slope(controls, frequencies, index):
    return (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])


def local_gain(controls, frequencies, volts):
    return slope(controls, frequencies, segment(controls, volts))


def curve_value(controls, frequencies, volts):
    """The measured curve at a control voltage, extended by its end segments."""
    index = segment(controls, volts)
    return frequencies[index] + slope(controls, frequencies, index) * (volts - controls[index])


def control_for(controls, frequencies, target):
    """Control voltage at which the measured curve reaches a frequency, extended by its end segments."""
    try:
        return locked_control(controls, frequencies, target)
    except BenchError:
        end = 0 if target < frequencies[0] else len(controls) - 2
        rise = slope(controls, frequencies, end)
        if rise <= 0:
            raise BenchError(f"the curve's end segment does not rise toward {target / 1e9:.4f} GHz")
        return controls[end] + (target - frequencies[end]) / rise


def drift(adc_hz):
    """Divider period less the reference period: how much later each divider edge falls, open loop."""
    return RATIO / adc_hz - REFERENCE_PERIOD


def chain_deficit(run, curve, vdd):
    """Mean shortfall, a fraction, of the chain's ADC cycles a divider period against the count that its
    curve gives from the saved tuning node."""
    controls, frequencies = (np.asarray(values, dtype=float) for values in curve)
    time = run["time"]
    hertz = np.array([curve_value(controls, frequencies, volts) for volts in run["v(vtune)"]])
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * (hertz[1:] + hertz[:-1]) / 2)))
    counted = np.diff(np.interp(edge_times(run, "v(mmd_out)", vdd), time, cycles))
    if counted.size < 2:
        raise BenchError("the settling run has fewer than three divider edges")
    return float(np.mean(counted / np.round(counted) - 1))


def buffer_delays(run, vdd):
    """Delay of the reference buffer at each edge, from the source's rising zero crossings to ref_clk."""
    found = edge_times(run, "v(ref_clk)", vdd)
    return found - REFERENCE_PERIOD * (0.5 + np.arange(len(found)))


def edge_times(run, node, vdd):
    return edges.crossings(run["time"], run[node], vdd / 2, "rise")


def read_logic_log(path):
    """Edge log of the co-simulated logic: (time, accumulator, code, swallow) a line."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 6:
            raise BenchError(f"unreadable logic log line: {line!r}")
        rows.append((float(words[1]) * 1e-12, int(words[3]), int(words[4]), int(words[5])))
    if not rows:
        raise BenchError("the logic log is empty")
    return rows


def ten_cycle_figures(run, vdd, branches, log, offset, release):
    """Counts, pump charge signs and detector decisions over the ten reference cycles after the release.

    Phase errors are taken from the lock point, the static phase offset that the settling run found at
    the same corner, because the pump's net charge is zero there and not at zero error. The charge is
    the sum of the filter's input branches, so what the filter passes on to the oscillator's control
    input and takes back later is counted where it leaves the pump.
    """
    reference = edge_times(run, "v(ref_clk)", vdd)
    reference = reference[reference > release]
    divided = edge_times(run, "v(div_clk)", vdd)
    divider = edge_times(run, "v(xtop.mmd_out)", vdd)
    tank = edges.crossings(run["time"], run["v(tank_p)"] - run["v(tank_n)"], 0.0, "rise")
    if len(reference) < 11:
        raise BenchError(f"only {len(reference)} reference edges after the release in the transistor run")
    reference = reference[:11]
    errors = lock.phase_errors(reference[:10], divided) - offset

    # each reference edge's divider edge, and the divider output edge behind it
    paired = np.array([divided[np.argmin(abs(divided - edge))] for edge in reference])
    outputs = np.array([divider[divider < edge][-1] for edge in paired])
    swallow = [int(np.interp(edge, run["time"], run["v(swallow0)"]) > vdd / 2)
               + 2 * int(np.interp(edge, run["time"], run["v(swallow1)"]) > vdd / 2) for edge in outputs[:10]]
    moduli = [2 * (14 + value) for value in swallow]
    counts = lock.cycle_counts(tank, outputs)
    count_error = lock.count_errors(tank, outputs, moduli)

    # ngspice writes an internal vector as i(name)
    current = sum(sign * run[f"i({vector.lower()})"] for vector, sign in branches)
    charges = lock.cycle_charges(run["time"], current, reference[:10], before=1e-9)
    wrong = lock.wrong_sign_cycles(charges, errors)

    print(f"ten cycles on transistors (schematic): cycle, phase error from the lock point ({offset * 1e12:.2f} ps),"
          " oscillator cycles, modulus issued, pump charge")
    for index in range(10):
        print(f"  cycle {index} error_ps {errors[index] * 1e12:.2f} counted {counts[index]} issued {moduli[index]}"
              f" charge_fc {charges[index] * 1e15:.3f}")

    # the decision taken at reference edge k is held through the next edge, where the logic reads it
    print("bang-bang decisions (schematic): cycle, early, divider edge index in the logic log, residue of that edge")
    times = np.array([row[0] for row in log])
    for index in range(10):
        early = int(np.interp(reference[index + 1] - 0.2e-9, run["time"], run["v(early)"]) > vdd / 2)
        edge = int(np.argmin(abs(times - paired[index])))
        residue = (log[edge - 1][1] - FRACTION) % 65536 if edge > 0 else None
        print(f"  cycle {index} early {early} edge_index {edge} residue {residue}")
    return errors, count_error, wrong


def whole_deck_control(bench, band, control, vvp):
    """Control voltage at which the whole transistor deck settles at the target, from one held trial.

    The trial starts where the oscillator's curve so far meets the target, while the points either side
    of that voltage are measured beside it, and the refined curve, shifted by the whole deck's offset
    from it, gives the voltage for the target. A change of frequency acts from the tank's start, so the
    divider edges of the chosen deck are the trial's scaled by the ratio of the two frequencies. Returns
    the curve, the voltage, the edges, and the excess frequency (a fraction) at the trial's end with its
    time constant, and the whole deck's offset from the oscillator's curve.
    """
    with ThreadPoolExecutor(max_workers=1) as beside:
        refined = beside.submit(bench.refine, band, control)
        final, excess, time_constant, divided = bench.trial(band, control, vvp, "trial")
        curve = refined.result()
    shift = final - curve_value(*curve, control)
    chosen = control_for(*curve, TARGET_ADC_HZ - shift)
    print(f"trial_control_v = {control:.5f}")
    print(f"trial_final_adc_ghz = {final / 1e9:.6f}")
    print(f"trial_drift_ps_per_cycle = {drift(final) * 1e12:.3f}")
    print(f"trial_excess_ppm = {excess / final * 1e6:.1f}")
    print(f"trial_time_constant_ns = {time_constant * 1e9:.2f}")
    return curve, chosen, divided * final / TARGET_ADC_HZ, excess / final, time_constant, shift


def settling_drift(times, excess, time_constant):
    """Open-loop drift of each cycle at times, from the excess frequency (a fraction) at the trial's end."""
    return -REFERENCE_PERIOD * excess * np.exp(-(np.asarray(times) - TRIAL_STOP) / time_constant)


def compared_edge(divided, delays):
    """Index of the first compared divider edge: the first one after the trial's settled time that
    leaves room for the reference's edge before it."""
    earliest = max(TRIAL_SETTLED, 1.5 * REFERENCE_PERIOD + delays[1] + 0.2e-9)
    index = int(np.searchsorted(divided, earliest))
    if index < 1 or index >= len(divided):
        raise BenchError("the trial has no divider edge after its settled time")
    return index


def place_reference(divided, offset, delays, error):
    """Start of the reference source and release of the PFD, for a first compared pair that error
    (signed) from the lock point.

    The reference edge before the first compared pair is the source's first, and the PFD is released
    RELEASE_AFTER after the source's crossing, as in the settling run, so both edges of that earlier
    pair have passed.
    """
    index = compared_edge(divided, delays)
    compared = divided[index] - offset - error
    start = compared - 1.5 * REFERENCE_PERIOD - delays[1]
    release = start + 0.5 * REFERENCE_PERIOD + RELEASE_AFTER
    if start < 0 or divided[index - 1] > release - 0.3e-9 or divided[index] < release + 1e-9:
        raise BenchError("the divider edges leave no room to release the PFD between two pairs")
    return start, release, compared


def whole_settling(bench, vdd, stop):
    """The settling run with every block as transistors, for its CPU time; not part of sign-off."""
    band, estimate = bench.choose_band()
    curve = bench.refine(band, estimate)
    control = locked_control(*curve, TARGET_ADC_HZ)
    bench.tune = bench.control_load(band, control)
    bench.tank_common = bench.common_mode(band, control)
    full_scale = bench.dtc_gain()
    vvp = bench.compile_logic(round(256 * 255 / (full_scale * TARGET_ADC_HZ)))
    *_, divided = bench.trial(band, control, vvp, "whole_trial")
    calibration = bench.settle(curve, control, vvp, -math.pi / 2, 26e-9, None, "whole_calibration")
    start, release, _ = place_reference(divided, 0.0, buffer_delays(calibration, vdd), SETTLE_START_ERROR)
    run = bench.transistors(band, control, vvp, start, release, stop, "whole_settling")
    reference = edge_times(run, "v(ref_clk)", vdd)
    errors = lock.phase_errors(reference[reference > release], edge_times(run, "v(div_clk)", vdd))
    with open(bench.folder / "whole_settling.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([["cycle", "phase_error_s"], *enumerate(errors)])
    print("whole-transistor settling run (schematic), not a sign-off figure:")
    print(f"whole_stop_us = {stop * 1e6:.3f}")
    print(f"whole_cycles = {len(errors)}")
    print(f"whole_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"whole_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"whole_cpu_s = {bench.cpu['whole_settling']:.1f}")
    print(f"whole_cpu_per_us_s = {bench.cpu['whole_settling'] / (stop * 1e6):.1f}")


def model_bench():
    """benches/model.py under a name of its own, since the model package is also called model."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pump_runs(bench):
    """The pump's charge against phase error and its static offset at each output voltage, from the
    model bench's own pump runs."""
    blocks = model_bench()
    pump_bench = blocks.ModelBench(bench.folder, bench.header, bench.netlist, bench.vdd)
    pump = blocks.pump_section(pump_bench.pump_sweep(), None)
    bench.cpu.update({f"step_{name}": seconds for name, seconds in pump_bench.cpu.items()})
    return pump


def loaded_pump(bench):
    """Net charge per cycle against phase error with the pump's output on the settling run's filter and
    control load, at the charge curve's output voltage and out beyond the settling run's start error.

    The deck is the model bench's pump run with the bias block in place of its ideal bias, and the hold
    source replaced by the filter through a zero-volt source whose current is the charge. The
    output then lifts and sags by some millivolts with each pulse, as it does in the settling run.
    """
    blocks = model_bench()
    pump_bench = blocks.ModelBench(bench.folder, bench.header, bench.netlist, bench.vdd)
    if bench.tune is None:
        raise BenchError("the loaded pump run needs the control load first")
    resistance, capacitance = bench.tune
    volts = blocks.LOCK_VOLTS
    plan = [0.0] * blocks.SETTLE_CYCLES + LOADED_PUMP_ERRORS
    points = ["0 0"]
    for cycle, error in enumerate(plan):
        start = blocks.FIRST_EDGE + cycle * REFERENCE_PERIOD + error
        points += [f"{start:.6e} 0", f"{start + blocks.EDGE:.6e} {bench.vdd}",
                   f"{start + REFERENCE_PERIOD / 4:.6e} {bench.vdd}", f"{start + REFERENCE_PERIOD / 4 + blocks.EDGE:.6e} 0"]
    body = "\n".join([
        bench.supplies(),
        pump_bench.bias(),
        pump_bench.pump_controls(),
        f"vref_source ref_source 0 pulse(0 {{vdd}} {blocks.FIRST_EDGE:.6e} {blocks.EDGE:.6e} {blocks.EDGE:.6e} "
        f"{REFERENCE_PERIOD / 2 - blocks.EDGE:.6e} {REFERENCE_PERIOD:.6e})",
        f"vdiv_source div_source 0 pwl({' '.join(points)})",
        "xref_a ref_a ref_source vddd 0 sg13g2_inv_1",
        "xref_b ref ref_a vddd 0 sg13g2_inv_4",
        "xdiv_a div_a div_source vddd 0 sg13g2_inv_1",
        "xdiv_b div div_a vddd 0 sg13g2_inv_4",
        "xrst rst vddd 0 sg13g2_tielo",
        "xpfd ref div rst up up_b dn dn_b vddd 0 pfd",
        "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
        "cw_up up 0 3f",
        "cw_upb up_b 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dn_b 0 3f",
        "cw_cp cp_out 0 8f",
        "vsense cp_out filter_in 0",
        "xlf filter_in vctrl 0 loop_filter",
        "cw_vctrl vctrl 0 10f",
        f"rtune vctrl vtune {resistance:.2f}",
        f"ctune vtune 0 {capacitance:.4e}",
        bench.initial_filter(volts) + f" v(filter_in)={volts:.5f} v(vtune)={volts:.5f}",
        ".ic v(xpfd.y_up)={vdd} v(xpfd.y_dn)={vdd}",
    ])
    saved = "v(ref) v(div) v(up) v(dn) i(vsense)"
    stop = blocks.FIRST_EDGE + len(plan) * REFERENCE_PERIOD
    control = "\n".join([f"save {saved}", f"tran 5p {stop:.6e} 0 100p", f"write loaded_pump.raw {saved}"])
    pump_bench.simulate("loaded_pump", body, control, ".option reltol=1e-4")
    bench.cpu.update({f"step_{name}": seconds for name, seconds in pump_bench.cpu.items()})

    run = raw.read_raw(bench.folder / "loaded_pump.raw")
    time, level = run["time"], bench.vdd / 2
    reference = edges.crossings(time, run["v(ref)"], level, "rise")
    divided = edges.crossings(time, run["v(div)"], level, "rise")
    if len(reference) != len(plan) or len(divided) != len(plan):
        raise BenchError(f"the loaded pump run has {len(reference)} reference and {len(divided)} divider edges "
                         f"for {len(plan)} cycles")
    measured = divided - reference
    shift = measured - np.array(plan)
    if np.max(np.abs(shift - np.median(shift))) > 2e-12:
        raise BenchError("the loaded pump run places a divider edge more than 2 ps from its plan")
    sweep = slice(blocks.SETTLE_CYCLES, len(plan))
    charges = lock.cycle_charges(time, run["i(vsense)"], reference[1:], before=REFERENCE_PERIOD / 2)
    charges = charges[sweep.start - 1:sweep.stop - 1]
    errors = measured[sweep]
    order = np.argsort(errors)
    return {"phase_error_s": errors[order].tolist(), "charge_c": charges[order].tolist(), "output_v": volts}


def step_pump(held, loaded):
    """The pump section of the step parameters: the model bench's, with the currents beyond the
    near-lock range fitted to the charge curve taken with the output loaded.

    Beyond NEAR_LOCK_S from the offset the model adds the static current of the side that is on, which
    the held runs read in the middle of a 2 ns pulse. Pulses of 40 to 110 ps deliver less a picosecond,
    and the output's lift in the loop lowers them further, so each side's current is fitted to the
    loaded curve there in the model's own form, from the held runs' near-lock gain and offset, and the
    tables of the other voltages are scaled with it. The near-lock gain stays the held runs', which the
    model bench passes on to the loop's other figures.
    """
    section = copy.deepcopy(held)
    index = section["output_v"].index(loaded["output_v"])
    curve = section["charge_curve"]
    if abs(curve["output_v"] - loaded["output_v"]) > 1e-9:
        raise BenchError("the loaded pump curve is not at the held charge curve's output voltage")
    held_errors = np.asarray(curve["phase_error_s"])
    near = np.abs(held_errors) <= NEAR_LOCK_S
    gain = float(np.polyfit(held_errors[near], np.asarray(curve["charge_c"])[near], 1)[0])
    shifted = np.asarray(loaded["phase_error_s"]) - section["static_offset_s"][index]
    charges = np.asarray(loaded["charge_c"])
    currents = {}
    for side, sign in (("up", 1), ("down", -1)):
        beyond = sign * shifted > NEAR_LOCK_S
        if np.count_nonzero(beyond) < 2:
            raise BenchError(f"the loaded pump curve has fewer than two points beyond the near-lock range on the {side} side")
        span = shifted[beyond] - sign * NEAR_LOCK_S
        rest = charges[beyond] - sign * gain * NEAR_LOCK_S
        currents[side] = float(np.sum(span * rest) / np.sum(span * span))
        if currents[side] <= 0:
            raise BenchError(f"the loaded pump's {side} current beyond the near-lock range is not positive")
        scale = currents[side] / section[f"{side}_by_output_a"][index]
        section[f"{side}_by_output_a"] = [value * scale for value in section[f"{side}_by_output_a"]]
        section[f"{side}_a"] = currents[side]
    section["current_a"] = 0.5 * (currents["up"] + currents["down"])
    section["loaded_charge_curve"] = dict(loaded)
    return section


def dtc_table(bench):
    """The DTC's delay at every code, from the model bench's own DTC run at this corner."""
    blocks = model_bench()
    dtc_bench = blocks.ModelBench(bench.folder, bench.header, bench.netlist, bench.vdd)
    table, _ = dtc_bench.dtc()
    bench.cpu.update({f"step_{name}": seconds for name, seconds in dtc_bench.cpu.items()})
    return table


def step_parameters(bench, band, curve, dtc, pump):
    """The blocks of the settling run as the model takes them, for its step response.

    The pump is taken from its own runs, the filter as the settling run loads it, the oscillator as
    the behavioural chain's curve, and the DTC as its measured delay table, since at a start of about
    100 ps its few ps of INL are a visible share of each cycle's error.
    """
    frequency, real, imaginary = bench.settle_filter()
    controls, frequencies = (np.asarray(values, dtype=float) for values in curve)
    gains = [local_gain(controls, frequencies, volts) for volts in controls]
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "vdd": bench.vdd, "seed": None,
        "reference_hz": REFERENCE_HZ, "purpose": "step",
        "pump": pump,
        "filter": {"frequency_hz": frequency.tolist(), "transimpedance_re": real.tolist(),
                   "transimpedance_im": imaginary.tolist()},
        "dtc": {"delay_s": dtc["delay_s"], "full_scale_s": dtc["full_scale_s"], "step_s": dtc["step_s"],
                "inl_s": dtc["inl_s"], "jitter_s2_hz": None},
        "oscillator": {"lowpower": 0, "bands": {str(band): {"control_v": controls.tolist(), "adc_hz": frequencies.tolist()}},
                       "kvco_adc_hz_per_v": {str(band): gains}, "phase_noise": {}},
    }


def step_agreement(bench, band, curve, dtc, pump):
    """The model's response to the settling run's start error against the run's own, as model.agreement
    states it; returns the lines it printed."""
    with open(bench.folder / "step_parameters.json", "w") as stream:
        json.dump(step_parameters(bench, band, curve, dtc, pump), stream, indent=1)
    command = [sys.executable, "-m", "model.agreement", str(bench.folder / "step_parameters.json"),
               "--measured", str(bench.folder / "step_response.csv"), "--nint", str(NINT), "--fraction", str(FRACTION)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=20 * 60)
    if done.returncode != 0:
        raise BenchError(f"the model's step comparison failed: {done.stderr.strip()[-400:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", type=float, metavar="SECONDS", help="run the whole-transistor settling run this long instead")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    if arguments.whole:
        whole_settling(bench, vdd, arguments.whole)
        return

    # oscillator near the lock point, with the DTC and the pump beside it, at this corner
    with ThreadPoolExecutor(max_workers=1) as beside:
        dtc = beside.submit(dtc_table, bench)
        sweeps = beside.submit(pump_runs, bench)
        reference_state = beside.submit(bench.reference_bias)
        band, control = bench.choose_band()
        bench.tune = bench.control_load(band, control)
        loaded = beside.submit(loaded_pump, bench)
        bench.tank_common = bench.common_mode(band, control)
        dtc_delays = dtc.result()
        pump = sweeps.result()
        reference_bias, free_delays = reference_state.result()
        pump_curve = loaded.result()
    full_scale = dtc_delays["full_scale_s"]
    code_gain = round(256 * 255 / (full_scale * TARGET_ADC_HZ))
    vvp = bench.compile_logic(code_gain)

    # the whole deck's own control voltage, from held trials; the behavioural chain takes the deck's
    # offset from the oscillator's curve, so the settling run locks at the whole deck's control voltage
    # and its static offset is the lock point of the whole deck's pump
    curve, chosen, divided, excess, time_constant, shift = whole_deck_control(bench, band, control, vvp)
    fitted = (curve[0], curve[1] + shift)
    gain = local_gain(*fitted, chosen)

    # ten cycles on transistors beside the settling run, released with the divider TEN_START_ERROR late
    # of the pump's own lock point, which lies 23 to 26 ps late of the settling run's, so the first pair
    # comes about 55 ps late of the latter and 40 ps or more is left after ten cycles. A late divider
    # is used at every corner: within ten cycles the whole deck pulls an early divider back by 5 to 6 ps
    # a cycle and a late one by 1.4 ps or less, which outweighs what the deck's settling frequency and
    # the reference buffer's delay still move. The run starts once the first held run has given the
    # buffer's delays, in a folder of its own, since the logic writes its edge log where it runs.
    estimate = float(np.interp(chosen, pump["output_v"], pump["static_offset_s"]))
    ten_bench = Bench(folder / "ten", bench.header, bench.netlist, vdd)
    ten_bench.tank_common = bench.tank_common
    ten_bench.folder.mkdir(exist_ok=True)

    # settling run: released just after the first reference edge, with the divider's phase set so the
    # first compared pair is SETTLE_START_ERROR apart; the PFD is held in the runs that set that phase.
    # The settling run presets the reference buffer's input node, and the ten cycles do not, so the
    # first held run leaves it free and gives the ten cycles their reference's delays
    divider_hz = TARGET_ADC_HZ / RATIO
    release = 0.5 * REFERENCE_PERIOD + RELEASE_AFTER
    start_phase = -math.pi / 2
    with ThreadPoolExecutor(max_workers=1) as beside:
        ten_run = None
        for attempt in range(2):
            calibration = bench.settle(fitted, chosen, vvp, start_phase, 26e-9, None, f"settle_calibration{attempt}",
                                       reference_bias if attempt else None)
            if ten_run is None:
                opening_delays = buffer_delays(calibration, vdd)
                start, ten_release, compared = place_reference(divided, estimate, opening_delays, TEN_START_ERROR)
                ten_run = beside.submit(ten_bench.transistors, band, chosen, vvp, start, ten_release,
                                        compared + 10 * REFERENCE_PERIOD + 0.5e-9, "ten_cycles")
            reference = edge_times(calibration, "v(ref_clk)", vdd)
            first = lock.phase_errors(reference[reference > release], edge_times(calibration, "v(div_clk)", vdd))[0]
            start_phase -= 2 * math.pi * divider_hz * (SETTLE_START_ERROR - first)

        run = bench.settle(fitted, chosen, vvp, start_phase, SETTLE_STOP, release, "settle", reference_bias)
        deficit = chain_deficit(run, fitted, vdd)
        if abs(deficit) > CHAIN_LIMIT:
            raise BenchError(f"the behavioural chain runs {deficit * 1e6:.0f} ppm from its curve, more than "
                             f"{CHAIN_LIMIT * 1e6:.0f} ppm")
        reference = edge_times(run, "v(ref_clk)", vdd)
        reference = reference[reference > release]
        errors = lock.phase_errors(reference, edge_times(run, "v(div_clk)", vdd))
        lock_error = lock.lock_error(errors, LAST_CYCLES)
        offset = float(np.mean(errors[-LAST_CYCLES:]))
        controls = np.interp(reference, run["time"], run["v(vctrl)"])
        settled = float(np.mean(controls[-LAST_CYCLES:]))
        with open(folder / "step_response.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["time_s", "phase_error_s", "vctrl_v"])
            table.writerows(zip(reference - reference[0], errors, controls))

        # the model from the same start, over the same window
        comparison = step_agreement(bench, band, fitted, dtc_delays, step_pump(pump, pump_curve))
        ten = ten_run.result()
    bench.cpu.update(ten_bench.cpu)
    print("model against the settling run (model, and schematic with a behavioural oscillator):")
    sys.stdout.write(comparison)

    # the ten cycles' reference buffer starts from its operating point, as the buffer's own run does
    opening = divided[compared_edge(divided, opening_delays)]
    expected = (settling_drift(opening + REFERENCE_PERIOD * np.arange(10), excess, time_constant)
                - np.diff(free_delays[1:12]))
    log = read_logic_log(ten_bench.folder / "loop_cosim.log")
    ten_errors, count_error, wrong = ten_cycle_figures(ten, vdd, bench.filter_branches("xtop."), log, offset,
                                                       ten_release)
    smallest = float(np.min(abs(ten_errors)))

    print("settling run (behavioural oscillator and dividers, every other block as transistors, schematic):")
    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"deck_offset_mhz = {shift / 1e6:.3f}")
    print(f"settled_control_v = {settled:.4f}")
    print(f"kvco_adc_mhz_per_v = {gain / 1e6:.3f}")
    print(f"dtc_full_scale_ps = {full_scale * 1e12:.2f}")
    print(f"dtc_gain_code = {code_gain}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_window_us = {(reference[-1] - reference[0]) * 1e6:.3f}")
    print(f"chain_deficit_ppm = {deficit * 1e6:.1f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print("ten cycles on transistors (schematic):")
    print(f"ten_control_v = {chosen:.5f}")
    print(f"ten_offset_estimate_ps = {estimate * 1e12:.2f}")
    print(f"ten_planned_start_ps = {TEN_START_ERROR * 1e12:.2f}")
    print(f"ten_start_error_ps = {ten_errors[0] * 1e12:.2f}")
    print(f"ten_drift_ps_per_cycle = {expected[0] * 1e12:.3f}")
    print(f"ten_drift_total_ps = {np.sum(expected) * 1e12:.3f}")
    print(f"ten_fitted_slope_ps_per_cycle = {np.polyfit(np.arange(10), ten_errors, 1)[0] * 1e12:.3f}")
    print(f"ten_smallest_error_ps = {smallest * 1e12:.2f}")
    print(f"count_error = {count_error}")
    print(f"wrong_sign_cycles = {wrong}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(bench.cpu.values()):.1f}")
    if smallest < TEN_FLOOR:
        raise BenchError(f"the ten cycles come within {smallest * 1e12:.1f} ps of the lock point, closer than "
                         f"{TEN_FLOOR * 1e12:.0f} ps, where the pump's offset and the DTC's error decide the sign")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
