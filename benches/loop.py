#!/usr/bin/env python3
"""Closed loop at one corner: block measurements, the settling run and ten cycles on transistors."""

import argparse
import csv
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

from measure import edges, lock, raw  # noqa: E402

REFERENCE_HZ = 125e6
NINT = 14
FRACTION = 52429
RATIO = NINT + FRACTION / 65536
TARGET_ADC_HZ = RATIO * REFERENCE_HZ

SETTLE_START_ERROR = 200e-12
PHASE_STEP = 50e-12
TEN_CYCLE_ERROR = 30e-12

SETTLE_STEP_AT = 1.2e-6
SETTLE_STOP = 2.4e-6
LAST_CYCLES = 32
CONTROLS = (0.25, 0.35, 0.45, 0.55, 0.65, 0.8, 0.95)

CP_TRIM = (1, 1, 0)
BB_TRIM = (0, 0, 0, 0, 1)
IDAC = (0, 0, 0, 1, 0, 1)


class BenchError(Exception):
    pass


def ngspice(folder, name, text, minutes=40):
    """Run one deck; returns its log and the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def phase_shift(delay, step_at):
    """The reference's delay as an expression of time, with a smooth step of PHASE_STEP at step_at."""
    shift = f"{delay:.6e}"
    if step_at is not None:
        shift += f"+{PHASE_STEP:.3e}*0.5*(1+tanh((time-{step_at:.6e})/0.3e-9))"
    return shift


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu = {}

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

    # oscillator measurements

    def oscillator_frequency(self, band, controls):
        """ADC clock frequency (oscillator over two) at each control voltage, on transistors.

        The window starts at 14 ns, once the coupled gates of the pair have settled to the swing.
        """
        lines = [
            self.supplies(),
            self.oscillator_controls(band),
            "xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil tank_p tank_n tank_ct coil",
            "xdiv2 tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2",
            "xbias en ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xen en vddd 0 sg13g2_tiehi",
            "xload_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            "cw_divp div_p 0 6f",
            "cw_divn div_n 0 6f",
            "vctrl vctrl 0 0.6",
        ]
        control = [".control"]
        for index, volts in enumerate(controls):
            control += [
                f"alter vctrl dc={volts}",
                "tran 4p 24n",
                f"write osc_band{band}_{index}.raw v(tank_p) v(tank_n)",
            ]
        control += [".endc"]
        self.run(f"osc_band{band}", self.deck(f"oscillator band {band}", "\n".join(lines), "\n".join(control)))
        found = []
        for index in range(len(controls)):
            run = raw.read_raw(self.folder / f"osc_band{band}_{index}.raw")
            tank = run["v(tank_p)"] - run["v(tank_n)"]
            found.append(edges.frequency(run["time"], tank, 0.0, start=14e-9, stop=24e-9) / 2)
        return np.array(found)

    def choose_band(self, controls):
        """Binary search at mid control, as band search does, then the neighbour whose curve locks nearer mid range."""
        low, high = 0, 15
        while low < high:
            middle = (low + high) // 2
            if self.oscillator_frequency(middle, [0.6])[0] > TARGET_ADC_HZ:
                low = middle + 1
            else:
                high = middle
        choices = []
        for band in sorted({max(low - 1, 0), low}):
            frequencies = self.oscillator_frequency(band, controls)
            try:
                choices.append((abs(locked_control(controls, frequencies, TARGET_ADC_HZ) - 0.6), band, frequencies))
            except BenchError:
                continue
        if not choices:
            raise BenchError(f"no band near {low} reaches {TARGET_ADC_HZ / 1e9:.4f} GHz at the ADC clock")
        _, band, frequencies = min(choices)
        return band, frequencies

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
                ".control", "tran 2p 20n",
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

    # behavioural oscillator and dividers

    def behavioural_chain(self, curve, start_phase):
        """Phase of the divider output as a quadrature pair at the divider rate.

        The tuning curve is the measured one, piecewise linear in the control voltage. The modulus
        changes exactly at the rising edge, as the divider takes swallow there.
        """
        controls, frequencies = curve
        points = ", ".join(f"{volts:.4f}, {hertz:.7e}" for volts, hertz in zip(controls, frequencies))
        x0, y0 = math.cos(start_phase), math.sin(start_phase)
        return "\n".join([
            "* behavioural oscillator and dividers",
            f"bomega omega 0 v = 6.283185307e-9*pwl(v(vctrl), {points})/(14+v(modulus0)+2*v(modulus1))",
            "cphase_x phase_x 0 1p",
            "cphase_y phase_y 0 1p",
            "bphase_x 0 phase_x i = 1e-3*(-v(omega)*v(phase_y) + 0.05*(1-v(phase_x)^2-v(phase_y)^2)*v(phase_x))",
            "bphase_y 0 phase_y i = 1e-3*( v(omega)*v(phase_x) + 0.05*(1-v(phase_x)^2-v(phase_y)^2)*v(phase_y))",
            f".ic v(phase_x)={x0:.6f} v(phase_y)={y0:.6f}",
            "bedge edge 0 v = {vdd/2}*(1+tanh(v(phase_y)/0.02))",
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

    def reference(self, delay, step_at=None):
        """Sine of 0.8 V peak to peak from 50 ohm, its phase late by delay, plus a smooth step.

        It starts at a falling zero crossing, so the coupling capacitor of the buffer starts centred.
        """
        return "\n".join([
            f"bref ref_source 0 v = 0.4*sin(6.283185307*{REFERENCE_HZ:.6e}*(time-({phase_shift(delay, step_at)})))",
            "rref ref_source ref_in 50",
        ])

    def gated_reference(self, first_crossing, step_at=None):
        """The same source, held 2 mV below its mean until a rising zero crossing.

        The small offset keeps the buffer's output low before the first edge, and it is the source's
        mean as well, so the coupling capacitor starts centred.
        """
        return "\n".join([
            f"bref ref_source 0 v = -0.002 + 0.4*sin(6.283185307*{REFERENCE_HZ:.6e}*(time-({phase_shift(first_crossing, step_at)})))"
            f"*(time > {first_crossing:.6e} ? 1 : 0)",
            "rref ref_source ref_in 50",
        ])

    def core(self):
        """Reference path, pump, filter, DTC and bias as transistors, as in the top."""
        return "\n".join([
            "xref ref_in ref_clk vdda 0 ref_buffer",
            "xpfd ref_clk div_clk up up_b dn dn_b vddd 0 pfd",
            "xbbpd ref_clk div_clk early bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 vddd 0 bbpd",
            "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "xlf cp_out vctrl 0 loop_filter",
            "xdtc mmd_out div_clk code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
            "xbias en ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xen en vddd 0 sg13g2_tiehi",
            "xpre pre vddd 0 sg13g2_tielo",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            self.ties("bb", [f"bbtrim{index}" for index in range(5)], BB_TRIM),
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
        text = Path(self.netlist).read_text()
        body = re.search(r"(?ims)^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", text)
        if not body:
            raise BenchError("no loop_filter subcircuit in the netlist")
        ports = body[1].split()
        nodes = set()
        for line in body[2].splitlines():
            words = line.split()
            if not words or words[0][0] in "*.+" or words[0][0].lower() not in "xrc":
                continue
            nodes.update(word for word in words[1:3] if "=" not in word)
        return sorted(node for node in nodes if node.lower() not in {port.lower() for port in ports} and node != "0")

    def filter_capacitors(self):
        """cap_cmim instances of the loop filter; their series resistor carries the pump's charge."""
        text = Path(self.netlist).read_text()
        body = re.search(r"(?ims)^\.subckt\s+loop_filter\s+.*?$(.*?)^\.ends", text)[1]
        return [line.split()[0].lower() for line in body.splitlines() if re.match(r"(?i)^x\S+\s+\S+\s+\S+\s+cap_cmim\b", line)]

    def initial_filter(self, volts, prefix=""):
        """.ic of the filter's ports and inner nodes at one voltage."""
        names = [f"{prefix}cp_out", f"{prefix}vctrl"] + [f"{prefix}xlf.{node}" for node in self.filter_nodes()]
        return ".ic " + " ".join(f"v({name})={volts:.5f}" for name in names)

    def settle(self, curve, control, vvp, start_phase, stop, step_at=None, name="settle"):
        body = "\n".join([
            self.supplies(),
            self.core(),
            "xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            self.behavioural_chain(curve, start_phase),
            self.logic(vvp),
            self.reference(0.5 / REFERENCE_HZ, step_at),
            self.initial_filter(control),
        ])
        control_lines = "\n".join([
            ".control",
            f"tran 5p {stop:.4e} 0 100p",
            f"write {name}.raw v(ref_clk) v(div_clk) v(vctrl) v(cp_out) v(early) v(mmd_out)",
            ".endc",
        ])
        self.run(name, self.deck(f"settling run with behavioural oscillator and dividers, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")

    def divider_state(self, instance, out):
        """A legal start state of the divider's flops, so the operating point needs no gmin stepping."""
        high = {"q1_n": 1, "q2": 1, "j1": 0, "j2_n": 1, "j3": 0, "j4_n": 1, "slave0": 1, "slave1": 1, "out_n": 1}
        return ".ic " + " ".join(f"v({instance}.{node})={level * self.vdd:g}" for node, level in high.items()) + f" v({out})=0"

    def transistors(self, band, control, vvp, reference, stop, name):
        """Every block as transistors, ADC clock loads included, started at the settled control voltage."""
        ports = " ".join([
            "ref_in clk_adc_p clk_adc_n tank_p tank_n tank_ct div_clk early",
            " ".join(f"code{index}" for index in range(8)), "swallow0 swallow1",
            " ".join(f"band{index}" for index in range(4)), "lowpower",
            " ".join(f"idac{index}" for index in range(6)),
            "cptrim0 cptrim1 cptrim2", " ".join(f"bbtrim{index}" for index in range(5)), "pre en vdda vddd vddo 0",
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
            self.oscillator_controls(band),
            "xen en vddd 0 sg13g2_tiehi",
            "xpre pre vddd 0 sg13g2_tielo",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            self.ties("bb", [f"bbtrim{index}" for index in range(5)], BB_TRIM),
            self.logic(vvp),
            reference,
            self.initial_filter(control, "xtop.").replace(".ic ", ".ic v(tank_p)=0.9 v(tank_n)=0.5 ", 1),
            ".nodeset v(xtop.xdiv2.clk_p)=0.5 v(xtop.xdiv2.clk_n)=0.5",
            ".ic v(xtop.xdiv2.m_q)=1.1 v(xtop.xdiv2.m_qb)=0.8 v(xtop.div_p)=0.8 v(xtop.div_n)=1.1",
            self.divider_state("xtop.xmmd", "xtop.mmd_out"),
        ])
        currents = " ".join(f"@r.xtop.xlf.{name}.r1[i]" for name in self.filter_capacitors())
        saved = "v(xtop.ref_clk) v(div_clk) v(xtop.mmd_out) v(tank_p) v(tank_n) v(early) v(swallow0) v(swallow1) v(xtop.vctrl) " + currents
        control_lines = "\n".join([
            ".control",
            f"save {saved}",
            f"tran 4p {stop:.4e}",
            f"write {name}.raw {saved}",
            ".endc",
        ])
        self.run(name, self.deck(f"every block as transistors, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")



def wrap(seconds, period=1 / REFERENCE_HZ):
    return (seconds + period / 2) % period - period / 2


def locked_control(controls, frequencies, target):
    """Control voltage where the measured curve crosses the target, on a rising segment."""
    for index in range(len(controls) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if high > low and low <= target <= high:
            return controls[index] + (target - low) / (high - low) * (controls[index + 1] - controls[index])
    raise BenchError(f"the band does not reach {target / 1e9:.4f} GHz at the ADC clock over {controls[0]} to {controls[-1]} V")


def local_gain(controls, frequencies, volts):
    index = min(max(int(np.searchsorted(controls, volts)) - 1, 0), len(controls) - 2)
    return (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])


def buffer_delay(run, vdd):
    """Delay of the reference buffer, from the source's rising zero crossings to ref_clk."""
    return float(np.median([wrap(edge - 0.5 / REFERENCE_HZ) for edge in edge_times(run, "v(ref_clk)", vdd)]))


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


def ten_cycle_figures(run, vdd, capacitors, log, offset):
    """Counts, pump charge signs and detector decisions over ten reference cycles on transistors.

    Phase errors are taken from the lock point, the static phase offset that the settling run found at
    the same corner, because the pump's net charge is zero there and not at zero error.
    """
    reference = edge_times(run, "v(xtop.ref_clk)", vdd)
    divided = edge_times(run, "v(div_clk)", vdd)
    divider = edge_times(run, "v(xtop.mmd_out)", vdd)
    tank = edges.crossings(run["time"], run["v(tank_p)"] - run["v(tank_n)"], 0.0, "rise")
    if len(reference) < 11:
        raise BenchError(f"only {len(reference)} reference edges in the transistor run")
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

    current = sum(run[f"i(@r.xtop.xlf.{name}.r1[i])"] for name in capacitors)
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


def whole_settling(bench, vdd, stop):
    """The settling run with every block as transistors, for its CPU time; not part of sign-off."""
    controls = np.array(CONTROLS)
    band, frequencies = bench.choose_band(controls)
    control = locked_control(controls, frequencies, TARGET_ADC_HZ)
    full_scale = bench.dtc_gain()
    vvp = bench.compile_logic(round(256 * 255 / (full_scale * TARGET_ADC_HZ)))
    start = bench.transistors(band, control, vvp, "vref_off ref_in 0 0", 14e-9, "whole_start")
    divided = edge_times(start, "v(div_clk)", vdd)
    step_at = SETTLE_STEP_AT if stop > SETTLE_STEP_AT else None
    calibration = bench.settle((controls, frequencies), control, vvp, -math.pi / 2, 26e-9, name="whole_calibration")
    reference = bench.gated_reference(divided[0] - SETTLE_START_ERROR - buffer_delay(calibration, vdd), step_at)
    run = bench.transistors(band, control, vvp, reference, stop, "whole_settling")
    errors = lock.phase_errors(edge_times(run, "v(xtop.ref_clk)", vdd), edge_times(run, "v(div_clk)", vdd))
    with open(bench.folder / "whole_settling.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([["cycle", "phase_error_s"], *enumerate(errors)])
    print("whole-transistor settling run (schematic), not a sign-off figure:")
    print(f"whole_stop_us = {stop * 1e6:.3f}")
    print(f"whole_cycles = {len(errors)}")
    print(f"whole_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"whole_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"whole_cpu_s = {bench.cpu['whole_settling']:.1f}")
    print(f"whole_cpu_per_us_s = {bench.cpu['whole_settling'] / (stop * 1e6):.1f}")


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

    # oscillator and DTC at this corner
    controls = np.array(CONTROLS)
    band, frequencies = bench.choose_band(controls)
    curve = (controls, frequencies)
    control = locked_control(controls, frequencies, TARGET_ADC_HZ)
    slope = local_gain(controls, frequencies, control)
    full_scale = bench.dtc_gain()
    gain = round(256 * 255 / (full_scale * TARGET_ADC_HZ))
    vvp = bench.compile_logic(gain)

    # settling run: the divider's start phase set for a 200 ps error, then a 50 ps reference step
    divider_hz = TARGET_ADC_HZ / RATIO
    start_phase = -math.pi / 2
    for attempt in range(2):
        calibration = bench.settle(curve, control, vvp, start_phase, 26e-9, name=f"settle_calibration{attempt}")
        reference = edge_times(calibration, "v(ref_clk)", vdd)
        first_errors = lock.phase_errors(reference, edge_times(calibration, "v(div_clk)", vdd))
        start_phase -= 2 * math.pi * divider_hz * (SETTLE_START_ERROR - first_errors[0])
    delay = buffer_delay(calibration, vdd)
    run = bench.settle(curve, control, vvp, start_phase, SETTLE_STOP, SETTLE_STEP_AT)
    reference = edge_times(run, "v(ref_clk)", vdd)
    errors = lock.phase_errors(reference, edge_times(run, "v(div_clk)", vdd))
    lock_error = lock.lock_error(errors, LAST_CYCLES)
    before = errors[reference < SETTLE_STEP_AT]
    offset = float(np.mean(errors[-LAST_CYCLES:]))
    step_peak = float(np.max(abs(errors[reference >= SETTLE_STEP_AT] - np.mean(before[-LAST_CYCLES:]))))
    with open(folder / "step_response.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_s", "phase_error_s", "vctrl_v"])
        table.writerows(zip(reference, errors, np.interp(reference, run["time"], run["v(vctrl)"])))
    settled = float(np.mean(np.interp(reference[-LAST_CYCLES:], run["time"], run["v(vctrl)"])))

    # ten cycles on transistors: find the first divider edges, then start the reference so that the
    # second edge is 30 ps late; the first period runs while the tank's amplitude still builds up
    start = bench.transistors(band, settled, vvp, "vref_off ref_in 0 0", 14e-9, "ten_cycles_start")
    divided = edge_times(start, "v(div_clk)", vdd)
    if len(divided) < 2 or divided[0] < 1e-9:
        raise BenchError("the transistor divider gave no edge between the logic's reset and 14 ns")
    anchor = divided[1] - 1 / REFERENCE_HZ - TEN_CYCLE_ERROR - offset
    if anchor - delay < 0.6e-9:
        raise BenchError("the first divider edge comes too early for the reference to start before it")
    ten = bench.transistors(band, settled, vvp, bench.gated_reference(anchor - delay), anchor + 10.6 / REFERENCE_HZ, "ten_cycles")
    log = read_logic_log(folder / "loop_cosim.log")
    ten_errors, count_error, wrong = ten_cycle_figures(ten, vdd, bench.filter_capacitors(), log, offset)

    print("settling run (behavioural oscillator and dividers, every other block as transistors, schematic):")
    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"settled_control_v = {settled:.4f}")
    print(f"kvco_adc_mhz_per_v = {slope / 1e6:.3f}")
    print(f"dtc_full_scale_ps = {full_scale * 1e12:.2f}")
    print(f"dtc_gain_code = {gain}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"step_peak_ps = {step_peak * 1e12:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    print("ten cycles on transistors (schematic):")
    print(f"ten_first_error_ps = {ten_errors[0] * 1e12:.2f}")
    print(f"ten_start_error_ps = {ten_errors[1] * 1e12:.2f}")
    print(f"ten_drift_ps_per_cycle = {np.polyfit(np.arange(1, 10), ten_errors[1:], 1)[0] * 1e12:.2f}")
    print(f"count_error = {count_error}")
    print(f"wrong_sign_cycles = {wrong}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
