import heapq
import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

REFERENCE_PS = 8000
FIRST_RISE_PS = 4000
DIVIDER_HIGH_PS = 2000

# pre_level 0 holds the pump at mid-rail, 1 low, 2 high, at the bias block's taps
HOLD_V = (0.61, 0.38, 0.82)


def now_ps():
    return int(get_sim_time("ps"))


def next_rise_ps(time_ps):
    """First reference rising edge after time_ps."""
    return FIRST_RISE_PS + (math.floor((time_ps - FIRST_RISE_PS) / REFERENCE_PS) + 1) * REFERENCE_PS


def next_fall_ps(time_ps):
    """First reference falling edge after time_ps."""
    return (math.floor(time_ps / REFERENCE_PS) + 1) * REFERENCE_PS


def value(signal):
    return int(signal.value)


class ClosedLoop:
    """The model's loop around the logic, one divider edge at a time.

    The model starts at a reference rising edge of the simulator (its t = 0). After every
    div_clk edge the logic's swallow, code, trim and analog controls are read, the controls
    are handed to the model, and the model gives the next DTC output edge. The decision
    of each edge reaches early at the next falling edge of ref_clk, as the detector's
    output latch does.
    """

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.start_ps = next_rise_ps(now_ps())
        self.events = []
        self.sequence = 0
        self.writes = []
        self.writing = False
        self.edges = 0
        self.swallow = None
        self.controls = None
        self.watchers = []

    def push(self, time_ps, kind, argument=None):
        self.sequence += 1
        heapq.heappush(self.events, (time_ps, self.sequence, kind, argument))

    def model_time(self, time_ps):
        return (time_ps - self.start_ps) * 1e-12

    def write(self, address, data):
        self.writes.append((address, data))

    def read_controls(self):
        word = value(self.dut.analog_controls)
        return (word >> 7, (word >> 6) & 1, (word >> 4) & 3, word & 15)

    def apply_controls(self, controls, time_s):
        previous = self.controls
        pfd_rst, pre, pre_level, band = controls
        if previous is None or previous[3] != band:
            self.model.set_band(band, time_s)
        if previous is None or previous[1:3] != (pre, pre_level):
            self.model.hold(pre_level if pre else None, time_s)
        if previous is None or previous[0] != pfd_rst:
            self.model.reset_pfd(bool(pfd_rst), time_s)
        self.controls = controls

    async def start(self):
        await Timer(self.start_ps - now_ps(), "ps")
        self.dut.free_run.value = 0
        self.dut.div_driven.value = 0
        self.apply_controls(self.read_controls(), None)
        self.swallow = value(self.dut.swallow)
        first = self.model.next_divider_edge(14 + self.swallow, value(self.dut.code))
        self.push(self.start_ps + round(first * 1e12), "rise")

    async def run(self, done=None, limit=20000, every=8):
        """Run until done(self) holds (tested every few edges) or limit edges have passed."""
        dut = self.dut
        stop_at = self.edges + limit
        while self.edges < stop_at:
            time_ps, _, kind, argument = heapq.heappop(self.events)
            delay = time_ps - now_ps()
            if delay > 0:
                await Timer(delay, "ps")

            if kind == "rise":
                dut.div_driven.value = 1
                self.push(time_ps + DIVIDER_HIGH_PS, "after")
            elif kind == "early":
                dut.early.value = argument
            elif kind == "write":
                address, data = argument
                dut.reg_address.value = address
                dut.reg_write_data.value = data
                dut.reg_write.value = 1
                self.push(time_ps + REFERENCE_PS, "written", address)
            elif kind == "written":
                dut.reg_write.value = 0
                self.writing = False
                for watcher in self.watchers:
                    watcher.written(argument, time_ps - REFERENCE_PS + FIRST_RISE_PS)
            elif kind == "after":
                dut.div_driven.value = 0
                self.after_edge(time_ps)
                if done is not None and self.edges % every == 0 and done(self):
                    return True
        return False

    def after_edge(self, time_ps):
        self.edges += 1
        outputs = value(self.dut.loop_outputs)
        code, swallow, trim = outputs & 255, (outputs >> 8) & 3, outputs >> 10
        controls = self.read_controls()
        if controls != self.controls:
            self.apply_controls(controls, self.model_time(time_ps))

        # the divider took the previous edge's swallow for the period that ends now
        edge = self.model.next_divider_edge(14 + self.swallow, code)
        self.swallow = swallow
        edge_ps = self.start_ps + round(edge * 1e12)
        if edge_ps <= time_ps:
            edge_ps = time_ps + 1
        self.push(edge_ps, "rise")
        self.push(max(next_fall_ps(edge_ps), time_ps + 1), "early", int(self.model.early(trim)))

        if self.writes and not self.writing:
            self.writing = True
            self.push(next_fall_ps(time_ps), "write", self.writes.pop(0))

        for watcher in self.watchers:
            watcher.edge(self, time_ps)
