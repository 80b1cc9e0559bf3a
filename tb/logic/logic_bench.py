import dataclasses
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Edge, Event, FallingEdge, First, RisingEdge, Timer

import model
from model import driver
from model.cycle import LoopModel
from model.linear import Loop
from model.parameters import load

import firmware as fw
from loop import HOLD_V, REFERENCE_PS, ClosedLoop, now_ps, value

RESULTS = Path(os.environ["LOGIC_RESULTS"])

# the model's own hand-made parameter file, which sits beside the model package
PARAMETERS = Path(model.__file__).resolve().parents[1] / "tests" / "cases" / "parameters_tt.json"

GAIN_TOLERANCE = 0.02
MONITOR_LIMIT = 8192

# tank frequency in GHz of each band with the control voltage at 0.25 V and at 0.95 V, from the
# oscillator bench on the schematic at tt in full-resolution mode (signoff sim
# signoff/icefield.toml osc --corner tt, the circuits of commit 97b1e78). The bench measures
# only the two ends, so the tuning between them is taken as a straight line.
CONTROL_LOW_V = 0.25
CONTROL_HIGH_V = 0.95
BAND_ENDS_GHZ = {
    0: (3.92203, 4.00674),
    1: (3.88582, 3.96807),
    2: (3.85022, 3.93013),
    3: (3.81582, 3.89346),
    4: (3.78158, 3.85711),
    5: (3.74891, 3.82229),
    6: (3.71661, 3.78804),
    7: (3.68546, 3.75497),
    8: (3.65526, 3.72311),
    9: (3.62556, 3.69165),
    10: (3.59618, 3.66059),
    11: (3.56783, 3.63063),
    12: (3.53947, 3.60074),
    13: (3.51241, 3.57219),
    14: (3.48558, 3.54395),
    15: (3.4597, 3.51671),
}


def record(name, passed, detail):
    with RESULTS.open("a") as results:
        results.write(json.dumps({"name": name, "passed": bool(passed), "detail": detail}) + "\n")


async def reset(dut):
    dut.free_run.value = 1
    dut.free_half_ps.value = 4000.0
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
    return (status_word >> 16) & 0xF


def status_now(dut):
    return value(dut.dut.status) | (value(dut.dut.state_code) << 16)


# band search against the oscillator bench

def band_frequency(band, control_v):
    low, high = BAND_ENDS_GHZ[band]
    share = (control_v - CONTROL_LOW_V) / (CONTROL_HIGH_V - CONTROL_LOW_V)
    return (low + share * (high - low)) * 1e9 / 2


def lock_voltage(band, adc_hz):
    low = band_frequency(band, CONTROL_LOW_V)
    high = band_frequency(band, CONTROL_HIGH_V)
    return CONTROL_LOW_V + (adc_hz - low) / (high - low) * (CONTROL_HIGH_V - CONTROL_LOW_V)


@cocotb.test()
async def band_search_sweep(dut):
    """Every channel from N = 14.40 to 15.12 lands in a band whose lock voltage is in the pump's range."""
    if not BAND_ENDS_GHZ:
        record("band_search", False, "no band table")
        return
    await reset(dut)

    # the follower ends by itself on the stop event, since a cancel that meets its pending
    # wake-up on the same edge ends the test in an error
    stop = Event()

    async def follow_oscillator():
        while not stop.is_set():
            band = value(dut.band)
            level = value(dut.pre_level)
            nint = value(dut.dut.nint)
            adc_hz = band_frequency(band, HOLD_V[level])
            dut.free_half_ps.value = nint / adc_hz / 2 * 1e12
            await First(Edge(dut.band), Edge(dut.pre_level), Edge(dut.dut.nint), stop.wait())

    follower = cocotb.start_soon(follow_oscillator())
    for step in range(73):
        ratio = 14.40 + step * 0.01
        nint = 14 if ratio < 15 - 1e-9 else 15
        fraction = round((ratio - nint) * fw.FRACTION_ONE)
        adc_hz = (nint + fraction / fw.FRACTION_ONE) * fw.REFERENCE_HZ
        await write(dut, fw.CONTROL, 0)
        await write(dut, fw.DIVIDER, fw.divider_word(nint, fraction))
        await write(dut, fw.CONTROL, fw.ENABLE | fw.START)

        # the band is final when the pump windows begin
        await First(RisingEdge(dut.dut.band_start), Timer(2000 * REFERENCE_PS, "ps"))
        searching = value(dut.dut.band_start) == 1
        while searching and value(dut.pre_level) != 1:
            timeout = Timer(4000 * REFERENCE_PS, "ps")
            if await First(Edge(dut.pre_level), timeout) is timeout:
                break
            await Timer(1, "ps")
        band = value(dut.band)
        control = lock_voltage(band, adc_hz)
        nearest = min(BAND_ENDS_GHZ, key=lambda code: abs(band_frequency(code, 0.6) - adc_hz))
        passed = searching and value(dut.pre_level) == 1 and CONTROL_LOW_V <= control <= CONTROL_HIGH_V
        record(f"band_search_n{ratio:.2f}", passed,
               f"band {band} (nearest at 0.6 V: {nearest}), lock at {control:.3f} V")
    stop.set()
    await follower


# closed-loop cases around the model

def channel_settings(parameters, nint, fraction):
    ratio = nint + fraction / fw.FRACTION_ONE
    band, control = driver.channel(parameters, ratio)
    loop = Loop(parameters, ratio, parameters.bands[band].gain(control))
    return ratio, band, control, fw.replica_coefficients(loop.open_loop)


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
        await self.loop.start()

        def finished(loop):
            state = value(dut.dut.state_code)
            if state == fw.STATE_FINE:
                self.fractions_seen.add(value(dut.dut.fraction_div))
            return state in (fw.STATE_READY, fw.STATE_FAILED)

        await self.loop.run(finished, limit)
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
    await lms_case(dut, "lms_n15+1/256", 15, 256)
    record("pump_held_at_reset", value(dut.cp_trim) == 3, f"cp_trim {value(dut.cp_trim)} with the reset override")


@cocotb.test()
async def lms_fraction_2_5(dut):
    # pump override cleared, so the trim follows the gain count
    case = await lms_case(dut, "lms_n14+2/5", 14, 26214, pump=3)

    # the count difference of the two pump windows against the band's own curve
    band = case.parameters.bands[case.band]
    expected = 1024 * (band.frequency(HOLD_V[2]) - band.frequency(HOLD_V[1])) / (14 * fw.REFERENCE_HZ)
    pump = await read(dut, fw.PUMP)
    count, trim = (pump >> 16) & 0xFFF, (pump >> 8) & 0x7
    thresholds = [12, 13, 15, 17, 21, 26, 33]
    chosen = 7 - sum(count >= threshold for threshold in thresholds)
    record("pump_trim_from_gain", abs(count - expected) <= 1.5 and trim == chosen and value(dut.cp_trim) == trim,
           f"count difference {count} against {expected:.1f} from the tuning curve, cp_trim {trim} "
           f"(table gives {chosen})")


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

    case.loop.watchers = [Shift()]
    case.loop.write(fw.CONTROL, fw.ENABLE | fw.MONITOR_REQUEST)
    await case.loop.run(lambda loop: value(dut.dut.state_code) == fw.STATE_READY and len(shifted) > 0, limit=12000)
    status = status_now(dut)
    returned = value(dut.dut.fraction_div)
    record("near_integer_n15+1/4096_monitor",
           status & fw.MONITOR_DONE and not status & (fw.MONITOR_FLAG | fw.NO_VERDICT) and shifted == {1040}
           and returned == 16,
           f"monitor at fractions {sorted(shifted)}, status {status & 0xFFFF:#06x}, returned to {returned}")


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


@cocotb.test()
async def monitor_offset_moved(dut):
    """A static offset that moved after calibration and a DTC 1.5 % faster give no flag; 8 % faster does."""
    case = Case(dut, "monitor", 14, 26214)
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
    for cycle in range(12000):
        await RisingEdge(dut.ref_clk)
        if released is None and value(dut.pfd_rst) == 0:
            released = cycle
        if released is not None and cycle - released >= 16 * 256:
            break
    status = value(dut.dut.status)
    lock, loss = bool(status & fw.LOCK), bool(status & fw.LOSS)
    passed = (lock and not loss) if expect_lock else (not lock or loss)
    record(name, passed and released is not None,
           f"divider {error * 100:+.2f} % from the reference, lock {int(lock)}, loss of lock {int(loss)}, "
           f"released at cycle {released}")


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
