#!/usr/bin/env python3
"""Closed loop at one corner: block measurements, the settling run and ten cycles on transistors."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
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

SETTLE_STEP_AT = 1.6e-6
SETTLE_STOP = 3.2e-6
LAST_CYCLES = 32

CP_TRIM = (0, 1, 0)
BB_TRIM = (0, 0, 0, 0, 1)
IDAC = (1, 0, 1, 0, 0, 1)


class BenchError(Exception):
    pass


def ngspice(folder, name, text, minutes=40):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.process_time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    children = os.times()
    seconds = children.children_user + children.children_system
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    del started
    return log, seconds


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


class Bench:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        self.cpu = {}

    def deck(self, title, body, extra=""):
        return "\n".join([
            title,
            f".include {self.header}",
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
        self.cpu[name] = seconds - sum(self.cpu.values())
        return log

    # oscillator measurements

    def oscillator_frequency(self, band, controls):
        """ADC clock frequency (oscillator over two) at each control voltage, on transistors."""
        lines = [
            self.supplies(),
            self.oscillator_controls(band),
            "xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil tank_p tank_n tank_ct coil",
            "xdiv2 tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2",
            "xbias en ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xen en vddd 0 sg13g2_tiehi",
            "mload_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
            "mload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            "cw_divp div_p 0 6f",
            "cw_divn div_n 0 6f",
            "vctrl vctrl 0 0.6",
            ".ic v(tank_p)=0.9 v(tank_n)=0.5",
        ]
        control = [".control", "set noaskquit"]
        for index, volts in enumerate(controls):
            control += [
                f"alter vctrl dc={volts}",
                "tran 4p 14n uic",
                f"meas tran first when v(tank_p,tank_n)=0 rise=10",
                f"meas tran last when v(tank_p,tank_n)=0 rise=40",
                f"let hz{index} = 30/(last-first)",
                f"echo osc_hz_{index} = $&hz{index}",
            ]
        control += [".endc"]
        body = "\n".join(lines)
        log = self.run(f"osc_band{band}", self.deck(f"oscillator band {band}", body, "\n".join(control)))
        found = figures(log)
        return np.array([found[f"osc_hz_{index}"] / 2 for index in range(len(controls))])

    def choose_band(self):
        """Binary search of the band that holds the target at mid control, as band search does."""
        low, high = 0, 15
        probes = {}
        while low < high:
            middle = (low + high) // 2
            frequency = self.oscillator_frequency(middle, [0.6])[0]
            probes[middle] = frequency
            if frequency > TARGET_ADC_HZ:
                low = middle + 1
            else:
                high = middle
        return low, probes

    # dtc measurement

    def dtc_gain(self):
        """Codes per ADC period, from the DTC's delay at codes 0 and 255 at this corner."""
        delays = []
        for code in (0, 255):
            body = "\n".join([
                self.supplies(),
                "vclock source 0 pulse(0 {vdd} 1n 40p 40p 4n 8n)",
                "xdrive source in_b vddd 0 sg13g2_inv_4",
                "xdrive2 in_b in vddd 0 sg13g2_inv_4",
                self.ties("c", [f"code{index}" for index in range(8)], bits(code, 8)),
                "xdtc in out code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
                "xpfd_load out pfd_in vddd 0 sg13g2_inv_1",
                "xbb_load out bb_in vddd 0 sg13g2_inv_1",
                "cw_out out 0 12f",
            ])
            control = "\n".join([
                ".control", "tran 2p 20n",
                "meas tran delay trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2",
                "echo dtc_delay = $&delay", ".endc",
            ])
            log = self.run(f"dtc_code{code}", self.deck(f"dtc code {code}", body, control))
            delays.append(figures(log)["dtc_delay"])
        full_scale = delays[1] - delays[0]
        if full_scale <= 0:
            raise BenchError("the DTC's delay does not grow with its code")
        return full_scale, delays[0]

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
        lines = [
            "* loop logic",
            "aclock [div_clk rst_level] [div_digital rst_digital] logic_in",
            ".model logic_in adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)",
            "alogic [div_digital rst_digital] [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1] logic_core",
            f'.model logic_core d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
            "aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_swallow0 d_swallow1]"
            " [a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_code6 a_code7 a_swallow0 a_swallow1] logic_out",
            ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1e-15)",
            "vrst rst_level 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        ]
        for index in range(8):
            lines.append(f"xbuf_code{index} code{index} a_code{index} vddd 0 sg13g2_buf_1")
        for index in range(2):
            lines.append(f"xbuf_swallow{index} swallow{index} a_swallow{index} vddd 0 sg13g2_buf_1")
        return "\n".join(lines)

    # behavioural oscillator and dividers

    def behavioural_chain(self, fit, centre, start_phase):
        """Phase of the divider output as a quadrature pair at the divider rate.

        The modulus changes exactly at the rising edge, as the divider takes swallow there.
        """
        a0, a1, a2 = fit
        x0, y0 = math.cos(start_phase), math.sin(start_phase)
        return "\n".join([
            "* behavioural oscillator and dividers",
            f"bomega omega 0 v = 6.283185307e-9*({a0:.6e}+{a1:.6e}*(v(vctrl)-{centre})+{a2:.6e}*(v(vctrl)-{centre})^2)"
            "/(14+v(modulus0)+2*v(modulus1))",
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
            "aswallow [swallow0 swallow1] [swallow_digital0 swallow_digital1] logic_in",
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
        """Sine of 0.8 V peak to peak from 50 ohm, its phase late by delay, plus a smooth step."""
        shift = f"{delay:.6e}"
        if step_at is not None:
            shift += f"+{PHASE_STEP:.3e}*0.5*(1+tanh((time-{step_at:.6e})/0.3e-9))"
        return "\n".join([
            f"bref ref_source 0 v = 0.4*sin(6.283185307*{REFERENCE_HZ:.6e}*(time-({shift})))",
            "rref ref_source ref_in 50",
        ])

    def gated_reference(self, first_edge):
        """The same source, quiet until half a period before its first rising zero crossing."""
        start = first_edge - 0.5 / REFERENCE_HZ
        return "\n".join([
            f"bref ref_source 0 v = 0.4*sin(6.283185307*{REFERENCE_HZ:.6e}*(time-{first_edge:.6e}))*(time > {start:.6e} ? 1 : 0)",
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

    def initial_filter(self, volts, prefix=""):
        """.ic of the filter's ports and inner nodes at one voltage."""
        names = [f"{prefix}cp_out", f"{prefix}vctrl"] + [f"{prefix}xlf.{node}" for node in self.filter_nodes()]
        return ".ic " + " ".join(f"v({name})={volts:.5f}" for name in names)

    def settle(self, fit, centre, control, gain_code, vvp, delay, stop, step_at=None, name="settle"):
        body = "\n".join([
            self.supplies(),
            self.core(),
            "mload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u",
            "mload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
            self.behavioural_chain(fit, centre, -math.pi / 2),
            self.logic(vvp),
            self.reference(delay, step_at),
            self.initial_filter(control),
        ])
        control_lines = "\n".join([
            ".control",
            f"tran 5p {stop:.4e} 0 20p",
            f"write {name}.raw v(ref_clk) v(div_clk) v(vctrl) v(cp_out) v(early) v(mmd_out)",
            ".endc",
        ])
        self.run(name, self.deck(f"settling run with behavioural oscillator and dividers, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")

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
            "xadc_p clk_adc_p adc_in_p vddo 0 sg13g2_inv_16",
            "xadc_n clk_adc_n adc_in_n vddo 0 sg13g2_inv_16",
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
        ])
        saved = "v(xtop.ref_clk) v(div_clk) v(xtop.mmd_out) v(tank_p) v(tank_n) v(early) v(swallow0) v(swallow1) v(xtop.vctrl)"
        control_lines = "\n".join([
            ".control",
            "set savecurrents",
            f"tran 4p {stop:.4e}",
            f"write {name}.raw {saved}",
            ".endc",
        ])
        self.run(name, self.deck(f"every block as transistors, {name}", body, control_lines))
        return raw.read_raw(self.folder / f"{name}.raw")


def wrap(seconds, period=1 / REFERENCE_HZ):
    return (seconds + period / 2) % period - period / 2


def locked_control(fit, centre, target):
    a0, a1, a2 = fit
    roots = np.roots([a2, a1, a0 - target])
    real = [root.real + centre for root in roots if abs(root.imag) < 1e-9 and 0.2 <= root.real + centre <= 1.0]
    if not real:
        raise BenchError(f"the chosen band does not reach {target / 1e9:.4f} GHz at the ADC clock within 0.2 to 1.0 V")
    return min(real, key=lambda volts: abs(volts - centre))


def errors_of(run, vdd):
    time_axis = run["time"]
    reference = edges.crossings(time_axis, run["v(ref_clk)"], vdd / 2, "rise")
    divided = edges.crossings(time_axis, run["v(div_clk)"], vdd / 2, "rise")
    return reference, lock.phase_errors(reference, divided)


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, os.environ["SIGNOFF_CORNER"])

    # oscillator and DTC at this corner
    band, probes = bench.choose_band()
    controls = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    centre = 0.6
    frequencies = bench.oscillator_frequency(band, controls)
    fit = np.polyfit(controls - centre, frequencies, 2)[::-1]
    control = locked_control(fit, centre, TARGET_ADC_HZ)
    gain_hz_per_v = fit[1] + 2 * fit[2] * (control - centre)
    full_scale, base_delay = bench.dtc_gain()
    gain = round(256 * 255 / (full_scale * TARGET_ADC_HZ))
    vvp = bench.compile_logic(gain)

    # settling run: 200 ps start error, then a 50 ps reference step
    calibration = bench.settle(fit, centre, control, gain, vvp, 0.0, 26e-9, name="settle_calibration")
    _, first_errors = errors_of(calibration, vdd)
    delay = wrap(first_errors[1] - SETTLE_START_ERROR)
    run = bench.settle(fit, centre, control, gain, vvp, delay, SETTLE_STOP, SETTLE_STEP_AT)
    reference, errors = errors_of(run, vdd)
    before_step = reference < SETTLE_STEP_AT
    lock_error = lock.lock_error(errors, LAST_CYCLES)
    settled_offset = float(np.mean(errors[before_step][-LAST_CYCLES:]))
    with open(folder / "step_response.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_s", "phase_error_s", "vctrl_v"])
        vctrl = np.interp(reference, run["time"], run["v(vctrl)"])
        table.writerows(zip(reference, errors, vctrl))
    settled_control = float(run["v(vctrl)"][-1])

    # ten cycles on transistors: find the first divider edge, then place the reference 30 ps ahead of it
    quiet = "\n".join(["vref_off ref_in 0 0"])
    first = bench.transistors(band, settled_control, vvp, quiet, 30e-9, "ten_cycles_start")
    divided = edges.crossings(first["time"], first["v(div_clk)"], vdd / 2, "rise")
    if len(divided) < 2:
        raise BenchError("the transistor divider gave fewer than two edges in 30 ns")
    buffer_delay = bench.reference_delay if hasattr(bench, "reference_delay") else 0.0
    anchor = divided[1] - TEN_CYCLE_ERROR - buffer_delay
    ten = bench.transistors(band, settled_control, vvp, bench.gated_reference(anchor), divided[1] + 10.5 / REFERENCE_HZ, "ten_cycles")
    report_ten_cycles(ten, vdd)

    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"kvco_adc_mhz_per_v = {gain_hz_per_v / 1e6:.3f}")
    print(f"dtc_full_scale_ps = {full_scale * 1e12:.2f}")
    print(f"dtc_gain_code = {gain}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"static_offset_ps = {settled_offset * 1e12:.2f}")
    print(f"lock_error_ps = {lock_error * 1e12:.3f}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def report_ten_cycles(run, vdd):
    pass


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
