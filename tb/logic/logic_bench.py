import dataclasses
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Edge, Event, FallingEdge, First, RisingEdge, Timer
from cocotb.types import Logic

import model
from model import driver, gain_step
from model.cycle import LoopModel
from model.linear import Loop
from model.parameters import load

import band_choice
import firmware as fw
from loop import FIRST_RISE_PS, HOLD_V, REFERENCE_PS, ClosedLoop, now_ps, value

RESULTS = Path(os.environ["LOGIC_RESULTS"])

# the model's own hand-made parameter file, which sits beside the model package
PARAMETERS = Path(model.__file__).resolve().parents[1] / "tests" / "cases" / "parameters_tt.json"

GAIN_TOLERANCE = 0.02
MONITOR_LIMIT = 8192

# the measured total against the noiseless model's at the same lock point, whose detector has no
# offset and whose DTC gain is the one LMS reached at the start of the measurement
GAIN_TOTAL_TOLERANCE = 0.05

# band of the model's curves whose share ends carry the gain measurement cases
SHARE_BAND = 7

# tank frequency in GHz of each band with the control voltage at 0.25, 0.6 and 0.95 V, from the
# oscillator bench on the schematic in full-resolution mode, the circuits of commit 9b8cff7, one run a
# corner (signoff sim -j 2 --out build/osc_CORNER signoff/icefield.toml osc --corner CORNER, its
# lowpower=0 run). The bench measures only these three points, so the tuning between them is taken as
# two straight lines.
CONTROL_POINTS_V = (0.25, 0.6, 0.95)
CONTROL_LOW_V = CONTROL_POINTS_V[0]
CONTROL_HIGH_V = CONTROL_POINTS_V[-1]
BAND_CURVES_GHZ = {
    "tt": {
        0: (3.80845, 3.87762, 3.93883), 1: (3.77935, 3.84698, 3.9073), 2: (3.75027, 3.81646, 3.8759),
        3: (3.72237, 3.78704, 3.84565), 4: (3.69414, 3.75749, 3.81519), 5: (3.66739, 3.72925, 3.78617),
        6: (3.64055, 3.70101, 3.75719), 7: (3.61486, 3.67397, 3.72936), 8: (3.58926, 3.6474, 3.70177),
        9: (3.56458, 3.62136, 3.67508), 10: (3.53976, 3.59523, 3.64827), 11: (3.51604, 3.57024, 3.62259),
        12: (3.49187, 3.54488, 3.59654), 13: (3.46908, 3.52088, 3.57188), 14: (3.44612, 3.49673, 3.54709),
        15: (3.42419, 3.47369, 3.5234),
    },
    "slow": {
        0: (3.81916, 3.88462, 3.94752), 1: (3.78621, 3.85012, 3.91205), 2: (3.75312, 3.81554, 3.87644),
        3: (3.72169, 3.78263, 3.8426), 4: (3.68968, 3.74924, 3.80814), 5: (3.65962, 3.71784, 3.77585),
        6: (3.62944, 3.68628, 3.74336), 7: (3.6008, 3.65621, 3.71253), 8: (3.57198, 3.62625, 3.68152),
        9: (3.54458, 3.5976, 3.65204), 10: (3.51695, 3.56876, 3.62235), 11: (3.49074, 3.5414, 3.59419),
        12: (3.46388, 3.51343, 3.56536), 13: (3.43878, 3.48729, 3.53844), 14: (3.41345, 3.46092, 3.51129),
        15: (3.38927, 3.4359, 3.48551),
    },
    "fast": {
        0: (3.78964, 3.85526, 3.91897), 1: (3.76477, 3.8289, 3.89176), 2: (3.74033, 3.80311, 3.86525),
        3: (3.71625, 3.77761, 3.83895), 4: (3.69254, 3.75273, 3.81335), 5: (3.66941, 3.72803, 3.78791),
        6: (3.64636, 3.70371, 3.76296), 7: (3.62383, 3.68014, 3.73833), 8: (3.60244, 3.65799, 3.71549),
        9: (3.58061, 3.63483, 3.69164), 10: (3.55893, 3.6119, 3.66833), 11: (3.53779, 3.58953, 3.64525),
        12: (3.51674, 3.56733, 3.62254), 13: (3.49627, 3.54573, 3.60021), 14: (3.47587, 3.52415, 3.57809),
        15: (3.45605, 3.50325, 3.5565),
    },
}
CORNERS = ("tt", "slow", "fast")


def record(name, passed, detail):
    with RESULTS.open("a") as results:
        results.write(json.dumps({"name": name, "passed": bool(passed), "detail": detail}) + "\n")


async def reset(dut):
    dut.free_run.value = 1
    dut.free_half_ps.value = 4000.0
    # rst_n passes through unknown so that it falls even when it starts low, since the div_clk
    # half is reset on that edge while its clock stands
    dut.rst_n.value = Logic("X")
    await Timer(1, "ps")
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.early.value = 0
    for _ in range(8):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.ref_clk)


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_write.value = 0


async def read(dut, address):
    dut.reg_address.value = address
    await Timer(1, "ps")
    return value(dut.reg_read_data)


def state_of(status_word):
    return fw.state_of(status_word)


def status_now(dut):
    return value(dut.dut.status) | (value(dut.dut.state_code) << 16)


# band search against the oscillator bench

def band_frequency(band, control_v, corner="tt"):
    points = BAND_CURVES_GHZ[corner][band]
    segment = 0 if control_v < CONTROL_POINTS_V[1] else 1
    low_v, high_v = CONTROL_POINTS_V[segment:segment + 2]
    low, high = points[segment:segment + 2]
    return (low + (control_v - low_v) / (high_v - low_v) * (high - low)) * 1e9 / 2


# beyond either end the end segment goes on, so a target outside the band's range gives a voltage
# outside the pump's range rather than an end of it
def lock_voltage(band, adc_hz, corner="tt"):
    points = BAND_CURVES_GHZ[corner][band]
    tank_ghz = 2 * adc_hz / 1e9
    segment = 0 if tank_ghz < points[1] else 1
    low_v, high_v = CONTROL_POINTS_V[segment:segment + 2]
    low, high = points[segment:segment + 2]
    return low_v + (tank_ghz - low) / (high - low) * (high_v - low_v)


# the reach offsets of two bands may trade places within two counts of each level's window
REACH_TOLERANCE = 4


def sweep_name(corner, ratio):
    return f"band_search_n{ratio:.2f}" if corner == "tt" else f"band_search_{corner}_n{ratio:.2f}"


SWEEP_RATIOS = [14.40 + step * 0.01 for step in range(73)]


@cocotb.test()
async def band_search_sweep(dut):
    """Every channel from N = 14.40 to 15.12 at every corner lands in the band that the reach rule
    chooses, with its lock voltage in the pump's range; the count rises with the control voltage."""
    await reset(dut)
    corner_now = ["tt"]

    # the follower ends by itself on the stop event, since a cancel that meets its pending
    # wake-up on the same edge ends the test in an error
    stop = Event()

    async def follow_oscillator():
        while not stop.is_set():
            band = value(dut.band)
            level = value(dut.pre_level)
            nint = value(dut.dut.nint)
            adc_hz = band_frequency(band, HOLD_V[level], corner_now[0])
            dut.free_half_ps.value = nint / adc_hz / 2 * 1e12
            await First(Edge(dut.band), Edge(dut.pre_level), Edge(dut.dut.nint), stop.wait())

    counts = {}

    async def watch_counts():
        search = dut.dut.search
        while not stop.is_set():
            await First(RisingEdge(search.window_end), stop.wait())
            await Timer(1, "ps")
            if not stop.is_set() and value(search.state) in (3, 4):
                counts[value(search.state)] = value(search.window_count)

    follower = cocotb.start_soon(follow_oscillator())
    watcher = cocotb.start_soon(watch_counts())
    rising = []
    for corner in CORNERS:
        corner_now[0] = corner

        def frequency(band, volts):
            return band_frequency(band, volts, corner)

        for ratio in SWEEP_RATIOS:
            nint = 14 if ratio < 15 - 1e-9 else 15
            fraction = round((ratio - nint) * fw.FRACTION_ONE)
            adc_hz = (nint + fraction / fw.FRACTION_ONE) * fw.REFERENCE_HZ
            expected, offsets, counted = band_choice.choose(frequency, adc_hz / fw.REFERENCE_HZ)
            counts.clear()
            await write(dut, fw.CONTROL, 0)
            await write(dut, fw.DIVIDER, fw.divider_word(nint, fraction))
            await write(dut, fw.CONTROL, fw.ENABLE | fw.START)

            timeout = Timer(8000 * REFERENCE_PS, "ps")
            finished = await First(RisingEdge(dut.dut.band_done), timeout) is not timeout
            await Timer(1, "ps")
            band = value(dut.band)
            control = lock_voltage(band, adc_hz, corner)
            if band in offsets:
                near = abs(offsets[band]) <= abs(offsets[expected]) + REACH_TOLERANCE
            else:
                near = False
            passed = finished and (band == expected or near) and CONTROL_LOW_V <= control <= CONTROL_HIGH_V
            reach = ", ".join(f"band {code} {offset:+.1f}" for code, offset in sorted(offsets.items()))
            record(sweep_name(corner, ratio), passed,
                   f"band {band} (rule gives {expected}, reach offsets in counts {reach}"
                   f"{', neighbour counted' if counted else ''}), lock at {control:.3f} V")
            if 3 in counts and 4 in counts:
                rising.append((corner, ratio, counts[3], counts[4]))
    stop.set()
    await follower
    await watcher

    # a higher control voltage raises the count
    falling = [entry for entry in rising if entry[3] <= entry[2]]
    record("oscillator_positive_gain", len(rising) == len(CORNERS) * len(SWEEP_RATIOS) and not falling,
           f"{len(rising)} searches with both reach windows, count at 0.82 V above that at 0.38 V in "
           f"{len(rising) - len(falling)}"
           + (f", first exception {falling[0]}" if falling else ""))


# closed-loop cases around the model

def channel_settings(parameters, nint, fraction):
    ratio = nint + fraction / fw.FRACTION_ONE
    band, control = band_choice.model_choice(parameters, ratio)
    loop = Loop(parameters, ratio, parameters.bands[band].gain(control))
    return ratio, band, control, fw.replica_coefficients(loop.open_loop)


def share_ends(parameters, code, step=1 / 4096):
    """Lowest and highest channel of 14.40 to 15.12, on a grid of step, that the reach rule puts in band code."""
    ratios = [ratio for ratio in np.arange(14.40, 15.12 + step / 2, step)
              if band_choice.model_choice(parameters, float(ratio))[0] == code]
    if not ratios:
        raise ValueError(f"the reach rule puts no channel in band {code}")
    return float(min(ratios)), float(max(ratios))


class Case:
    def __init__(self, dut, name, nint, fraction, parameters=None, gain_scale=1.0, initial_gain=None, pump=None):
        self.dut = dut
        self.name = name
        self.pump = pump
        self.nint = nint
        self.fraction = fraction
        self.parameters = parameters or load(PARAMETERS)
        ratio, self.band, self.control, self.replica = channel_settings(self.parameters, nint, fraction)
        self.adc_hz = ratio * fw.REFERENCE_HZ
        self.true_gain = driver.true_gain(self.parameters, self.adc_hz) * 256
        self.initial_gain = initial_gain if initial_gain is not None else 43520
        self.loop = None
        self.watchers = []
        self.fractions_seen = set()

    async def calibrate(self, limit=24000):
        dut = self.dut
        await reset(dut)
        await write(dut, fw.DIVIDER, fw.divider_word(self.nint, self.fraction))
        await write(dut, fw.BAND, 0x10 | self.band)
        await write(dut, fw.GAIN, self.initial_gain)
        await write(dut, fw.REPLICA, fw.replica_word(self.replica))
        if self.pump is not None:
            await write(dut, fw.PUMP, self.pump)
        await write(dut, fw.CONTROL, fw.ENABLE | fw.START)

        model_ = LoopModel(self.parameters, self.band, control_v=HOLD_V[0], hold_v=HOLD_V, seed=1)
        self.loop = ClosedLoop(dut, model_)
        self.loop.watchers = list(self.watchers)
        await self.loop.start()

        def finished(loop):
            state = value(dut.dut.state_code)
            if state == fw.STATE_FINE:
                self.fractions_seen.add(value(dut.dut.fraction_div))
            return state in (fw.STATE_READY, fw.STATE_FAILED)

        # ready follows the state one reference cycle later, so the status is read a few edges on
        await self.loop.run(finished, limit)
        await self.loop.run(None, 4)
        return status_now(dut)

    def gain(self):
        return value(self.dut.dut.gain)

    def gain_error(self):
        return self.gain() / self.true_gain - 1


def check_calibrated(case, status, extra=""):
    error = case.gain_error()
    passed = (state_of(status) == fw.STATE_READY and status & fw.READY and not status & fw.CAL_FAILED
              and abs(error) <= GAIN_TOLERANCE)
    record(case.name, passed,
           f"state {state_of(status)}, status {status & 0xFFFF:#06x}, gain {case.gain() / 256:.2f} codes "
           f"against {case.true_gain / 256:.2f} ({error * 100:+.2f} %), trim {value(case.dut.bb_trim)}, "
           f"{case.loop.edges} edges{extra}")


async def lms_case(dut, name, nint, fraction, **options):
    case = Case(dut, name, nint, fraction, **options)
    status = await case.calibrate()
    check_calibrated(case, status)
    return case


@cocotb.test()
async def lms_fraction_2_16(dut):
    case = Case(dut, "lms_n15+2^-16", 15, 1)
    status = await case.calibrate()
    returned = value(dut.dut.fraction_div)
    check_calibrated(case, status, f", calibrated at fractions {sorted(case.fractions_seen)}, returned to {returned}")
    record("lms_n15+2^-16_returns", returned == 1 and case.fractions_seen == {1025},
           f"calibrated at {sorted(case.fractions_seen)}, returned to {returned}")


@cocotb.test()
async def lms_fraction_1_256(dut):
    await reset(dut)
    pump_word = await read(dut, fw.PUMP)
    held = []

    class Pump:
        def written(self, address, capture_ps):
            pass

        def edge(self, loop, time_ps):
            if value(dut.dut.state_code) <= fw.STATE_MEASURE:
                held.append(value(dut.cp_trim))

    case = Case(dut, "lms_n15+1/256", 15, 256)
    case.watchers = [Pump()]
    status = await case.calibrate()
    check_calibrated(case, status)
    record("pump_held_at_reset", pump_word & 0xF == 3 and held and set(held) == {gain_step.MEASURE_TRIM},
           f"PUMP reads {pump_word & 0xF:#x} after reset (override clear, code 3), cp_trim "
           f"{sorted(set(held))} up to the gain measurement")


async def gain_case(dut, name, nint, fraction, **options):
    """Calibration with the pump override clear, and the measured total against the model's."""
    case = Case(dut, name, nint, fraction, pump=3, **options)
    measured = []

    class Measure:
        def written(self, address, capture_ps):
            pass

        def edge(self, loop, time_ps):
            if value(dut.dut.state_code) == fw.STATE_MEASURE and not measured:
                measured.append(value(dut.dut.gain))

    case.watchers = [Measure()]
    status = await case.calibrate()
    check_calibrated(case, status)
    trim, total = fw.pump_fields(await read(dut, fw.PUMP))
    gain_codes = measured[0] / 256 if measured else None
    expected = gain_step.crossing_total(case.parameters, case.band, case.control, nint, fraction,
                                        gain_step.MEASURE_TRIM, gain_codes)
    chosen = gain_step.trim_from_total(total)
    error = total / expected - 1
    passed = (abs(error) <= GAIN_TOTAL_TOLERANCE and trim == chosen and value(dut.cp_trim) == trim
              and not status & fw.GAIN_MISSED)
    return case, passed, (f"band {case.band} at {case.control:.3f} V, total {total} against {expected} from the "
                          f"model ({error * 100:+.1f} %), cp_trim {trim} (table gives {chosen}, model's total gives "
                          f"{gain_step.trim_from_total(expected)}), status {status & 0xFFFF:#06x}")


@cocotb.test()
async def lms_fraction_2_5(dut):
    case, passed, detail = await gain_case(dut, "lms_n14+2/5", 14, 26214)
    record("pump_trim_from_gain", passed, detail)


@cocotb.test()
async def gain_step_share_ends(dut):
    """The gain measurement at both ends of one band's share under the reach rule."""
    parameters = load(PARAMETERS)
    low, high = share_ends(parameters, SHARE_BAND)
    for end, ratio in (("low", low), ("high", high)):
        nint = 14 if ratio < 15 else 15
        fraction = round((ratio - nint) * fw.FRACTION_ONE)
        name = f"gain_step_band{SHARE_BAND}_{end}_end"
        case, passed, detail = await gain_case(dut, f"lms_{name}", nint, fraction)
        record(name, passed and case.band == SHARE_BAND, f"N = {ratio:.5f}, {detail}")


@cocotb.test()
async def lms_fraction_1_2(dut):
    await lms_case(dut, "lms_n14+1/2", 14, 32768)


@cocotb.test()
async def lms_n15_12(dut):
    await lms_case(dut, "lms_n15.12", 15, 7864)


def with_offset(offset_s, delay_scale=1.0):
    parameters = load(PARAMETERS)
    return dataclasses.replace(parameters, detector_offset_s=offset_s,
                               dtc_delay_s=np.asarray(parameters.dtc_delay_s) * delay_scale,
                               dtc_step_s=parameters.dtc_step_s * delay_scale)


@cocotb.test()
async def static_offset_5ps(dut):
    await lms_case(dut, "offset_+5ps", 14, 26214, parameters=with_offset(5e-12))


@cocotb.test()
async def static_offset_minus_17ps(dut):
    await lms_case(dut, "offset_-17ps", 14, 26214, parameters=with_offset(-17e-12))


@cocotb.test()
async def static_offset_plus_17ps(dut):
    await lms_case(dut, "offset_+17ps", 14, 26214, parameters=with_offset(17e-12))


@cocotb.test()
async def gain_error_half(dut):
    parameters = with_offset(10e-12)
    case = Case(dut, "gain_+25%_offset_10ps_n14+1/2", 14, 32768, parameters=parameters)
    case.initial_gain = round(case.true_gain * 1.25)
    status = await case.calibrate()
    check_calibrated(case, status, f", started at {case.initial_gain / 256:.2f} codes")


@cocotb.test()
async def gain_error_third(dut):
    parameters = with_offset(10e-12)
    case = Case(dut, "gain_-25%_offset_10ps_n14+1/3", 14, 21845, parameters=parameters)
    case.initial_gain = round(case.true_gain * 0.75)
    status = await case.calibrate()
    check_calibrated(case, status, f", started at {case.initial_gain / 256:.2f} codes")


@cocotb.test()
async def near_integer(dut):
    case = Case(dut, "near_integer_n15+1/4096", 15, 16)
    status = await case.calibrate()
    returned = value(dut.dut.fraction_div)
    check_calibrated(case, status, f", calibrated at {sorted(case.fractions_seen)}, returned to {returned}")
    record("near_integer_n15+1/4096_returns", returned == 16 and case.fractions_seen == {1040},
           f"calibrated at {sorted(case.fractions_seen)}, returned to {returned}")

    shifted = set()

    class Shift:
        def written(self, address, capture_ps):
            pass

        def edge(self, loop, time_ps):
            if value(dut.dut.monitor_busy):
                shifted.add(value(dut.dut.fraction_div))

    watch = MonitorWatch(dut)
    case.loop.watchers = [Shift(), watch]
    case.loop.write(fw.CONTROL, fw.ENABLE | fw.MONITOR_REQUEST)
    await case.loop.run(lambda loop: value(dut.dut.state_code) == fw.STATE_READY and len(shifted) > 0, limit=12000)
    status = status_now(dut)
    returned = value(dut.dut.fraction_div)
    cycles = watch.cycles()
    record("near_integer_n15+1/4096_monitor",
           status & fw.MONITOR_DONE and not status & (fw.MONITOR_FLAG | fw.NO_VERDICT) and shifted == {1040}
           and returned == 16 and cycles is not None and cycles <= MONITOR_LIMIT,
           f"monitor at fractions {sorted(shifted)}, status {status & 0xFFFF:#06x}, returned to {returned}, "
           f"verdict after {cycles} cycles")


class MonitorWatch:
    """Reference cycles from the capture of the request to the first STATUS read with the verdict."""

    def __init__(self, dut):
        self.dut = dut
        self.requested_ps = None
        self.verdict_ps = None
        self.cleared = False

    def written(self, address, capture_ps):
        if address == fw.CONTROL:
            self.requested_ps = capture_ps
            self.dut.reg_address.value = fw.STATUS

    def edge(self, loop, time_ps):
        if self.requested_ps is None or self.verdict_ps is not None:
            return
        # done stays set from an earlier request until this one starts the monitor
        done = value(self.dut.reg_read_data) & fw.MONITOR_DONE
        self.cleared = self.cleared or not done
        if self.cleared and done:
            # the status was already there at the last reference rising edge before this read
            self.verdict_ps = time_ps - (time_ps - 4000) % REFERENCE_PS

    def cycles(self):
        if self.requested_ps is None or self.verdict_ps is None:
            return None
        return (self.verdict_ps - self.requested_ps) // REFERENCE_PS


async def monitor_run(case, name):
    dut = case.dut
    watch = MonitorWatch(dut)
    case.loop.watchers = [watch]
    case.loop.write(fw.CONTROL, fw.ENABLE | fw.MONITOR_REQUEST)
    await case.loop.run(lambda loop: watch.verdict_ps is not None and not value(dut.dut.status) & fw.MONITOR_BUSY,
                        limit=12000)
    status = status_now(dut)
    plus = fw.signed(value(dut.dut.covariance_plus), 26)
    minus = fw.signed(value(dut.dut.covariance_minus), 26)
    return status, plus, minus, watch.cycles()


# analog controls and the requests into div_clk, and the div_clk outputs
REFERENCE_SIGNALS = ("band", "idac", "lowpower", "cp_trim", "pre", "pre_level", "pfd_rst", "bias_en", "ready")
CROSSING_SIGNALS = ("modulator_run", "lms_load", "lms_run", "lms_fine", "trim_run", "measure_run", "monitor_start",
                    "fraction_moves", "fraction_toggle")
DIVIDER_SIGNALS = ("bb_trim", "code", "swallow")


class EdgeWatch:
    """Times of every value change of the controls, from the first divider edge of the closed loop on.

    A zero-delay simulator updates a state register's bits together, so a decode of the state cannot
    glitch here; a change off a clock edge or two changes in one time step still show.
    """

    def __init__(self, dut):
        self.dut = dut
        self.changes = {}
        self.divider_rises = set()
        self.stop = Event()
        self.tasks = []

    def written(self, address, capture_ps):
        pass

    def edge(self, loop, time_ps):
        if self.tasks:
            return
        signals = ([(name, getattr(self.dut, name)) for name in REFERENCE_SIGNALS + DIVIDER_SIGNALS]
                   + [(name, getattr(self.dut.dut, name)) for name in CROSSING_SIGNALS])
        for name, signal in signals:
            self.changes[name] = []
            self.tasks.append(cocotb.start_soon(self.follow(name, signal)))
        self.tasks.append(cocotb.start_soon(self.follow_divider()))

    async def follow(self, name, signal):
        while True:
            await First(Edge(signal), self.stop.wait())
            if self.stop.is_set():
                return
            self.changes[name].append(now_ps())

    async def follow_divider(self):
        while True:
            await First(RisingEdge(self.dut.div_clk), self.stop.wait())
            if self.stop.is_set():
                return
            self.divider_rises.add(now_ps())

    async def finish(self):
        self.stop.set()
        for task in self.tasks:
            await task

    def verdict(self):
        off_edge, doubled = [], []
        for name, times in self.changes.items():
            if name in DIVIDER_SIGNALS:
                outside = [time for time in times if time not in self.divider_rises]
            else:
                outside = [time for time in times if (time - FIRST_RISE_PS) % REFERENCE_PS]
            if outside:
                off_edge.append(f"{name} at {outside[0]} ps")
            if len(set(times)) != len(times):
                doubled.append(name)
        # bias_en rises before the oscillator runs, so it has no change to see here
        quiet = [name for name in ("pfd_rst", "ready", "modulator_run", "lms_load", "lms_fine",
                                   "monitor_start", "bb_trim", "code") if not self.changes.get(name)]
        passed = not off_edge and not doubled and not quiet
        return passed, (f"{sum(len(times) for times in self.changes.values())} changes of "
                        f"{len(self.changes)} signals, off a clock edge: {', '.join(off_edge) or 'none'}, "
                        f"twice in one time step: {', '.join(doubled) or 'none'}, "
                        f"never changed: {', '.join(quiet) or 'none'}")


@cocotb.test()
async def monitor_offset_moved(dut):
    """A static offset that moved after calibration and a DTC 1.5 % faster give no flag; 8 % faster does."""
    case = Case(dut, "monitor", 14, 26214)
    edges = EdgeWatch(dut)
    case.watchers = [edges]
    status = await case.calibrate()
    check_calibrated(case, status)

    frozen = case.gain()
    moved = dataclasses.replace(case.parameters, detector_offset_s=case.parameters.detector_offset_s + 4e-12)
    case.loop.model.parameters = moved
    status, plus, minus, cycles = await monitor_run(case, "monitor_offset_moved")
    detail = f"sums {plus} and {minus}, status {status & 0xFFFF:#06x}, verdict after {cycles} cycles"
    record("monitor_offset_moved_no_flag",
           status & fw.MONITOR_DONE and not status & (fw.MONITOR_FLAG | fw.NO_VERDICT), detail)
    record("monitor_verdict_cycles", cycles is not None and cycles <= MONITOR_LIMIT, detail)
    record("monitor_restores_gain",
           status & fw.MONITOR_DONE and case.gain() == frozen and value(dut.dut.gain_used) == frozen,
           f"gain {case.gain() / 256:.2f} codes after the monitor, {frozen / 256:.2f} before")

    # a DTC that became faster needs more codes than the frozen gain gives
    for drift, flagged in ((1.015, False), (1.08, True)):
        drifted = dataclasses.replace(moved, dtc_delay_s=np.asarray(moved.dtc_delay_s) / drift,
                                      dtc_step_s=moved.dtc_step_s / drift)
        case.loop.model.parameters = drifted
        case.loop.model.delays = [float(delay) for delay in drifted.dtc_delay_s]
        status, plus, minus, cycles = await monitor_run(case, "monitor_gain_drift")
        passed = (status & fw.MONITOR_DONE and not status & fw.NO_VERDICT
                  and bool(status & fw.MONITOR_FLAG) == flagged and cycles is not None and cycles <= MONITOR_LIMIT)
        name = f"monitor_gain_drift_{(drift - 1) * 100:g}%_{'flag' if flagged else 'no_flag'}"
        record(name, passed, f"sums {plus} and {minus}, status {status & 0xFFFF:#06x}, verdict after {cycles} cycles")

    await edges.finish()
    record("controls_change_on_clock_edges", *edges.verdict())


@cocotb.test()
async def calibration_impossible(dut):
    """A DTC four times too fine needs about 680 codes an ADC period, beyond the gain register."""
    case = Case(dut, "calibration_impossible", 14, 26214, parameters=with_offset(-4e-12, 0.25))
    status = await case.calibrate()
    passed = state_of(status) == fw.STATE_FAILED and status & fw.CAL_FAILED and not status & fw.READY
    record("calibration_impossible", passed,
           f"state {state_of(status)}, status {status & 0xFFFF:#06x}, gain {case.gain() / 256:.2f} codes "
           f"against {case.true_gain / 256:.2f}")


@cocotb.test()
async def trim_out_of_range(dut):
    """A detector offset of +30 ps lies beyond the 6-bit trim, so calibration must fail at its end code."""
    case = Case(dut, "trim_out_of_range", 14, 26214, parameters=with_offset(30e-12))
    status = await case.calibrate()
    trim = value(dut.bb_trim)
    passed = (state_of(status) == fw.STATE_FAILED and status & fw.CAL_FAILED and not status & fw.READY
              and status & fw.TRIM_END and trim == 0)
    record("trim_out_of_range", passed, f"state {state_of(status)}, status {status & 0xFFFF:#06x}, trim {trim}")


# lock detection on a free-running divider

async def free_running_lock(dut, name, error, expect_lock):
    await reset(dut)
    dut.free_half_ps.value = REFERENCE_PS / (1 + error) / 2
    await write(dut, fw.DIVIDER, fw.divider_word(14, 26214))
    await write(dut, fw.BAND, 0x18)
    await write(dut, fw.CONTROL, fw.ENABLE | fw.START)
    released = None
    for cycle in range(16000):
        await RisingEdge(dut.ref_clk)
        if released is None and value(dut.pfd_rst) == 0:
            released = cycle
        if expect_lock and released is not None and cycle - released >= 16 * 256:
            break
        if not expect_lock and value(dut.dut.state_code) == fw.STATE_FAILED:
            break
    status = status_now(dut)
    lock, loss = bool(status & fw.LOCK), bool(status & fw.LOSS)
    if expect_lock:
        passed = lock and not loss
    else:
        passed = state_of(status) == fw.STATE_FAILED and status & fw.LOCK_FAILED and not status & fw.READY
    record(name, passed and released is not None,
           f"divider {error * 100:+.2f} % from the reference, lock {int(lock)}, loss of lock {int(loss)}, "
           f"state {state_of(status)}, status {status & 0xFFFF:#06x}, released at cycle {released}")


@cocotb.test()
async def lock_frequency_error(dut):
    await free_running_lock(dut, "lock_0.1%_error", 0.001, expect_lock=False)
    await free_running_lock(dut, "lock_no_error", 0.0, expect_lock=True)

    # a mode change after the release runs the sequence again from the band search
    before = value(dut.dut.state_code)
    await write(dut, fw.CONTROL, fw.ENABLE | fw.LOWPOWER)
    for _ in range(4):
        await RisingEdge(dut.ref_clk)
    await Timer(1, "ps")
    state = value(dut.dut.state_code)
    record("mode_change_restarts_band_search",
           before > fw.STATE_RELEASE and state == fw.STATE_BAND and value(dut.lowpower) == 1
           and value(dut.idac) == 56 and value(dut.pfd_rst) == 1 and value(dut.pre) == 1,
           f"state {before} before, {state} after, lowpower {value(dut.lowpower)}, idac {value(dut.idac)}")


# lock time-out, retry and failure on a free-running divider

async def retry_case(dut, name, errors, expect_shift):
    """Band search on the tt curves, then a divider off its channel by errors[band - found] after the release.

    expect_shift is the band change the retry should make, or None when the lock must fail.
    """
    await reset(dut)
    nint, fraction = 14, round(0.6 * fw.FRACTION_ONE)
    stop = Event()
    found = []

    async def follow():
        while not stop.is_set():
            band = value(dut.band)
            if not value(dut.pfd_rst) and not found:
                found.append(band)
            if found:
                # the divider's own rate, off the reference by the band's error
                dut.free_half_ps.value = REFERENCE_PS / (1 + errors.get(band - found[0], 0.02)) / 2
            else:
                adc_hz = band_frequency(band, HOLD_V[value(dut.pre_level)])
                dut.free_half_ps.value = nint / adc_hz / 2 * 1e12
            await First(Edge(dut.band), Edge(dut.pre_level), Edge(dut.pfd_rst), stop.wait())

    follower = cocotb.start_soon(follow())
    await write(dut, fw.DIVIDER, fw.divider_word(nint, fraction))
    await write(dut, fw.GAIN, 0x10000 | 43520)
    await write(dut, fw.TRIM, 0x40 | 32)
    await write(dut, fw.CONTROL, fw.ENABLE | fw.START)
    released = retried = locked = None
    bands = []
    for cycle in range(16000):
        await RisingEdge(dut.ref_clk)
        state = value(dut.dut.state_code)
        if released is None and value(dut.pfd_rst) == 0:
            released = cycle
        if retried is None and state == fw.STATE_RETRY:
            retried = cycle
        if released is not None and not bands:
            bands.append(value(dut.band))
        if retried is not None and state == fw.STATE_LOCK and len(bands) == 1:
            bands.append(value(dut.band))
        if locked is None and value(dut.dut.lock):
            locked = cycle
        if state in (fw.STATE_TRIM, fw.STATE_FAILED) and retried is not None:
            break
    stop.set()
    await follower
    await Timer(1, "ps")
    status = status_now(dut)
    state = state_of(status)
    shift = bands[1] - bands[0] if len(bands) == 2 else None
    if expect_shift is None:
        passed = (state == fw.STATE_FAILED and status & fw.LOCK_FAILED and not status & (fw.READY | fw.LOCK)
                  and retried is not None and shift in (-1, 1))
    else:
        passed = (retried is not None and shift == expect_shift and locked is not None and locked > retried
                  and state == fw.STATE_TRIM and not status & fw.LOCK_FAILED)
    timeout = None if retried is None or released is None else retried - released
    record(name, passed, f"released at cycle {released}, time-out after {timeout} cycles, bands {bands}, "
                         f"lock at cycle {locked}, state {state}, status {status & 0xFFFF:#06x}")


@cocotb.test()
async def lock_retry(dut):
    await retry_case(dut, "lock_retry_fast_goes_up", {0: 0.005, 1: 0.0, -1: 0.01}, 1)
    await retry_case(dut, "lock_retry_slow_goes_down", {0: -0.005, -1: 0.0, 1: -0.01}, -1)
    await retry_case(dut, "lock_failed_after_retry", {0: 0.003, 1: 0.002, -1: 0.004}, None)


async def free_running_ready(dut, pump_override):
    """Lock on a free-running divider with every calibration overridden, up to READY or FAILED."""
    await reset(dut)
    dut.free_half_ps.value = REFERENCE_PS / 2
    await write(dut, fw.DIVIDER, fw.divider_word(14, 26214))
    await write(dut, fw.BAND, 0x18)
    await write(dut, fw.GAIN, 0x10000 | 43520)
    await write(dut, fw.TRIM, 0x40 | 32)
    await write(dut, fw.PUMP, (fw.PUMP_OVERRIDE if pump_override else 0) | 3)
    await write(dut, fw.CONTROL, fw.ENABLE | fw.START)
    for _ in range(16000):
        await RisingEdge(dut.ref_clk)
        if value(dut.dut.state_code) in (fw.STATE_READY, fw.STATE_FAILED):
            break
    await Timer(1, "ps")
    return status_now(dut)


@cocotb.test()
async def ready_and_loss(dut):
    """READY needs lock with loss clear; a measurement with no sign change fails calibration unless the pump
    is overridden. The free-running divider never answers a step, so every crossing is missed."""
    status = await free_running_ready(dut, pump_override=True)
    ready_before = value(dut.ready)
    dut.free_half_ps.value = REFERENCE_PS / (1 + 0.001) / 2
    for _ in range(16 * 256):
        await RisingEdge(dut.ref_clk)
    await Timer(1, "ps")
    after = status_now(dut)
    record("ready_needs_loss_clear",
           state_of(status) == fw.STATE_READY and ready_before and status & fw.GAIN_MISSED
           and state_of(after) == fw.STATE_READY and after & fw.LOSS and not value(dut.ready)
           and not after & fw.READY,
           f"status {status & 0xFFFF:#06x} in state {state_of(status)} with ready {ready_before}, then "
           f"{after & 0xFFFF:#06x} with ready {value(dut.ready)} after the divider moved 0.1 %")

    status = await free_running_ready(dut, pump_override=False)
    record("gain_missed_fails_calibration",
           state_of(status) == fw.STATE_FAILED and status & fw.CAL_FAILED and status & fw.GAIN_MISSED
           and not status & fw.READY,
           f"state {state_of(status)}, status {status & 0xFFFF:#06x}")
