import json
import os
import time
from pathlib import Path
from types import SimpleNamespace

import cocotb
import numpy as np

from model import driver
from model.cycle import LoopModel
from model.parameters import load

import firmware as fw
from logic_bench import channel_settings, monitor_run, reset, status_now, write
from loop import DIVIDER_HIGH_PS, HOLD_V, REFERENCE_PS, ClosedLoop, now_ps, value
from model_runs import (AVERAGE_PERIODS, CALIBRATION_EDGES, MONITOR_ERRORS, OBSERVE_EDGES, OBSERVE_TAIL,
                        channel_name, dtc_factor, railed, search_ladder, settling_time, windowed_errors)

RESULTS = Path(os.environ["LOGIC_RESULTS"])
PARAMETERS = Path(os.environ["MODEL_PARAMETERS"])
CHANNELS = [(int(nint), int(fraction), float(drift)) for nint, fraction, drift in
            (item.split(":") for item in os.environ["MODEL_RUNS_CHANNELS"].split(","))]

# edges left to the loop after the gain is restored, before the next request
RESTORE_EDGES = 256


def record(entry):
    with RESULTS.open("a") as results:
        results.write(json.dumps(entry) + "\n")


class Trace:
    """Time and LMS gain at every divider edge, and the drift applied at the first release of the PFD."""

    def __init__(self, dut, drift_hz=0.0):
        self.dut = dut
        self.drift_hz = drift_hz
        self.released = False
        self.times_ps = []
        self.gains = []

    def written(self, address, capture_ps):
        pass

    def edge(self, loop, time_ps):
        self.times_ps.append(time_ps - DIVIDER_HIGH_PS)
        self.gains.append(value(self.dut.dut.gain))
        if not self.released and not value(self.dut.pfd_rst):
            self.released = True
            loop.model.frequency_offset = self.drift_hz


def averaged(loop, trace, ratio):
    """Reference edge times (ps), the frequency error averaged over the window ending at each, and the
    LMS gain at the last divider edge before each."""
    times_s, phases = loop.model.recorded_phases()
    errors = windowed_errors(phases, ratio)
    ends_ps = loop.start_ps + np.round(times_s[AVERAGE_PERIODS:] * 1e12)
    index = np.searchsorted(trace.times_ps, ends_ps, side="right") - 1
    if index[0] < 0:
        raise ValueError("a frequency window ends before the first divider edge")
    gains = [trace.gains[k] for k in index]
    return [float(time) for time in ends_ps], [float(error) for error in errors], gains


async def cold_start(dut, parameters, nint, fraction, drift_hz):
    name = channel_name(nint, fraction)
    ratio, _, _, replica = channel_settings(parameters, nint, fraction)
    target_hz = ratio * parameters.reference_hz

    # reset returns four reference cycles after it releases rst_n
    await reset(dut)
    power_up_ps = now_ps() - 4 * REFERENCE_PS

    # firmware writes the channel and its replica poles, and leaves band, pump and gain to the logic
    await write(dut, fw.DIVIDER, fw.divider_word(nint, fraction))
    await write(dut, fw.REPLICA, fw.replica_word(replica))
    await write(dut, fw.CONTROL, fw.ENABLE | fw.START)

    model = LoopModel(railed(search_ladder(parameters)), value(dut.band), control_v=HOLD_V[0], hold_v=HOLD_V,
                      seed=1)
    loop = ClosedLoop(dut, model)
    trace = Trace(dut, drift_hz)
    loop.watchers = [trace]
    await loop.start()

    def finished(_):
        return value(dut.dut.state_code) in (fw.STATE_READY, fw.STATE_FAILED)

    await loop.run(finished, CALIBRATION_EDGES)
    status = status_now(dut)
    state = fw.state_of(status)
    entry = {"kind": "coldstart", "channel": name, "ratio": ratio, "band": value(dut.band), "state": state,
             "status": status & 0xFFFF, "ready_s": None, "settled_s": None, "gain_error": None,
             "drift_hz": drift_hz}
    if state != fw.STATE_READY:
        record(entry)
        return None

    ready_ps = trace.times_ps[-1]
    frozen = value(dut.dut.gain)
    total = value(dut.dut.gain_total)
    await loop.run(None, OBSERVE_EDGES)
    times_ps, errors, gains = averaged(loop, trace, ratio)
    settled_ps = settling_time(times_ps, errors, gains, frozen)
    true_gain = driver.true_gain(parameters, target_hz) * 256
    entry.update(ready_s=(ready_ps - power_up_ps) * 1e-12,
                 settled_s=None if settled_ps is None else (settled_ps - power_up_ps) * 1e-12,
                 gain_error=frozen / true_gain - 1, gain_codes=frozen / 256, true_codes=true_gain / 256,
                 trim=value(dut.bb_trim), cp_trim=value(dut.cp_trim), gain_total=total,
                 retried=bool(value(dut.dut.control.retried)), edges=loop.edges,
                 tail_ppm=max(abs(error) for error in errors[-OBSERVE_TAIL:]) * 1e6)
    record(entry)
    loop.watchers = []
    return SimpleNamespace(dut=dut, loop=loop, frozen=frozen, true_gain=true_gain)


async def monitor_cases(case, name):
    for error in MONITOR_ERRORS:
        case.loop.model.scale_dtc(dtc_factor(case.frozen, case.true_gain, error))
        status, plus, minus, cycles = await monitor_run(case, name)
        case.loop.model.scale_dtc(1)
        record({"kind": "monitor", "channel": name, "error": error, "flag": bool(status & fw.MONITOR_FLAG),
                "no_verdict": bool(status & fw.NO_VERDICT), "done": bool(status & fw.MONITOR_DONE),
                "cycles": cycles, "plus": plus, "minus": minus, "restored": value(case.dut.dut.gain) == case.frozen})
        await case.loop.run(None, RESTORE_EDGES)


@cocotb.test()
async def model_runs(dut):
    """Cold start at each channel, then the monitor against DTC gain errors on both sides of both thresholds."""
    parameters = load(PARAMETERS)
    for nint, fraction, drift_hz in CHANNELS:
        name = channel_name(nint, fraction)
        start = time.process_time()
        case = await cold_start(dut, parameters, nint, fraction, drift_hz)
        record({"kind": "cpu", "channel": name, "part": "coldstart", "seconds": time.process_time() - start})
        if case is None:
            continue
        start = time.process_time()
        await monitor_cases(case, name)
        record({"kind": "cpu", "channel": name, "part": "monitor", "seconds": time.process_time() - start})
