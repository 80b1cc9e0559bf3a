#!/usr/bin/env python3
"""Reference spur at the ADC clock from the PFD, pump and filter held at their own lock point."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import model_oscillator  # noqa: E402
from loop import BenchError  # noqa: E402
from measure import edges, lock, spur  # noqa: E402

REFERENCE_HZ = loop.REFERENCE_HZ
PERIOD = loop.REFERENCE_PERIOD
BLOCKS = ("ref_buffer", "dtc", "pfd", "charge_pump", "loop_filter", "bbpd", "vco", "cml_div2", "bias")

# the highest channel, whose band has the least bank capacitance of any that band search keeps
TOP_ADC_HZ = 1.89e9
MID_CONTROL = loop.MID_CONTROL
GAIN_CONTROLS = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95)

# every pump unit on: the largest current and the most switches, for any code the logic picks
PUMP_TRIM = (1, 1, 1)
DTC_CODE = 128
EDGE = 40e-12
RELEASE = 0.5 * PERIOD + loop.RELEASE_AFTER
DTC_DELAY_GUESS = 1.2e-9

# one compared cycle that aligns the edges, SEARCH cycles that move the divider edge by their own net
# charge, and the rest, the last HOLD of them read
CYCLES = 10
SEARCH = 4
HOLD = 6
PAUSE_AFTER = 6e-9
SLOPE_GUESS = 300e-6
MAX_STEP = "200p"

# With the default trtol the steps through the DTC's ramp and the pump's pulses scattered the divider
# edge by about 0.5 ps, and the ripple's tone by 6 % and 5 degrees from one period to the next.
OPTIONS = ".option reltol=1e-4 trtol=1"

# The simulator's scatter of 0.1 to 0.25 ps on the divider edge moved the tone by 4 to 14 % from one
# period to the next in the mismatch samples at slow, where a ripple still settling after the search
# changed by half; a fifth moves the spur by 1.6 dB, as does a residual whose tone is a fifth of the
# ripple's.
PERIODIC_LIMIT = 0.2
RESIDUAL_LIMIT = 0.2

# The series pair is read at 5 MHz and passed 4 to 5 % more of vctrl at the reference than the hv
# slice's gate in the first mismatch samples, so the ripple is scaled to the gate; a pair 10 % off
# would no longer stand for the network's one pole.
GATE_LIMIT = 0.1


class SpurBench(loop.model_bench().ModelBench):
    """Decks of the spur bench; every deck, the reused ones too, runs at the transient's tolerances."""

    def deck(self, title, body, extra="", options=""):
        return super().deck(title, body, extra, "\n".join(line for line in (OPTIONS, options) if line))

    def body(self, control, load, reference_bias, delay):
        """PFD, pump and filter between the reference buffer and the DTC, as in the top."""
        resistance, capacitance = load
        return "\n".join([
            self.supplies(),
            self.reference(0.0),

            # the reference buffer's mismatch is drawn first, as in the reference_bias run
            "xref ref_in ref_clk vdda 0 ref_buffer",
            "xpfd ref_clk div_clk pfd_rst up up_b dn dn_b vddd 0 pfd",
            "xbbpd ref_clk div_clk early bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 vddd 0 bbpd",
            "xearly_load early_b early vddd 0 sg13g2_inv_1",
            "xcp up up_b dn dn_b cp_out ibias_cp pre pre_ref cptrim0 cptrim1 cptrim2 vdda 0 charge_pump",
            "xlf cp_out vctrl 0 loop_filter",
            f"rtune vctrl vtune {resistance:.2f}",
            f"ctune vtune 0 {capacitance:.4e}",

            # divider edges from the multi-modulus divider's output buffer
            f"vdiv_source div_source 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
            "xmmd_out mmd_out div_source vddd 0 sg13g2_buf_4",
            "cw_mmd mmd_out 0 5f",
            "xdtc mmd_out div_clk code0 code1 code2 code3 code4 code5 code6 code7 vdda 0 dtc",

            self.bias(),
            "xpre pre vddd 0 sg13g2_tielo",
            self.ties("code", [f"code{index}" for index in range(8)], loop.bits(DTC_CODE, 8)),
            self.ties("trim", ["cptrim0", "cptrim1", "cptrim2"], PUMP_TRIM),
            self.ties("bb", [f"bbtrim{index}" for index in range(6)], loop.BB_TRIM),
            self.release(RELEASE),
            loop.LOGIC_CLOCK_LOAD,
            "cw_ref ref_clk 0 12f",
            "cw_div div_clk 0 12f",
            "cw_up up 0 3f",
            "cw_upb up_b 0 3f",
            "cw_dn dn 0 3f",
            "cw_dnb dn_b 0 3f",
            "cw_cp cp_out 0 8f",
            "cw_vctrl vctrl 0 10f",
            self.initial_filter(control) + f" v(vtune)={control:.5f}",
            f".ic v(xref.gate1)={reference_bias:.5f}",
        ])

    def ripple(self, control, load, reference_bias, delay):
        """The transient: the divider's edge aligned with the reference's at the PFD in the first compared
        cycle and then moved as the loop would move it. Each cycle it follows the last reference period,
        since the reference buffer's delay still drifts by up to 0.3 ps a cycle after its preset, and in
        each of the first SEARCH cycles it also moves by the cycle's net charge over SLOPE_GUESS."""
        branches = self.filter_branches("")
        saved = " ".join(["v(ref_clk) v(div_clk) v(up) v(dn) v(cp_out) v(vctrl) v(vtune)"]
                         + [vector for vector, _ in branches])
        stop = RELEASE - loop.RELEASE_AFTER + (CYCLES + 1.5) * PERIOD
        level = self.vdd / 2
        shape = f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e}"
        charge = " ".join(f"{'+' if sign > 0 else '-'} q{index}" for index, (_, sign) in enumerate(branches))

        # each pause falls in the divider source's low half, where a move of a few ps cuts no edge
        lines = [
            f"save {saved}",
            f"let delay = {delay:.6e}",
            f"stop when time > {delay + PAUSE_AFTER:.6e}",
            f"tran 5p {stop:.6e} 0 {MAX_STEP}",
            f"meas tran ref_edge when v(ref_clk)={level} rise=1",
            f"meas tran div_edge when v(div_clk)={level} rise=1",
            "let delay = delay + ref_edge - div_edge",
            f"alter @vdiv_source[pulse] = [ 0 {self.vdd} $&delay {shape} ]",
        ]
        for cycle in range(1, CYCLES):
            lines += [
                "delete all",
                f"stop when time > {delay + PAUSE_AFTER + cycle * PERIOD:.6e}",
                "resume",
                f"meas tran ref_last when v(ref_clk)={level} rise={cycle}",
                f"meas tran ref_edge when v(ref_clk)={level} rise={cycle + 1}",
                f"let delay = delay + ref_edge - ref_last - {PERIOD:.6e}",
            ]
            if cycle <= SEARCH:
                lines += [
                    f"let window_start = ref_edge - {PERIOD / 2:.4e}",
                    f"let window_stop = ref_edge + {PERIOD / 2:.4e}",
                ]
                lines += [f"meas tran q{index} integ {vector} from=$&window_start to=$&window_stop"
                          for index, (vector, _) in enumerate(branches)]
                lines += [f"let charge = {charge}", f"let delay = delay - charge / {SLOPE_GUESS:.4e}"]
            lines.append(f"alter @vdiv_source[pulse] = [ 0 {self.vdd} $&delay {shape} ]")
        lines += ["delete all", "resume"]
        lines.append(f"write ripple.raw {saved}")
        self.simulate("ripple", self.body(control, load, reference_bias, delay),
                      "\n".join(line for line in lines if line))
        return self.raw("ripple"), branches

    def gate_transfer(self, band, control):
        """Size of the varactor gates' voltage over vctrl at the reference, the hv slice's (which the
        model reads) and the lv slice's, with the oscillator at rest."""
        body = "\n".join([
            self.supplies(),
            self.oscillator_controls(band),
            "xvco tank_p tank_n tank_ct vctrl band0 band1 band2 band3 lowpower idac0 idac1 idac2 idac3 idac4 idac5 vdda 0 vco",
            "xcoil tank_p tank_n tank_ct coil",
            f"vcontrol vctrl 0 dc {control:.4f} ac 1",
        ])
        control_lines = "\n".join([
            f"ac lin 1 {REFERENCE_HZ:.6e} {REFERENCE_HZ:.6e}",
            "let low_slice = abs(v(xvco.var_low_p))",
            "let high_slice = abs(v(xvco.var_high_p))",
            "echo low_slice = $&low_slice",
            "echo high_slice = $&high_slice",
        ])
        found = loop.figures(self.simulate("gate_transfer", body, control_lines))
        if not all(0 < found.get(name, 0) < 1 for name in ("low_slice", "high_slice")):
            raise BenchError(f"the varactor gates' transfer at the reference is not between 0 and 1: {found}")
        return found["low_slice"], found["high_slice"]

    def transimpedance(self, control, load):
        """Voltage at the tuning node for a current into the filter's input alone, at the reference."""
        resistance, capacitance = load
        body = "\n".join([
            "xlf in vctrl 0 loop_filter",
            "cw_vctrl vctrl 0 10f",
            f"rtune vctrl vtune {resistance:.2f}",
            f"ctune vtune 0 {capacitance:.4e}",
            "iin 0 in dc 0 ac 1",
            "rhold in hold 1g",
            f"vhold hold 0 {control:.4f}",
        ])
        control_lines = "\n".join([
            f"ac lin 1 {REFERENCE_HZ:.6e} {REFERENCE_HZ:.6e}",
            "let magnitude = abs(v(vtune))",
            "echo transimpedance_ohm = $&magnitude",
        ])
        found = loop.figures(self.simulate("transimpedance", body, control_lines)).get("transimpedance_ohm")
        if not (found and found > 0):
            raise BenchError("the filter's transimpedance at the reference is not positive")
        return found


def combined_netlist(folder, netlist):
    """The netlist signoff gives, with the schematic of every block the bench needs that it lacks.

    A configuration of the drawn cells alone lists only pfd and charge_pump, so the rest of the path
    comes from circuits/, as the top's configuration takes it too.
    """
    text = Path(netlist).read_text()
    found = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [block for block in BLOCKS if block not in found]
    for block in missing:
        path = ROOT / "circuits" / f"{block}.spice"
        if not path.exists():
            raise BenchError(f"no schematic of {block} at {path}")
        text += f"\n* schematic of {block}, which the configuration does not list\n" + path.read_text()
    combined = Path(folder) / "blocks.spice"
    combined.write_text(text)
    return combined, missing


def largest_gain(bench):
    """Band that band search keeps for the highest channel, its curve over the pump's range, the largest
    slope between neighbouring points (ADC clock, Hz/V) and the control voltage of that channel.

    The varactor is the same in every band, and its gain goes as the cube of the tank frequency, so the
    band with the least bank capacitance bounds every band that a channel uses.
    """
    tuning = model_oscillator.Tuning(bench, 0)

    def frequency_at(band, volts):
        tuning.measure([(band, volts)])
        return tuning.points[(band, volts)]

    low = loop.first_band_below(frequency_at, MID_CONTROL, TOP_ADC_HZ)
    band = min({max(low - 1, 0), low}, key=lambda code: abs(frequency_at(code, MID_CONTROL) - TOP_ADC_HZ))
    tuning.measure([(band, volts) for volts in GAIN_CONTROLS])
    controls = np.array(sorted({volts for code, volts in tuning.points if code == band}))
    hertz = np.array([tuning.points[(band, volts)] for volts in controls])
    slopes = np.diff(hertz) / np.diff(controls)
    index, gain = spur.largest(slopes)
    if gain <= 0:
        raise BenchError(f"band {band} has no rising segment")
    return band, controls, hertz, gain, 0.5 * (controls[index] + controls[index + 1]), \
        loop.locked_control(controls, hertz, TOP_ADC_HZ)


def analyse(run, branches, vdd):
    """Lock offset, residual charge, ripple phasors and drift over the last HOLD cycles."""
    time = run["time"]
    reference = edges.crossings(time, run["v(ref_clk)"], vdd / 2, "rise")
    divided = edges.crossings(time, run["v(div_clk)"], vdd / 2, "rise")
    if len(reference) < CYCLES + 2:
        raise BenchError(f"the ripple run has {len(reference)} reference edges for {CYCLES + 1} compared cycles")
    reference = reference[:CYCLES + 2]
    errors = lock.phase_errors(reference, divided)
    current = sum(sign * run[f"i({vector.lower()})"] for vector, sign in branches)
    charges = lock.cycle_charges(time, current, reference[1:-1], before=PERIOD / 2)
    start = reference[-HOLD - 1] - PERIOD / 2
    phasors, drift = spur.cycle_phasors(time, run["v(vtune)"], REFERENCE_HZ, start, HOLD)
    return {
        "errors": errors, "charges": charges, "phasors": phasors, "drift": drift,
        "offset": float(np.mean(errors[-HOLD - 1:-1])), "residual": float(np.mean(charges[-HOLD:])),
    }


def main():
    cpu_before = resource.getrusage(resource.RUSAGE_SELF)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist, schematic = combined_netlist(folder, os.environ["SIGNOFF_NETLIST"])
    seed = os.environ.get("SIGNOFF_SEED") or None
    bench = SpurBench(folder, os.environ["SIGNOFF_HEADER"], netlist, vdd, None if seed is None else int(seed))

    # the oscillator's largest gain and the top channel's control voltage, with its control load there
    band, controls, hertz, gain, steepest, control = largest_gain(bench)
    load = bench.control_load(band, control)
    reference_bias, _ = bench.reference_bias()
    transimpedance = bench.transimpedance(control, load)
    low_slice, high_slice = bench.gate_transfer(band, control)
    pair = 1 / abs(1 + 2j * np.pi * REFERENCE_HZ * load[0] * load[1])

    # the first divider edge comes before the PFD's release whatever the DTC's delay, and the first
    # compared cycle aligns it
    run, branches = bench.ripple(control, load, reference_bias, 0.5 * PERIOD - DTC_DELAY_GUESS)
    found = analyse(run, branches, vdd)
    tuning_node = abs(np.mean(found["phasors"]))
    amplitude = tuning_node * low_slice / pair
    periodicity = spur.periodicity_error(found["phasors"])

    # the residual charge comes each cycle at the edge, so its tone would stand beside the ripple's
    residual_share = 2 * abs(found["residual"]) * REFERENCE_HZ * transimpedance / tuning_node
    level = spur.fm_spur_dbc(amplitude, gain, REFERENCE_HZ)

    cpu_after = resource.getrusage(resource.RUSAGE_SELF)
    own = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    print("reference spur (extracted PFD and pump where the configuration has them, schematic elsewhere):")
    print(f"schematic_blocks_added = {len(schematic)}")
    print(f"band = {band}")
    for volts, value in zip(controls, hertz):
        print(f"adc_ghz_at_{round(volts * 1000):d}mv = {value / 1e9:.6f}")
    print(f"kvco_max_mhz_per_v = {gain / 1e6:.3f}")
    print(f"kvco_max_at_v = {steepest:.3f}")
    print(f"control_v = {control:.4f}")
    print(f"control_load_ohm = {load[0]:.1f}")
    print(f"control_load_pf = {load[1] * 1e12:.4f}")
    print(f"gate_transfer_hv = {low_slice:.4f}")
    print(f"gate_transfer_lv = {high_slice:.4f}")
    print(f"control_load_transfer = {pair:.4f}")
    print(f"pump_trim_code = {sum(bit << index for index, bit in enumerate(PUMP_TRIM))}")
    print(f"dtc_code = {DTC_CODE}")
    for index, (error, charge) in enumerate(zip(found["errors"][1:], found["charges"])):
        print(f"  cycle {index + 1} error_ps {error * 1e12:.3f} charge_fc {charge * 1e15:.4f}")
    print(f"lock_offset_ps = {found['offset'] * 1e12:.3f}")
    print(f"residual_charge_fc = {found['residual'] * 1e15:.4f}")
    print(f"residual_share = {residual_share:.4f}")
    print(f"drift_uv_per_cycle = {found['drift'] * PERIOD * 1e6:.3f}")
    print(f"transimpedance_ohm = {transimpedance:.1f}")
    print(f"tuning_node_125mhz_uv = {tuning_node * 1e6:.4f}")
    print(f"ripple_125mhz_uv = {amplitude * 1e6:.4f}")
    print(f"periodicity_error = {periodicity:.4f}")
    print(f"ref_spur_dbc = {level:.2f}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_python_s = {own:.1f}")
    print(f"cpu_total_s = {sum(bench.cpu.values()) + own:.1f}")

    if abs(pair / low_slice - 1) > GATE_LIMIT:
        raise BenchError(f"the control load's series pair passes {pair:.4f} of vctrl to the tuning node at the "
                         f"reference, the hv slice's gate {low_slice:.4f}")
    if periodicity > PERIODIC_LIMIT:
        raise BenchError(f"the ripple's tone changes by {periodicity * 100:.1f} % from one period to the next, "
                         f"more than {PERIODIC_LIMIT * 100:.0f} %")
    if residual_share > RESIDUAL_LIMIT:
        raise BenchError(f"the residual charge's tone is {residual_share * 100:.1f} % of the ripple's, more than "
                         f"{RESIDUAL_LIMIT * 100:.0f} %")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, model_oscillator.OscillatorError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        sys.exit(1)
