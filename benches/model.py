#!/usr/bin/env python3
"""Block figures for the phase-domain model at one corner, and the model's figures from them."""

import importlib
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import BenchError  # noqa: E402
from measure import dtc_inl, edges, lock, pump, raw, wrdata  # noqa: E402

REFERENCE_HZ = loop.REFERENCE_HZ
PERIOD = loop.REFERENCE_PERIOD
OUTPUT_VOLTS = (0.25, 0.6, 0.95)
LOCK_VOLTS = 0.6
CP_TRIM = loop.CP_TRIM
TRIM_CODES = 8

# pump sweeps: the whole curve at the lock point, the crossing alone at the range's ends
CURVE_ERRORS = [step * 1e-12 for step in (-60, -40, -20, -10, 0, 10, 20, 40, 60)]
# a mismatch sample's static offset reaches about 40 ps at the ends of the range
CROSSING_ERRORS = [step * 1e-12 for step in (-80, -40, -20, -10, 0, 10, 20, 40, 80)]
SETTLE_CYCLES = 1
LONG_ERROR = 2e-9
FIRST_EDGE = 1e-9
EDGE = 50e-12

NOISE_SWEEP = "dec 5 1k 1g"

# the two slices' gates are compared up to ten times the widest bandwidth allowed
GATE_SPLIT_FROM_HZ = 1e3
GATE_SPLIT_TO_HZ = 20e6
EDGE_NOISE_SWEEP = "dec 5 1k 20g"
DETECTOR_BRACKET = 60e-12
DETECTOR_STEP = 100e-12
MIDDLE_BISECTIONS = 10
END_BISECTIONS = 7
FILTER_BAND = 8
DTC_CODES = 256
DTC_PERIOD = 6e-9
DTC_CHANGE = 4.2e-9
DTC_NOISE_CODE = 255

# divider transients: 200 steps of the tank's cycle for the slopes, edges read after the start,
# where cml_div2's and cml2cmos's slopes have settled within 1 %
CHAIN_STEP = 1.35e-12
CHAIN_STOP = 4.5e-9
CHAIN_SETTLED = 2e-9
MMD_HOLD_A = 1e-3
MMD_CLOCK_EDGE = 30e-12
MMD_STEP = 2e-12
MMD_STOP = 5.5e-9


class ModelBench(loop.Bench):
    """Decks of the block runs at one corner, each a separate ngspice run with its CPU time kept."""

    def __init__(self, folder, header, netlist, vdd, seed=None, lowpower=0):
        super().__init__(folder, header, netlist, vdd)
        self.seed = seed
        self.lowpower = lowpower

    @property
    def mismatch(self):
        return self.seed is not None

    def deck(self, title, body, extra="", options=""):
        return "\n".join([
            title,
            options,
            f".include {self.header}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            f".include {self.netlist}",
            f".include {ROOT}/benches/coil.spice",
            ".option method=trap",
            body,
            extra,
            ".end",
            "",
        ])

    def simulate(self, name, body, control, options=""):
        """Run one deck whose control block follows set num_threads=1."""
        lines = [".control", "set num_threads=1", control, ".endc"]
        return self.run(name, self.deck(f"model bench, {name}", body, "\n".join(lines), options))

    def raw(self, name):
        return raw.read_raw(self.folder / f"{name}.raw")

    def bias(self):
        """The bias block as in the top, its unused outputs loaded by a diode each."""
        return "\n".join([
            "xbias en pre_level pre_level ibias_cp ibias_div ibias_buf pre_ref vdda 0 bias",
            "xen en vddd 0 sg13g2_tiehi",
            "xpre_level pre_level vddd 0 sg13g2_tielo",
            "xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",
        ])

    def pump_controls(self):
        return "\n".join([
            "xpre pre vddd 0 sg13g2_tielo",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
        ])

    # pfd and pump

    def bias_current(self):
        """Current that the bias block gives the pump at this corner, into the pump's own input."""
        body = "\n".join([
            self.supplies(),
            self.bias(),
            self.pump_controls(),
            "vmeter ibias_cp pump_bias 0",
            "xcp 0 vdda 0 vdda out pump_bias pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            f"vout out 0 {LOCK_VOLTS}",
        ])
        log = self.simulate("bias", body, "op\nlet bias_a = i(vmeter)\necho bias_a = $&bias_a")
        current = loop.figures(log).get("bias_a")
        if current is None or not 10e-6 < current < 200e-6:
            raise BenchError(f"the bias block gives the pump {current!r} A")
        return current

    def pump_sweep(self):
        """Net charge per reference cycle against phase error, and the up and down currents, at each
        output voltage, from one PFD and pump instance.

        One instance serves every voltage, the output's hold source altered between transients, so in
        a mismatch sample the currents and offsets all belong to the same devices. The bias block's
        current at this corner feeds the pump from an ideal source, which keeps its devices out of the transients.
        The last two cycles hold long up and down pulses whose middles give the currents. The charge
        needs reltol=1e-4: at the default the charge per cycle scatters by 2 fC, ten picoseconds' worth.
        """
        bias = self.bias_current()
        plans = [[0.0] * SETTLE_CYCLES + (CURVE_ERRORS if volts == LOCK_VOLTS else CROSSING_ERRORS)
                 + [LONG_ERROR, -LONG_ERROR] for volts in OUTPUT_VOLTS]
        sources = []
        for errors in plans:
            points = ["0 0"]
            for cycle, error in enumerate(errors):
                start = FIRST_EDGE + cycle * PERIOD + error
                points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {self.vdd}",
                           f"{start + PERIOD / 4:.6e} {self.vdd}", f"{start + PERIOD / 4 + EDGE:.6e} 0"]
            sources.append(" ".join(points))
        saved = "v(ref) v(div) v(up) v(dn) i(vout)"
        control = [f"save {saved}"]
        for index, (volts, errors) in enumerate(zip(OUTPUT_VOLTS, plans)):
            control += [
                f"alter vout dc={volts}",
                f"alter @vdiv_source[pwl] = [ {sources[index]} ]",
                f"tran 5p {FIRST_EDGE + len(errors) * PERIOD:.6e} 0 100p",
                f"write pump_{index}.raw {saved}",
            ]
        deck = "\n".join([
            self.supplies(),
            "xpre pre vddd 0 sg13g2_tielo",
            f"vpre_ref pre_ref 0 {LOCK_VOLTS}",
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], CP_TRIM),
            f"ibias vdda ibias_cp {bias:.6e}",
            f"vref_source ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
            f"vdiv_source div_source 0 pwl({sources[0]})",
            "xref_a ref_a ref_source vddd 0 sg13g2_inv_1",
            "xref_b ref ref_a vddd 0 sg13g2_inv_4",
            "xdiv_a div_a div_source vddd 0 sg13g2_inv_1",
            "xdiv_b div div_a vddd 0 sg13g2_inv_4",
            "xrst rst vddd 0 sg13g2_tielo",
            "xpfd ref div rst up up_b dn dn_b vddd 0 pfd",
            "xcp up up_b dn dn_b out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "cw_up up 0 3f",
            "cw_upb up_b 0 3f",
            "cw_dn dn 0 3f",
            "cw_dnb dn_b 0 3f",
            "cw_cp out 0 8f",
            "rsense out hold 10",
            f"vout hold 0 {OUTPUT_VOLTS[0]}",
            ".ic v(xpfd.y_up)={vdd} v(xpfd.y_dn)={vdd}",
        ])
        self.simulate("pump", deck, "\n".join(control), ".option reltol=1e-4")
        return [self.pump_figures(self.raw(f"pump_{index}"), errors, volts)
                for index, (volts, errors) in enumerate(zip(OUTPUT_VOLTS, plans))]

    def pump_figures(self, run, programmed, volts):
        time = run["time"]
        level = self.vdd / 2
        reference = edges.crossings(time, run["v(ref)"], level, "rise")
        divided = edges.crossings(time, run["v(div)"], level, "rise")
        if len(reference) != len(programmed) or len(divided) != len(programmed):
            raise BenchError(f"the pump run at {volts} V has {len(reference)} reference and {len(divided)} "
                             f"divider edges for {len(programmed)} cycles")
        # mismatch between the two drivers shifts every cycle alike, and the measured errors are used
        measured = divided - reference
        shift = measured - np.array(programmed)
        if np.max(np.abs(shift - np.median(shift))) > 2e-12:
            raise BenchError(f"the pump run at {volts} V places a divider edge more than 2 ps from the plan "
                             f"shifted by the drivers' {np.median(shift) * 1e12:.2f} ps")

        # currents in the middle of the long pulses
        current = run["i(vout)"]
        up_edge, down_edge = reference[-2], reference[-1]
        up = float(np.mean(np.interp(np.linspace(up_edge + 0.6e-9, up_edge + 1.6e-9, 201), time, current)))
        down = -float(np.mean(np.interp(np.linspace(down_edge - 1.6e-9, down_edge - 0.6e-9, 201), time, current)))
        if not (up > 0 and down > 0):
            raise BenchError(f"the pump at {volts} V gives up {up * 1e6:.1f} uA and down {down * 1e6:.1f} uA")

        # charge and pulse widths of the sweep cycles; the first cycle has no window before it
        sweep = slice(SETTLE_CYCLES, len(programmed) - 2)
        charges = lock.cycle_charges(time, current, reference[1:], before=PERIOD / 2)[sweep.start - 1:sweep.stop - 1]
        starts = reference[sweep] - PERIOD / 4
        stops = reference[sweep] + PERIOD / 4
        up_widths = pump.pulse_widths(time, run["v(up)"], level, starts, stops)
        down_widths = pump.pulse_widths(time, run["v(dn)"], level, starts, stops)
        errors = measured[sweep]
        offset, slope = pump.zero_crossing(errors, charges)
        order = np.argsort(errors)
        nearest = int(np.argmin(np.abs(errors)))
        return {
            "output_v": volts, "up_a": up, "down_a": down,
            "phase_error_s": errors[order].tolist(), "charge_c": charges[order].tolist(),
            "static_offset_s": offset, "charge_slope_a": slope,
            "reset_pulse_s": float(min(up_widths[nearest], down_widths[nearest])),
            "on_time_s": 0.5 * (pump.value_at(errors, up_widths, offset) + pump.value_at(errors, down_widths, offset)),
        }

    def pump_trim_currents(self):
        """Up and down currents at every trim code, the output held at the lock point and the pump fed
        by the bias block as in the top, one operating point a code and direction."""
        body = "\n".join([
            self.supplies(),
            self.bias(),
            "xpre pre vddd 0 sg13g2_tielo",
            "\n".join(f"vtrim{bit} cptrim{bit} 0 0" for bit in range(3)),
            "vup up 0 0",
            "vup_b up_b 0 {vdd}",
            "vdn dn 0 0",
            "vdn_b dn_b 0 {vdd}",
            "xcp up up_b dn dn_b out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            f"vout out 0 {LOCK_VOLTS}",
        ])
        vdd = self.vdd
        control = []
        for code in range(TRIM_CODES):
            control += [f"alter vtrim{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(3)]
            for direction, (up, down) in (("up", (vdd, 0)), ("down", (0, vdd))):
                control += [
                    f"alter vup dc={up}", f"alter vup_b dc={vdd - up}",
                    f"alter vdn dc={down}", f"alter vdn_b dc={vdd - down}",
                    "op",
                    f"let {direction}_{code} = {'' if direction == 'up' else '-'}i(vout)",
                    f"echo {direction}_{code} = $&{direction}_{code}",
                ]
        found = loop.figures(self.simulate("pump_trim", body, "\n".join(control)))
        section = {"output_v": LOCK_VOLTS, "up_a": [], "down_a": []}
        for code in range(TRIM_CODES):
            for direction in ("up", "down"):
                current = found.get(f"{direction}_{code}")
                if current is None or not 10e-6 < current < 1e-3:
                    raise BenchError(f"the pump at trim code {code} gives {direction} {current!r} A")
                section[f"{direction}_a"].append(current)
        return section

    def pump_noise(self):
        """Output current noise of the pump with both sources on, its output held at each output voltage
        in turn."""
        body = "\n".join([
            self.supplies(),
            self.bias(),
            self.pump_controls(),
            "vnoise_on noise_on 0 0",
            "vnoise_off noise_off 0 {vdd}",
            "xcp noise_on noise_on noise_off noise_off out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            f"vout out 0 dc {LOCK_VOLTS} ac 1",
            "hsense sense 0 vout 1",
        ])
        control = []
        for index, volts in enumerate(OUTPUT_VOLTS):
            control += [
                f"alter vout dc={volts}",
                f"noise v(sense) vout {NOISE_SWEEP}",
                "setplot previous",
                "let current_a2_hz = onoise_spectrum * onoise_spectrum",
                f"wrdata pump_noise_{index}.txt current_a2_hz",
                "destroy all",
            ]
        self.simulate("pump_noise", body, "\n".join(control))
        densities = []
        for index, volts in enumerate(OUTPUT_VOLTS):
            frequency, density = read_columns(self.folder / f"pump_noise_{index}.txt")
            if densities and not np.allclose(frequency, densities[0][0], rtol=1e-9):
                raise BenchError(f"the pump noise run at {volts} V has another frequency grid")
            densities.append((frequency, density))
        return {"frequency_hz": densities[0][0].tolist(), "output_v": list(OUTPUT_VOLTS),
                "current_a2_hz": [density.tolist() for _, density in densities]}

    # loop filter

    def loop_filter(self):
        """Transimpedance from the pump's output current to the varactor gates with the idle pump and
        the oscillator as the top loads the filter, and the noise of the filter's resistors and the
        gates' bias resistors there.

        The gates tune the tank and follow vctrl through their bias resistors, so the hv slice's gate is
        the filter's output, and the lv slice's gate, sized for the same time constant, is compared
        with it. The noise is taken from a copy of the filter whose loads are the pump's capacitance
        and the control load's series resistance and capacitance, as the .ac run measures them on the
        idle pump's output at 1 MHz and on the oscillator's control input at 5 MHz, so that the
        devices of the pump and the oscillator add nothing to it. Taking both slices' gates as one
        node weights their resistors' noise by capacitance rather than by tuning gain.
        """
        band = FILTER_BAND
        nodes = [f"band{index}" for index in range(4)] + ["lowpower"] + [f"idac{index}" for index in range(6)]
        body = "\n".join([
            self.supplies(),
            self.bias(),
            self.pump_controls(),
            "vup up 0 0",
            "vup_b up_b 0 {vdd}",
            "vdn dn 0 0",
            "vdn_b dn_b 0 {vdd}",
            self.ties("osc", nodes, loop.bits(band, 4) + [self.lowpower] + list(loop.IDAC)),

            # whole load
            "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "xlf cp_out vctrl 0 loop_filter",
            "xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil tank_p tank_n tank_ct coil",
            "cw_cp cp_out 0 8f",
            "cw_vctrl vctrl 0 10f",
            "iin 0 cp_out dc 0 ac 1",
            "rhold cp_out hold 1g noisy=0",
            f"vhold hold 0 {LOCK_VOLTS}",

            # each load alone
            "xbias_p en pre_level pre_level ibias_p ibias_div_p ibias_buf_p pre_ref_p vdda 0 bias",
            "xload_div_p ibias_div_p ibias_div_p 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xload_buf_p ibias_buf_p ibias_buf_p 0 0 sg13_lv_nmos w=2u l=0.5u",
            "xcp_p up up_b dn dn_b pump_out ibias_p pre pre_ref_p cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "ipump 0 pump_out dc 0 ac 1",
            "rpump pump_out pump_hold 1g noisy=0",
            f"vpump pump_hold 0 {LOCK_VOLTS}",
            "xvco_v tank_vp tank_vn tank_vct control band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil_v tank_vp tank_vn tank_vct coil",
            "icontrol 0 control dc 0 ac 1",
            "rcontrol control control_hold 1g noisy=0",
            f"vcontrol control_hold 0 {LOCK_VOLTS}",

            # resistors alone
            "xlf_n noise_in noise_out 0 loop_filter",
            "cpump_n noise_in 0 1f",
            "rvco_n noise_out noise_gate 1",
            "cvco_n noise_gate 0 1f",
            "cw_cp_n noise_in 0 8f",
            "cw_vctrl_n noise_out 0 10f",
            "inoise 0 noise_in dc 0 ac 1",
            "rnoise noise_in noise_hold 1g noisy=0",
            f"vnoise noise_hold 0 {LOCK_VOLTS}",
        ])
        control = "\n".join([
            f"ac {NOISE_SWEEP}",
            "let transimpedance_re = real(v(xvco.var_low_p))",
            "let transimpedance_im = imag(v(xvco.var_low_p))",
            "wrdata filter_ac.txt transimpedance_re transimpedance_im",
            "let gate_split = abs(v(xvco.var_high_p) / v(xvco.var_low_p) - 1)",
            f"meas ac gate_split_pct max gate_split from={GATE_SPLIT_FROM_HZ:.0f} to={GATE_SPLIT_TO_HZ:.0f}",
            "let gate_split_pct = 100 * gate_split_pct",
            "echo gate_split_pct = $&gate_split_pct",
            "let pump_c = imag(1 / v(pump_out)) / (2 * pi * frequency)",
            "let vco_c = -1 / (2 * pi * frequency * imag(v(control)))",
            "let vco_r = real(v(control))",
            "meas ac pump_load_f find pump_c at=1meg",
            "meas ac vco_load_f find vco_c at=5meg",
            "meas ac vco_load_ohm find vco_r at=5meg",
            "echo pump_load_f = $&pump_load_f",
            "echo vco_load_f = $&vco_load_f",
            "echo vco_load_ohm = $&vco_load_ohm",
            "alter @cpump_n[capacitance] = $&pump_load_f",
            "alter @cvco_n[capacitance] = $&vco_load_f",
            "alter @rvco_n[resistance] = $&vco_load_ohm",
            f"noise v(noise_gate) inoise {NOISE_SWEEP}",
            "setplot noise1",
            "let noise_v2_hz = onoise_spectrum * onoise_spectrum",
            "wrdata filter_noise.txt noise_v2_hz",
        ])
        log = self.simulate("filter", body, control)
        loads = loop.figures(log)
        for name in ("pump_load_f", "vco_load_f", "vco_load_ohm", "gate_split_pct"):
            if name not in loads or not loads[name] > 0:
                raise BenchError(f"the filter run gives no positive {name}")
        frequency, real, imaginary = read_columns(self.folder / "filter_ac.txt", 2)
        noise_frequency, noise = read_columns(self.folder / "filter_noise.txt")
        if not np.allclose(frequency, noise_frequency, rtol=1e-9):
            raise BenchError("the filter's .ac and .noise runs differ in frequency")
        return {
            "frequency_hz": frequency.tolist(),
            "transimpedance_re": real.tolist(), "transimpedance_im": imaginary.tolist(),
            "noise_v2_hz": noise.tolist(),
            "pump_load_f": loads["pump_load_f"], "vco_load_f": loads["vco_load_f"],
            "vco_load_ohm": loads["vco_load_ohm"], "gate_split_pct": loads["gate_split_pct"], "band": band,
        }

    # reference buffer

    def reference_noise(self):
        """Noise of the reference buffer's first stage referred to time through its slope.

        The self-biased first stage sits at its own trip point in the operating point, so its .noise
        there is the noise at the switching instant. The later stages switch far faster and are left
        out. The 50 ohm source is kept noiseless, since its noise is the reference's own.
        """
        body = "\n".join([
            self.supplies(),
            "vsource source 0 dc 0 ac 1 sin(0 0.4 125meg)",
            "rsource source ref_in 50 noisy=0",
            "cw_pad ref_in 0 100f",
            "xdut ref_in ref_clk vdda 0 ref_buffer",
            "cw_out ref_clk 0 20f",
            "xload_pfd load_pfd ref_clk vddd 0 sg13g2_inv_1",
            "xload_bbpd load_bbpd ref_clk vddd 0 sg13g2_inv_1",
            loop.LOGIC_CLOCK_LOAD,
        ])
        control = "\n".join([
            "op",
            "let bias_v = v(xdut.stage1)",
            "echo stage_bias_v = $&bias_v",
            "tran 5p 48n 0 20p",
            "write reference.raw v(xdut.stage1) v(ref_clk)",
            f"noise v(xdut.stage1) vsource {EDGE_NOISE_SWEEP}",
            "setplot noise1",
            "let stage_v2_hz = onoise_spectrum * onoise_spectrum",
            "wrdata reference_noise.txt stage_v2_hz",
        ])
        log = self.simulate("reference", body, control)
        bias = loop.figures(log).get("stage_bias_v")
        if bias is None:
            raise BenchError("the reference run gives no bias of its first stage")
        run = self.raw("reference")
        slopes = {}
        # the window opens and closes away from the bias, so it cuts no edge
        stage = run["v(xdut.stage1)"]
        away = np.flatnonzero((run["time"] >= 32e-9) & (np.abs(stage - bias) > 0.05))
        window = slice(away[0], away[-1] + 1)
        for direction in ("rise", "fall"):
            found = edges.slopes(run["time"][window], stage[window], bias, 0.01, direction)
            if not len(found):
                raise BenchError(f"the reference buffer's first stage has no {direction} edge to take a slope from")
            slopes[direction] = float(found[0])

        # ref_clk rises on the first stage's falling edge, four inversions later
        rising = edges.crossings(run["time"], run["v(ref_clk)"], self.vdd / 2, "rise")
        falling_stage = edges.crossings(run["time"], run["v(xdut.stage1)"], bias, "fall")
        falling_stage = falling_stage[falling_stage > 32e-9]
        following = rising[rising > falling_stage[0]][0] - falling_stage[0]
        if not 0 < following < PERIOD / 4:
            raise BenchError("the reference buffer's rising output edge does not follow its first stage's falling edge")
        frequency, density = read_columns(self.folder / "reference_noise.txt")
        jitter = density / slopes["fall"] ** 2
        return {
            "frequency_hz": frequency.tolist(), "jitter_s2_hz": jitter.tolist(),
            "edge": "rise", "slope_v_s": abs(slopes["fall"]),
            "other_edge_jitter_s2_hz": (density / slopes["rise"] ** 2).tolist(),
            "rms_s": float(np.sqrt(np.trapezoid(jitter, frequency))),
        }

    # bang-bang detector

    def detector(self):
        """Decision threshold of the detector (divider edge less reference edge at which early turns),
        at the trim's middle code and at both ends for the trim step, which LMS needs in a mismatch sample too.

        Each threshold is bisected in two-cycle transients whose first cycle sets the sampler's
        history, the divider edge moved by altering its source, so the instance and its mismatch stay.
        """
        ports, _ = loop.subcircuit(self.netlist, "bbpd")
        trims = [port for port in ports if port.lower().startswith("trim")]
        if not trims:
            raise BenchError("the bbpd subcircuit has no trim ports")
        middle = 1 << (len(trims) - 1)
        codes = [middle, 0, (1 << len(trims)) - 1]
        vdd = self.vdd
        ramp = 40e-12
        first = 1e-9
        body = "\n".join([
            "vddd vddd 0 {vdd}",
            f"vref_source ref_source 0 pulse(0 {vdd} {first - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {PERIOD / 2 - ramp:.6e} {PERIOD:.6e})",
            f"vdiv_source div_source 0 pulse(0 {vdd} {first - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {PERIOD / 2 - ramp:.6e} {PERIOD:.6e})",
            "xref_drive ref ref_source vddd 0 sg13g2_buf_4",
            "xdiv_drive div div_source vddd 0 sg13g2_buf_4",
            "\n".join(f"vtrim{index} trim_source{index} 0 0" for index in range(len(trims))),
            "\n".join(f"xtrim{index} trim{index} trim_source{index} vddd 0 sg13g2_buf_1" for index in range(len(trims))),
            f"xdut ref div early {' '.join(f'trim{index}' for index in range(len(trims)))} vddd 0 bbpd",
            "xcapture early_q early_q_b div early vddd vddd 0 sg13g2_dfrbp_1",
        ])
        control = ["option noinit", "setplot const"]
        for code in codes:
            control += [f"alter vtrim{index} dc={vdd * ((code >> index) & 1)}" for index in range(len(trims))]
            control += [
                f"let low = {-DETECTOR_BRACKET}",
                f"let high = {DETECTOR_BRACKET}",
                f"repeat {MIDDLE_BISECTIONS if code == middle else END_BISECTIONS}",
                "  let middle = (low + high) / 2",
                f"  let start = {first - ramp / 2} + middle",
                f"  alter @vdiv_source[pulse] = [ 0 {vdd} $&start {ramp} {ramp} {PERIOD / 2 - ramp} {PERIOD} ]",
                f"  tran 10p 9.9n 0 {DETECTOR_STEP:.3e}",
                "  meas tran verdict find v(xdut.decision) at=9.9n",
                "  set verdict = $&verdict",
                "  destroy all",
                "  setplot const",
                f"  if $verdict > {vdd / 2}",
                "    let low = middle",
                "  else",
                "    let high = middle",
                "  end",
                "end",
                "let threshold = (low + high) / 2",
                f"echo threshold_{code} = $&threshold",
            ]
        log = self.simulate("detector", body, "\n".join(control), ".option trtol=1")
        found = loop.figures(log)
        thresholds = {}
        for code in codes:
            value = found.get(f"threshold_{code}")
            if value is None:
                raise BenchError(f"the detector run gives no threshold at trim code {code}")
            if abs(value) > DETECTOR_BRACKET * (1 - 2 ** (1 - END_BISECTIONS)):
                raise BenchError(f"the detector's threshold at trim code {code} sits at the end of the "
                                 f"+-{DETECTOR_BRACKET * 1e12:.0f} ps bracket")
            thresholds[code] = value
        section = {"offset_s": thresholds[middle], "trim_bits": len(trims), "trim_code": middle,
                   "trim_step_s": None, "jitter_rms_s": None}
        top = (1 << len(trims)) - 1
        section["trim_step_s"] = (thresholds[top] - thresholds[0]) / top
        section["threshold_code0_s"] = thresholds[0]
        section[f"threshold_code{top}_s"] = thresholds[top]
        return section

    # dtc

    def dtc(self):
        """Delay of the codes of dtc_inl.sampled_codes in one transient, and of every code from a fit of
        those by an offset, a weight a bit and a bow.

        The edges come every 6 ns, which leaves the slowest corner's delay inside the 3 ns that in is
        high (checked) and the ramp 3 ns to reset; the delays do not depend on the period within the
        run's numerical scatter. Each code is applied 1.2 ns after the falling input edge, while every
        bottom plate is held grounded, from bench sources, since it settles long before the next edge.
        The first edge repeats the first code and is dropped, because the first edge after the operating
        point comes early (0.9 ps at tt). The run's tolerance scatters the delays from code to code, which
        the modulator's residues, sliding slowly over the codes near a simple fraction, would turn into
        phase wander inside the loop bandwidth, so the run keeps trtol=1 and reltol=1e-4 with a 100 ps
        step. At tt on the schematic the fit misses its 48 codes by 0.035 ps rms, and a run of all 256
        codes in counting order by 0.043 ps rms and 0.14 ps at most, apart from that run's first edge.
        """
        period, first, change = DTC_PERIOD, 4e-9, DTC_CHANGE
        codes = dtc_inl.sampled_codes(DTC_CODES)
        sequence = [codes[0]] + codes
        vdd = self.vdd
        sources = []
        for bit in range(8):
            levels = [vdd * ((code >> bit) & 1) for code in sequence]
            points = [f"0 {levels[0]:g}"]
            for index in range(1, len(sequence)):
                if levels[index] != levels[index - 1]:
                    moment = first - period + change + index * period
                    points += [f"{moment:.6e} {levels[index - 1]:g}", f"{moment + 50e-12:.6e} {levels[index]:g}"]
            sources.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
        body = "\n".join([
            self.supplies(),
            f"vclk clk_b 0 pulse({{vdd}} 0 {first - 30e-12:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
            "xclk in clk_b vddd 0 sg13g2_inv_2",
            *sources,
            "xdut in out code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
            "cw_out out 0 20f",
            "xload_pfd load_pfd out vddd 0 sg13g2_inv_1",
            "xload_bbpd load_bbpd out vddd 0 sg13g2_inv_1",
        ])
        control = "\n".join([
            "save in out xdut.set_b",
            f"tran 2p {first + (len(sequence) - 0.5) * period - 0.2e-9:.6e} 0 100p",
            "write dtc.raw in out xdut.set_b",
        ])
        self.simulate("dtc", body, control, ".option trtol=1 reltol=1e-4")
        run = self.raw("dtc")
        level = vdd / 2
        inputs = edges.crossings(run["time"], run["v(in)"], level, "rise")
        outputs = edges.crossings(run["time"], run["v(out)"], level, "rise")
        if len(inputs) != len(sequence) or len(outputs) != len(sequence):
            raise BenchError(f"the DTC run has {len(inputs)} input and {len(outputs)} output edges for "
                             f"{len(sequence)} codes")
        latest = np.max(outputs - (first + np.arange(len(sequence)) * period))
        if latest > period / 2 - 0.3e-9:
            raise BenchError(f"an output edge comes {latest * 1e9:.2f} ns after its input source's edge, within "
                             f"0.3 ns of the falling input edge at {period / 2 * 1e9:.1f} ns")
        measured = (outputs - inputs)[1:]
        try:
            delays, residuals = dtc_inl.fitted_delays(codes, measured, DTC_CODES)
        except dtc_inl.LinearityError as error:
            raise BenchError(f"the DTC fit fails: {error}") from error
        table = self.folder / dtc_inl.TABLE_NAME
        table.write_text("\n".join([" ".join(dtc_inl.HEADER)]
                                   + [f"{code} {delay:.9e}" for code, delay in enumerate(delays)]) + "\n")
        linearity = dtc_inl.linearity(*dtc_inl.read_table(table))
        found = edges.slopes(run["time"], run["v(xdut.set_b)"], level, 0.02, "fall")
        if len(found) != len(sequence):
            raise BenchError(f"the DTC run has {len(found)} restoring-inverter edges for {len(sequence)} codes")
        slopes = dict(zip(codes, found[1:]))
        return {
            "delay_s": delays.tolist(), "full_scale_s": linearity.full_scale, "step_s": linearity.lsb,
            "inl_s": (linearity.inl * linearity.lsb).tolist(),
            "inl_lsb_worst": linearity.worst_inl, "dnl_lsb_worst": linearity.worst_dnl,
            "measured_codes": codes, "measured_delay_s": measured.tolist(),
            "fit_residual_rms_s": float(np.sqrt(np.mean(residuals ** 2))),
            "fit_residual_max_s": float(np.max(np.abs(residuals))),
            "jitter_s2_hz": None,
        }, slopes

    def dtc_noise(self, slopes):
        """Noise of the DTC referred to time at its switching point, at the slowest code.

        With in held high the ramp sits at the supply; a bench current sink on the ramp node pulls it
        down until the restoring inverter sits at its trip point, where .noise runs. An ideal sink is
        noiseless and adds no conductance, so the noise there is that of the ramp resistor, the driver
        and the restoring inverter. Dividing by the restoring inverter's falling slope from the
        transient refers it to time. The ramp's noise is taken as stationary, which a charging ramp
        is not, so this is an estimate; the input stages are left out.
        """
        code = DTC_NOISE_CODE
        body = "\n".join([
            self.supplies(),
            "vin in 0 {vdd}",
            self.ties("code", [f"code{bit}" for bit in range(8)], loop.bits(code, 8)),
            "xdut in out code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
            "cw_out out 0 20f",
            "xload_pfd load_pfd out vddd 0 sg13g2_inv_1",
            "xload_bbpd load_bbpd out vddd 0 sg13g2_inv_1",
            "isink xdut.ramp 0 dc 0 ac 1",
        ])
        control = "\n".join([
            "dc isink 0 2m 2u",
            f"meas dc trip_a when v(xdut.set_b)={self.vdd / 2} cross=1",
            "echo trip_a = $&trip_a",
            "alter isink dc=$&trip_a",
            "op",
            "let ramp_v = v(xdut.ramp)",
            "echo ramp_v = $&ramp_v",
            f"noise v(xdut.set_b) isink {EDGE_NOISE_SWEEP}",
            "setplot noise1",
            "let set_v2_hz = onoise_spectrum * onoise_spectrum",
            "wrdata dtc_noise.txt set_v2_hz",
        ])
        log = self.simulate("dtc_noise", body, control)
        if "trip_a" not in loop.figures(log):
            raise BenchError("the DTC noise run finds no trip point of its restoring inverter")
        frequency, density = read_columns(self.folder / "dtc_noise.txt")
        jitter = density / slopes[code] ** 2
        return {"frequency_hz": frequency.tolist(), "values": jitter.tolist(), "code": code,
                "slope_v_s": float(abs(slopes[code])), "rms_s": float(np.sqrt(np.trapezoid(jitter, frequency)))}


    # divider chain

    def divider_noise(self):
        """Per-edge jitter of cml_div2, cml2cmos and the mmd, each from .noise at its edge's bias point
        over the edge's slope, cml_div2's and cml2cmos's from a transient of the chain as in the top and
        the mmd's from the mmd alone on an ideal clock.

        With the tank's sources at their common level the symmetric cml_div2 rests at its balanced point,
        where both outputs cross, and cml2cmos's self-biased first stage sits at its trip point. The
        mmd's output inverter is held at its trip point by a bench current into the node that drives it,
        with the clock and the evaluate node high as at its rising edge. Each noise belongs to its own
        block: the cml2cmos copy is fed by noiseless sources at the divider's output level, and the mmd
        copy's clock is a source. cml2cmos's later stages switch faster and are left out.
        """
        vdd = self.vdd
        noise_body = "\n".join([
            self.supplies(),
            *chain_bias(""),
            "vtank_p tank_source_p 0 dc 0.7 ac 1",
            "vtank_n tank_source_n 0 dc 0.7",
            "rtank_p tank_source_p tank_p 100 noisy=0",
            "rtank_n tank_source_n tank_n 100 noisy=0",
            "xdiv2 tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2",
            "xbuf div_p div_n clk_adc_p clk_adc_n clk_fb ibias_buf vddo 0 cml2cmos",
            *chain_loads(""),
            *chain_bias("_b"),
            "vin_b_p div_b_p 0 dc 0.9 ac 1",
            "vin_b_n div_b_n 0 dc 0.9",
            "xbuf_b div_b_p div_b_n clk_adc_b_p clk_adc_b_n clk_fb_b ibias_buf_b vddo 0 cml2cmos",
            *chain_loads("_b"),
            "vclk_c clk_c 0 {vdd}",
            self.ties("swallow", ["swallow0", "swallow1"], [0, 0]),
            "xmmd_c clk_c swallow0 swallow1 mmd_c vddd 0 mmd",
            "cw_mmd_c mmd_c 0 5f",
            self.ties("code", [f"code{bit}" for bit in range(8)], loop.bits(0, 8)),
            "xdtc_c mmd_c div_clk_c code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
            "vmmd_eval xmmd_c.r_eval 0 {vdd}",
            "immd xmmd_c.out_n 0 dc 0 ac 1",
            f".nodeset v(xmmd_c.out_n)={vdd / 2:.3f} v(mmd_c)={vdd / 2:.3f}",
        ])
        noise_control = [
            "op",
            "let div_level = v(div_p)",
            "echo div_level = $&div_level",
            "alter vin_b_p dc=$&div_level",
            "alter vin_b_n dc=$&div_level",
            f"dc immd {-MMD_HOLD_A:.3e} {MMD_HOLD_A:.3e} {MMD_HOLD_A / 100:.3e}",
            f"meas dc mmd_coarse_a when v(mmd_c)={vdd / 2} cross=1",
            f"let fine_low = mmd_coarse_a - {MMD_HOLD_A / 100:.3e}",
            f"let fine_high = mmd_coarse_a + {MMD_HOLD_A / 100:.3e}",
            "dc immd $&fine_low $&fine_high 2e-7",
            f"meas dc mmd_hold_a when v(mmd_c)={vdd / 2} cross=1",
            "echo mmd_hold_a = $&mmd_hold_a",
            "alter immd dc=$&mmd_hold_a",
            "op",
            "let split_v = v(div_p) - v(div_n)",
            "echo split_v = $&split_v",
            "let s1_level = v(xbuf_b.s1_p)",
            "echo s1_level = $&s1_level",
            "let mmd_level = v(mmd_c)",
            "echo mmd_level = $&mmd_level",
        ]
        for name, probe, source in (("cml_div2", "v(div_p,div_n)", "vtank_p"), ("cml2cmos", "v(xbuf_b.s1_p)", "vin_b_p"),
                                    ("mmd", "v(mmd_c)", "immd")):
            noise_control += [f"noise {probe} {source} {EDGE_NOISE_SWEEP}", "setplot previous",
                              "let density_v2_hz = onoise_spectrum * onoise_spectrum",
                              f"wrdata divider_noise_{name}.txt density_v2_hz", "destroy all"]
        # with its clock held the mmd leaves dynamic nodes without a path to dc, and the operating point
        # fails; 1 Gohm on every node gives them one, its noise far below any transistor's
        found = loop.figures(self.simulate("divider_noise", noise_body, "\n".join(noise_control), ".option rshunt=1e9"))
        for name in ("div_level", "mmd_hold_a", "split_v", "s1_level", "mmd_level"):
            if name not in found:
                raise BenchError(f"the divider noise run gives no {name}")
        if abs(found["split_v"]) > 1e-3 or abs(found["mmd_level"] - vdd / 2) > 0.02:
            raise BenchError(f"the divider noise run rests {found['split_v'] * 1e3:.2f} mV off cml_div2's balance "
                             f"and {found['mmd_level'] - vdd / 2:+.3f} V off the mmd's trip point")

        transient = "\n".join([
            self.supplies(),
            *chain_bias(""),
            "vtank_p tank_source_p 0 sin(0.7 0.78 3.7g)",
            "vtank_n tank_source_n 0 sin(0.7 -0.78 3.7g)",
            "rtank_p tank_source_p tank_p 100",
            "rtank_n tank_source_n tank_n 100",
            "xdiv2 tank_p tank_n div_p div_n ibias_div vdda 0 cml_div2",
            "xbuf div_p div_n clk_adc_p clk_adc_n clk_fb ibias_buf vddo 0 cml2cmos",
            *chain_loads(""),
            # the mmd's clock gates, about 12 um wide
            "cmmd_clock clk_fb 0 18f",
            ".ic v(xdiv2.m_q)=1.1 v(xdiv2.m_qb)=0.8 v(div_p)=0.8 v(div_n)=1.1",
        ])
        self.simulate("divider_chain", transient, "\n".join([
            "save div_p div_n xbuf.s1_p",
            f"tran 1p {CHAIN_STOP:.3e} 0 {CHAIN_STEP:.3e}",
            "write divider_chain.raw div_p div_n xbuf.s1_p",
        ]))

        # the mmd's output edge on its own, from an ideal clock at the ADC clock's rate
        clock_period = 2 / 3.7e9
        self.simulate("divider_mmd", "\n".join([
            self.supplies(),
            f"vclk clk 0 pulse(0 {vdd} 0 {MMD_CLOCK_EDGE:.3e} {MMD_CLOCK_EDGE:.3e} "
            f"{clock_period / 2 - MMD_CLOCK_EDGE:.6e} {clock_period:.6e})",
            self.ties("swallow", ["swallow0", "swallow1"], [0, 0]),
            "xmmd clk swallow0 swallow1 mmd_out vddd 0 mmd",
            "cw_mmd mmd_out 0 5f",
            self.ties("code", [f"code{bit}" for bit in range(8)], loop.bits(0, 8)),
            "xdtc mmd_out div_clk code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",
        ]), "\n".join([
            "save mmd_out",
            f"tran 1p {MMD_STOP:.3e} 0 {MMD_STEP:.3e}",
            "write divider_mmd.raw mmd_out",
        ]))

        chain = self.raw("divider_chain")
        mmd = self.raw("divider_mmd")
        waves = {"cml_div2": (chain["time"], chain["v(div_p)"] - chain["v(div_n)"], 0.0, 0.05, ("rise", "fall")),
                 "cml2cmos": (chain["time"], chain["v(xbuf.s1_p)"], found["s1_level"], 0.02, ("rise", "fall")),
                 "mmd": (mmd["time"], mmd["v(mmd_out)"], vdd / 2, 0.02, ("rise",))}
        section = {}
        for name, (time, wave, level, delta, directions) in waves.items():
            slope = None
            settled = time >= CHAIN_SETTLED
            for direction in directions:
                found_slopes = edges.slopes(time[settled], wave[settled], level, delta, direction)
                if not len(found_slopes):
                    raise BenchError(f"the divider runs have no settled {direction} edge of {name}")
                median = float(np.median(np.abs(found_slopes)))
                slope = median if slope is None else min(slope, median)
            frequency, density = read_columns(self.folder / f"divider_noise_{name}.txt")
            jitter = density / slope ** 2
            section[name] = {"frequency_hz": frequency.tolist(), "jitter_s2_hz": jitter.tolist(), "slope_v_s": slope,
                             "rms_s": float(np.sqrt(np.trapezoid(jitter, frequency)))}
        return section

    # detector's own noise

    def detector_noise(self):
        """The detector's input noise referred to time: .noise of each input stage at its trip point over
        the slope of its falling edge in a transient, the two paths added in power.

        The input stages carry the trim bank and make the slowest edges inside the detector; the sampler
        that follows is left out.
        """
        ports, _ = loop.subcircuit(self.netlist, "bbpd")
        trims = [port for port in ports if port.lower().startswith("trim")]
        middle = 1 << (len(trims) - 1)
        vdd = self.vdd
        ramp = 40e-12
        first = 1e-9
        pulse = f"pulse(0 {vdd} {first - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {PERIOD / 2 - ramp:.6e} {PERIOD:.6e})"
        body = "\n".join([
            "vddd vddd 0 {vdd}",
            f"vref ref 0 dc 0 ac 1 {pulse}",
            f"vdiv div 0 dc 0 ac 1 {pulse}",
            self.ties("trim", [f"trim{index}" for index in range(len(trims))], loop.bits(middle, len(trims))),
            f"xdut ref div early {' '.join(f'trim{index}' for index in range(len(trims)))} vddd 0 bbpd",
            "xcapture early_q early_q_b div early vddd vddd 0 sg13g2_dfrbp_1",
        ])
        control = []
        for path in ("ref", "div"):
            control += [f"dc v{path} 0 {vdd} 5m",
                        f"meas dc {path}_trip when v(xdut.{path}_slow)={vdd / 2} cross=1",
                        f"echo {path}_trip = $&{path}_trip",
                        f"alter v{path} dc=$&{path}_trip"]
        for path in ("ref", "div"):
            control += [f"noise v(xdut.{path}_slow) v{path} {EDGE_NOISE_SWEEP}", "setplot previous",
                        "let density_v2_hz = onoise_spectrum * onoise_spectrum",
                        f"wrdata detector_noise_{path}.txt density_v2_hz", "destroy all"]
        control += [f"tran 1p {first + 1e-9:.3e} 0 {CHAIN_STEP:.3e}",
                    "write detector_noise.raw v(xdut.ref_slow) v(xdut.div_slow)"]
        found = loop.figures(self.simulate("detector_noise", body, "\n".join(control)))
        run = self.raw("detector_noise")
        section = {}
        for path in ("ref", "div"):
            if f"{path}_trip" not in found:
                raise BenchError(f"the detector noise run finds no trip point of its {path} input stage")
            slopes = edges.slopes(run["time"], run[f"v(xdut.{path}_slow)"], vdd / 2, 0.02, "fall")
            if len(slopes) != 1:
                raise BenchError(f"the detector noise run has {len(slopes)} falling edges of its {path} input stage")
            frequency, density = read_columns(self.folder / f"detector_noise_{path}.txt")
            section[f"{path}_slope_v_s"] = float(abs(slopes[0]))
            section[f"{path}_rms_s"] = float(np.sqrt(np.trapezoid(density / slopes[0] ** 2, frequency)))
        section["rms_s"] = float(np.hypot(section["ref_rms_s"], section["div_rms_s"]))
        return section


def chain_bias(suffix):
    """A bias block of its own for one copy of the divider chain, unused outputs on diodes."""
    return [
        f"xbias{suffix} en pre_level pre_level ibias_cp{suffix} ibias_div{suffix} ibias_buf{suffix} pre_ref{suffix} vdda 0 bias",
        "xen en vddd 0 sg13g2_tiehi" if not suffix else "",
        "xpre_level pre_level vddd 0 sg13g2_tielo" if not suffix else "",
        f"xload_cp{suffix} ibias_cp{suffix} ibias_cp{suffix} 0 0 sg13_lv_nmos w=2u l=0.5u",
        f"xload_div{suffix} ibias_div{suffix} ibias_div{suffix} 0 0 sg13_lv_nmos w=2u l=0.5u" if suffix else "",
    ]


def chain_loads(suffix):
    """The ADC's clock inputs on cml2cmos, as its bench loads it."""
    return [
        f"cw_adc{suffix}_p clk_adc{suffix}_p 0 300f",
        f"cw_adc{suffix}_n clk_adc{suffix}_n 0 300f",
        f"xadc{suffix}_p adc{suffix}_p clk_adc{suffix}_p vddd 0 sg13g2_inv_16",
        f"xadc{suffix}_n adc{suffix}_n clk_adc{suffix}_n vddd 0 sg13g2_inv_16",
        f"cw_fb{suffix} clk_fb{suffix} 0 10f",
    ]


def read_columns(path, vectors=1):
    try:
        return wrdata.read_columns(path, vectors)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from error


def oscillator_measure():
    """The oscillator section's function from benches/model_oscillator.py; a missing file or function fails."""
    path = ROOT / "benches" / "model_oscillator.py"
    if not path.exists():
        raise BenchError(f"no oscillator section: {path.relative_to(ROOT)} does not exist")
    function = getattr(importlib.import_module("model_oscillator"), "measure", None)
    if not callable(function):
        raise BenchError(f"no oscillator section: {path.relative_to(ROOT)} has no function measure(bench)")
    return function


def pump_section(sweeps, noise, trim_currents=None):
    lock_index = OUTPUT_VOLTS.index(LOCK_VOLTS)
    locked = sweeps[lock_index]
    section = {
        "current_a": 0.5 * (locked["up_a"] + locked["down_a"]),
        "up_a": locked["up_a"], "down_a": locked["down_a"],
        "output_v": list(OUTPUT_VOLTS),
        "up_by_output_a": [sweep["up_a"] for sweep in sweeps],
        "down_by_output_a": [sweep["down_a"] for sweep in sweeps],
        "static_offset_s": [sweep["static_offset_s"] for sweep in sweeps],
        "charge_curve": {"phase_error_s": locked["phase_error_s"], "charge_c": locked["charge_c"], "output_v": LOCK_VOLTS},
        "charge_curves": [{"phase_error_s": sweep["phase_error_s"], "charge_c": sweep["charge_c"], "output_v": sweep["output_v"]}
                          for sweep in sweeps],
        "charge_slope_by_output_a": [sweep["charge_slope_a"] for sweep in sweeps],
        "reset_pulse_s": locked["reset_pulse_s"],
        "trim_code": sum(bit << index for index, bit in enumerate(CP_TRIM)),
        "noise": None,
    }
    if noise is not None:
        section["noise"] = dict(noise, duty=[sweep["on_time_s"] / PERIOD for sweep in sweeps])
    if trim_currents is not None:
        section["current_by_trim"] = trim_currents
    return section


def block_figures(parameters):
    """Measured block figures as name = value lines; none is a locked model row's name."""
    lines = []
    pump_part = parameters["pump"]
    for tag, volts, up, down, offset in zip(("low", "mid", "high"), pump_part["output_v"], pump_part["up_by_output_a"],
                                            pump_part["down_by_output_a"], pump_part["static_offset_s"]):
        lines += [
            f"pump_up_{tag}_ua = {up * 1e6:.3f}",
            f"pump_down_{tag}_ua = {down * 1e6:.3f}",
            f"pump_mismatch_{tag}_pct = {200 * (up - down) / (up + down):.3f}",
            f"pump_offset_{tag}_ps = {offset * 1e12:.3f}",
        ]
    for tag, slope in zip(("low", "mid", "high"), pump_part["charge_slope_by_output_a"]):
        lines.append(f"pump_slope_{tag}_ua = {slope * 1e6:.3f}")
    lines += [f"pump_current_ua = {pump_part['current_a'] * 1e6:.3f}",
              f"pump_reset_pulse_ps = {pump_part['reset_pulse_s'] * 1e12:.1f}"]
    trims = pump_part.get("current_by_trim")
    if trims is not None:
        for code, (up, down) in enumerate(zip(trims["up_a"], trims["down_a"])):
            lines += [f"pump_trim{code}_up_ua = {up * 1e6:.3f}", f"pump_trim{code}_down_ua = {down * 1e6:.3f}"]
    if pump_part["noise"] is not None:
        noise = pump_part["noise"]
        for tag, duty, density in zip(("low", "mid", "high"), noise["duty"], noise["current_a2_hz"]):
            lines += [f"pump_duty_{tag}_pct = {duty * 100:.3f}",
                      f"pump_noise_{tag}_1mhz_pa_rthz = {np.sqrt(np.interp(1e6, noise['frequency_hz'], density)) * 1e12:.3f}"]
    if "filter" in parameters:
        part = parameters["filter"]
        impedance = np.hypot(part["transimpedance_re"], part["transimpedance_im"])
        lines += [f"filter_z_1mhz_kohm = {np.interp(1e6, part['frequency_hz'], impedance) / 1e3:.4f}",
                  f"filter_noise_1mhz_nv_rthz = {np.sqrt(np.interp(1e6, part['frequency_hz'], part['noise_v2_hz'])) * 1e9:.3f}",
                  f"filter_pump_load_ff = {part['pump_load_f'] * 1e15:.2f}",
                  f"filter_vco_load_ff = {part['vco_load_f'] * 1e15:.2f}",
                  f"filter_vco_load_ohm = {part['vco_load_ohm']:.1f}",
                  f"filter_gate_split_pct = {part['gate_split_pct']:.3f}"]
    if "reference" in parameters:
        part = parameters["reference"]
        lines += [f"reference_jitter_fs = {part['rms_s'] * 1e15:.2f}",
                  f"reference_slope_v_per_ns = {part['slope_v_s'] * 1e-9:.4f}"]
    part = parameters.get("detector")
    if part is not None:
        lines.append(f"detector_offset_ps = {part['offset_s'] * 1e12:.3f}")
        if part["trim_step_s"] is not None:
            lines.append(f"detector_trim_step_ps = {part['trim_step_s'] * 1e12:.4f}")
    for name, part in [("mmd", parameters.get("divider"))] + list(parameters.get("adc_clock_path", {}).items()):
        if part is not None:
            lines.append(f"{name}_jitter_fs = {part['rms_s'] * 1e15:.2f}")
    part = parameters["dtc"]
    lines += [f"dtc_full_scale_ps = {part['full_scale_s'] * 1e12:.3f}",
              f"dtc_lsb_ps = {part['step_s'] * 1e12:.4f}",
              f"dtc_inl_lsb = {part['inl_lsb_worst']:.4f}",
              f"dtc_dnl_lsb = {part['dnl_lsb_worst']:.4f}"]
    if "fit_residual_rms_s" in part:
        lines += [f"dtc_fit_residual_rms_ps = {part['fit_residual_rms_s'] * 1e12:.4f}",
                  f"dtc_fit_residual_max_ps = {part['fit_residual_max_s'] * 1e12:.4f}"]
    if part["jitter_s2_hz"] is not None:
        lines.append(f"dtc_jitter_fs = {part['jitter_s2_hz']['rms_s'] * 1e15:.2f}")
    return lines


def loop_jitter_at_pfd(path):
    """The loop's random phase error at the PFD from the linear model on the parameter file."""
    output = run_printed([sys.executable, "-m", "model.detector_noise", str(path)], "the loop's jitter at the PFD")
    found = loop.figures(output).get("loop_jitter_at_pfd_s")
    if found is None or not found > 0:
        raise BenchError("the linear model gives no loop jitter at the PFD")
    return found


def run_printed(command, what):
    """A command's output lines, printed as they come; a non-zero exit fails the bench."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{what} failed: {done.stderr.strip()[-400:]}")
    return done.stdout


def run_logic(path, folder, reduced):
    """Cold start, LMS and the monitor with the logic around the model; returns the gain error LMS leaves."""
    command = [sys.executable, str(ROOT / "tb" / "logic" / "model_runs.py"), str(path), "--build", str(folder / "model_runs")]
    if reduced:
        command.append("--reduced")
    output = run_printed(command, "the logic around the model")
    found = [line.split("=", 1)[1] for line in output.splitlines() if line.startswith("dtc_gain_error =")]
    if len(found) != 1:
        raise BenchError("the logic around the model printed no single dtc_gain_error")
    return float(found[0])


def run_model(path, gain_error, jitter_only):
    """The phase-domain model on the parameter file."""
    command = [sys.executable, "-m", "model.run", str(path), "--dtc-gain-error", f"{gain_error:.6f}"]
    if jitter_only:
        command.append("--jitter-only")
    run_printed(command, "the model")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = os.environ.get("SIGNOFF_SEED") or None
    mode = os.environ.get("SIGNOFF_LOWPOWER") or "0"
    if mode.strip() not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"SIGNOFF_LOWPOWER is {mode!r}, neither 0 nor 1")
    lowpower = int(float(mode))
    bench = ModelBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                       None if seed is None else int(seed), lowpower)
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": bench.seed, "lowpower": lowpower, "reference_hz": REFERENCE_HZ,
    }

    # what mismatch moves; the detector serves the logic alone, which low-power mode does not run
    sweeps = bench.pump_sweep()
    trim_currents = bench.pump_trim_currents()
    if not lowpower:
        parameters["detector"] = bench.detector()
    parameters["dtc"], slopes = bench.dtc()

    # the rest, outside a mismatch sample
    parameters["filter"] = bench.loop_filter()
    noise = None
    if not bench.mismatch:
        noise = bench.pump_noise()
        parameters["reference"] = bench.reference_noise()
        parameters["dtc"]["jitter_s2_hz"] = bench.dtc_noise(slopes)
        chain = bench.divider_noise()
        parameters["divider"] = chain.pop("mmd")
        parameters["adc_clock_path"] = chain
        if not lowpower:
            parameters["detector"].update(bench.detector_noise())
    parameters["pump"] = pump_section(sweeps, noise, trim_currents)

    print("block figures (schematic, transistor runs at this corner):")
    for line in block_figures(parameters):
        print(line)
    path = folder / "parameters.json"
    try:
        parameters["oscillator"] = oscillator_measure()(bench)
    finally:
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        for name, seconds in bench.cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_total_s = {sum(bench.cpu.values()):.1f}")

    if "detector" in parameters and not bench.mismatch:
        detector = parameters["detector"]
        detector["jitter_rms_s"] = detector["rms_s"]
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        detector["loop_jitter_rms_s"] = loop_jitter_at_pfd(path)
        detector["input_noise_rms_s"] = float(np.hypot(detector["jitter_rms_s"], detector["loop_jitter_rms_s"]))
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        print(f"detector_jitter_fs = {detector['jitter_rms_s'] * 1e15:.2f}")
        print(f"detector_loop_jitter_fs = {detector['loop_jitter_rms_s'] * 1e15:.2f}")
        print(f"detector_input_noise_fs = {detector['input_noise_rms_s'] * 1e15:.2f}")

    # low-power mode is judged on its jitter alone; a mismatch sample on its fractional spur, with the gain
    # that LMS leaves at the middle channel
    if lowpower:
        run_model(path, 0.0, jitter_only=True)
        return
    gain_error = run_logic(path, folder, reduced=bench.mismatch)
    run_model(path, gain_error, jitter_only=False)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, ImportError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
