"""Event-driven loop model, one edge at a time, for the logic bench and the model's own runs."""

import bisect
import dataclasses
import math

import numpy as np

from model.parameters import NEAR_LOCK_S


class CycleError(RuntimeError):
    pass


class _Modes:
    """Exact response of x' = A x + b u to a constant u, in the eigenvector basis of A."""

    def __init__(self, a, b, output):
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates)):
            raise CycleError("the filter's state matrix has complex modes, which an RC network cannot have")
        vectors = vectors.real
        self.vectors = vectors
        self.inverse = np.linalg.inv(vectors)
        self.rates = [float(rate) for rate in rates.real]
        self.drive = [float(value) for value in self.inverse @ b]
        self.output = [float(value) for value in vectors[output]]

    def to_modes(self, state):
        return [float(value) for value in self.inverse @ np.asarray(state)]

    def to_state(self, modes):
        return self.vectors @ np.asarray(modes)

    def voltage(self, modes):
        total = 0.0
        for weight, mode in zip(self.output, modes):
            total += weight * mode
        return total

    def evolve(self, modes, u, dt):
        """Modes after dt, and the integral of the output over dt."""
        moved = []
        area = 0.0
        for rate, mode, drive, weight in zip(self.rates, modes, self.drive, self.output):
            x = rate * dt
            if abs(x) < 1e-3:
                first = 1 + x / 2 + x * x / 6 + x ** 3 / 24 + x ** 4 / 120
                second = 0.5 + x / 6 + x * x / 24 + x ** 3 / 120 + x ** 4 / 720
            else:
                rise = math.expm1(x)
                first = rise / x
                second = (rise - x) / (x * x)
            moved.append(math.exp(x) * mode + dt * first * drive * u)
            area += weight * (dt * first * mode + dt * dt * second * drive * u)
        return moved, area


class _Curve:
    """Piecewise-linear tuning curve, extended by its end segments."""

    def __init__(self, band):
        self.control = [float(v) for v in band.control_v]
        self.frequency = [float(f) for f in band.adc_hz]

    def at(self, control):
        k = min(max(bisect.bisect_right(self.control, control) - 1, 0), len(self.control) - 2)
        slope = (self.frequency[k + 1] - self.frequency[k]) / (self.control[k + 1] - self.control[k])
        return self.frequency[k] + slope * (control - self.control[k]), slope


class LoopModel:
    """Reference, PFD and pump, filter, oscillator, dividers and DTC of one channel, edge by edge.

    Times are in seconds from the model's start. Phase errors are t(DTC output) - t(reference),
    positive with the divider late.
    """

    def __init__(self, parameters, band, control_v=0.6, frequency_offset_hz=0.0, divider_phase=0.0,
                 reference_jitter_s=0.0, seed=1, hold_v=(0.5, 0.7), hold_resistance_ohm=1e3,
                 reference_start_s=0.0):
        self.parameters = parameters
        self.measured = parameters
        self.period = 1 / parameters.reference_hz
        self.frequency_offset = float(frequency_offset_hz)
        self.hold_v = tuple(hold_v)
        self.reference_start = float(reference_start_s)
        self.reference_jitter = float(reference_jitter_s)
        self.random = np.random.default_rng(seed)
        self.jitter = np.zeros(0)
        self.detector_noise = parameters.detector_input_noise_s or 0.0
        self.detector_random = np.random.default_rng([seed, 1])
        self.detector_draws = np.zeros(0)
        self.step_size = 0.0
        self.step_edge = None

        filter_ = parameters.filter
        a, b = filter_.state_space()
        self.free = _Modes(a, b, 2)
        held_a, held_b = filter_.held_state_space(hold_resistance_ohm)
        self.held = _Modes(held_a, held_b, 2)
        self.curves = {code: _Curve(curve) for code, curve in parameters.bands.items()}
        if band not in self.curves:
            raise CycleError(f"band {band} has no tuning curve")
        self.delays = [float(delay) for delay in parameters.dtc_delay_s]
        # the pump at the starting control voltage, which is the lock voltage wherever a loop starts locked
        self.up_current, self.down_current = parameters.pump_currents_at(control_v)
        self.pump_gain = parameters.pump_gain_at(control_v)
        self.reset_pulse = parameters.pump_reset_s
        self.offset_table = ([float(v) for v in parameters.pump_output_v],
                             [float(t) for t in parameters.pump_static_offset_s])

        self.state = {
            "time": 0.0,
            "modes": self.free.to_modes([control_v] * 3),
            "hold": None,
            "band": band,
            "phase": float(divider_phase),
            "divider_phase": 0.0,
            "pfd_reset": False,
            "up": False,
            "down": False,
            "up_since": None,
            "down_since": None,
            "reset_current": 0.0,
            "reset_end": None,
            "next_record": 0,
            "next_pump": 0,
            "target": None,
            "code": 0,
            "divider_time": None,
        }
        self.records = []
        self.edge_time = None
        self.edge_reference = None
        self.snapshot = None

    # reference

    def reference_edge(self, k):
        """Time of reference edge k, with the phase step and jitter."""
        time = self.reference_start + k * self.period
        if self.step_edge is not None and k >= self.step_edge:
            time += self.step_size
        if self.reference_jitter:
            while k >= self.jitter.size:
                self.jitter = np.concatenate((self.jitter, self.random.normal(0, self.reference_jitter, 4096)))
            time += float(self.jitter[k])
        return time

    def reference_step(self, step_s, edge):
        """Delay every reference edge from edge on by step_s (a phase step of the reference)."""
        if edge < self.state["next_record"]:
            raise CycleError(f"reference edge {edge} has already passed")
        self.step_size = float(step_s)
        self.step_edge = int(edge)

    # queries

    def time(self):
        return self.state["time"]

    def vctrl(self):
        return self._modes().voltage(self.state["modes"])

    def adc_frequency(self):
        frequency, _ = self._curve(self.vctrl())
        return frequency

    def average_frequency(self):
        """ADC clock frequency at the voltage on C1, which carries the loop's average control
        without the ripple that each pump pulse leaves on vctrl."""
        integrated = float(self._modes().to_state(self.state["modes"])[0])
        frequency, _ = self._curve(integrated)
        return frequency

    def phase_error(self):
        """t(DTC output) - t(reference) of the last divider edge and its nearest reference edge."""
        if self.edge_time is None:
            raise CycleError("no divider edge yet")
        return self.edge_time - self.edge_reference

    def early(self, trim):
        """The bang-bang decision on the last divider edge, with the detector's offset and trim code."""
        detector = self.parameters
        if detector.detector_trim_step_s is None:
            raise CycleError("the parameters hold no detector trim step (a mismatch sample)")
        middle = 1 << (detector.detector_trim_bits - 1)
        if not 0 <= trim < 2 * middle:
            raise CycleError(f"trim code {trim} outside 0 to {2 * middle - 1}")
        threshold = detector.detector_offset_s + (trim - middle) * detector.detector_trim_step_s
        return self.phase_error() + self.detector_input_noise() < threshold

    def detector_input_noise(self):
        """The detector's input noise at the last divider edge, one seeded draw per reference edge, so
        that a replayed edge sees the same draw."""
        if not self.detector_noise:
            return 0.0
        k = max(0, round((self.edge_reference - self.reference_start) / self.period))
        while k >= self.detector_draws.size:
            self.detector_draws = np.concatenate((self.detector_draws,
                                                  self.detector_random.normal(0, self.detector_noise, 4096)))
        return float(self.detector_draws[k])

    def recorded_phases(self):
        """Reference edge times and the oscillator's phase (ADC cycles) at each."""
        return np.array([time for time, _ in self.records]), np.array([phase for _, phase in self.records])

    # controls

    def set_band(self, band, time_s=None):
        if band not in self.curves:
            raise CycleError(f"band {band} has no tuning curve")
        return self._control(time_s, "band", band)

    def hold(self, level, time_s=None):
        """Pump output held at hold_v[level] through the pre switch, or released with None."""
        if level is not None and level not in range(len(self.hold_v)):
            raise CycleError(f"hold level {level} is not one of {len(self.hold_v)}")
        return self._control(time_s, "hold", level)

    def reset_pfd(self, held, time_s=None):
        """Hold both PFD flops cleared (True) or release them (False)."""
        return self._control(time_s, "pfd_reset", bool(held))

    def _control(self, time_s, name, value):
        """Apply a control change at time_s and return the pending divider edge's time, or None.

        A change earlier than the pending edge rolls the model back to the last edge taken and
        runs it forward again, so that the logic bench can compute each edge ahead of its simulator.
        A change at or after the pending edge applies at that edge.
        """
        if self.snapshot is None:
            self._apply(name, value)
            return None
        if time_s is None:
            raise CycleError("a control after the first divider edge needs its time")
        edge = self.state["time"]
        if time_s >= edge:
            self._apply(name, value)
            return edge
        if time_s < self.snapshot["time"]:
            raise CycleError(f"control at {time_s:.6e} s is before the last divider edge taken "
                             f"at {self.snapshot['time']:.6e} s")
        self._restore()
        if self._run(time_s) is not None:
            raise CycleError("the divider edge moved before the control on a replay")
        self._apply(name, value)
        self.snapshot = self._save()
        edge = self._run(math.inf)
        if edge is None:
            raise CycleError("no divider edge after the control")
        return edge

    def _apply(self, name, value):
        state = self.state
        if name == "hold" and (value is None) != (state["hold"] is None):
            voltages = self._modes().to_state(state["modes"])
            state["hold"] = value
            state["modes"] = self._modes().to_modes(voltages)
        else:
            state[name] = value
        if name == "pfd_reset" and value:
            state["up"] = state["down"] = False
            state["up_since"] = state["down_since"] = None
            state["reset_end"] = None

    def scale_dtc(self, factor):
        """Make every DTC step factor times that of the parameter file, from the next edge on.

        The delay of code 0 stays, so a factor of 1.05 is a DTC 5 % slower a code, whose true
        gain (codes per ADC period) falls by 1/1.05. The factor is taken against the DTC the
        model was built with, not the last call, so scale_dtc(1) restores it. parameters
        follows, so driver.true_gain(model.parameters, f) gives the new true gain.
        """
        if not factor > 0:
            raise CycleError(f"DTC scale {factor} is not positive")
        measured = self.measured
        delay = measured.dtc_delay_s[0] + factor * (measured.dtc_delay_s - measured.dtc_delay_s[0])
        self.parameters = dataclasses.replace(self.parameters, dtc_delay_s=delay,
                                              dtc_full_scale_s=measured.dtc_full_scale_s * factor,
                                              dtc_step_s=measured.dtc_step_s * factor,
                                              dtc_inl_s=measured.dtc_inl_s * factor)
        self.delays = [float(value) for value in delay]

    # divider

    def next_divider_edge(self, modulus, code):
        """Time of the DTC output after modulus ADC cycles from the last divider edge, delayed by code."""
        if not 1 <= modulus <= 64:
            raise CycleError(f"modulus {modulus} is not a divider count")
        if not 0 <= code < len(self.delays):
            raise CycleError(f"DTC code {code} outside 0 to {len(self.delays) - 1}")
        state = self.state
        state["target"] = state["divider_phase"] + modulus
        state["code"] = int(code)
        state["divider_time"] = None
        self.snapshot = self._save()
        return self._run(math.inf)

    # engine

    def _modes(self):
        return self.free if self.state["hold"] is None else self.held

    def _curve(self, control):
        frequency, slope = self.curves[self.state["band"]].at(control)
        return frequency + self.frequency_offset, slope

    def _input(self):
        state = self.state
        if state["hold"] is not None:
            return self.hold_v[state["hold"]]
        if state["up"] and state["down"]:
            return state["reset_current"]
        return self.up_current * state["up"] - self.down_current * state["down"]

    def _pump_time(self, k):
        control = self.vctrl()
        voltages, offsets = self.offset_table
        j = min(max(bisect.bisect_right(voltages, control) - 1, 0), len(voltages) - 2)
        if len(voltages) == 1 or control <= voltages[0]:
            offset = offsets[0]
        elif control >= voltages[-1]:
            offset = offsets[-1]
        else:
            share = (control - voltages[j]) / (voltages[j + 1] - voltages[j])
            offset = offsets[j] + share * (offsets[j + 1] - offsets[j])
        return self.reference_edge(k) + offset

    def _save(self):
        saved = dict(self.state)
        saved["modes"] = list(saved["modes"])
        saved["records"] = len(self.records)
        saved["edge"] = (self.edge_time, self.edge_reference)
        return saved

    def _restore(self):
        saved = dict(self.snapshot)
        del self.records[saved.pop("records"):]
        self.edge_time, self.edge_reference = saved.pop("edge")
        saved["modes"] = list(saved["modes"])
        self.state = saved

    def _evolve(self, dt, target=None):
        """Advance dt at constant input; with a target phase, stop where the phase reaches it."""
        state = self.state
        modes = self._modes()
        u = self._input()
        start = modes.voltage(state["modes"])
        frequency, slope = self._curve(start)
        if frequency <= 0:
            raise CycleError(f"oscillator frequency {frequency:.4g} Hz at vctrl {start:.4f} V")

        def advanced(step):
            moved, area = modes.evolve(state["modes"], u, step)
            return moved, frequency * step + slope * (area - start * step)

        moved, gained = advanced(dt)
        if target is None or state["phase"] + gained < target:
            state["modes"] = moved
            state["phase"] += gained
            state["time"] += dt
            return False

        # newton on the phase, which rises monotonically inside the step
        need = target - state["phase"]
        step = min(need / frequency, dt)
        for _ in range(40):
            moved, gained = advanced(step)
            rate = frequency + slope * (modes.voltage(moved) - start)
            change = (need - gained) / rate
            step = min(max(step + change, 0.0), dt)
            if abs(change) < 1e-19:
                break
        else:
            raise CycleError("the divider edge did not converge")
        moved, gained = advanced(step)
        state["modes"] = moved
        state["phase"] = target
        state["time"] += step
        return True

    def _run(self, until):
        """Run events up to until or to the pending DTC output edge; returns that edge's time or None."""
        state = self.state
        while True:
            record_time = self.reference_edge(state["next_record"])
            pump_time = self._pump_time(state["next_pump"])
            dtc_time = (state["divider_time"] + self.delays[state["code"]]
                        if state["divider_time"] is not None else math.inf)
            reset_end = state["reset_end"] if state["reset_end"] is not None else math.inf
            event = min(record_time, pump_time, dtc_time, reset_end, until)
            dt = max(event - state["time"], 0.0)
            counting = state["target"] is not None and state["divider_time"] is None
            if self._evolve(dt, state["target"] if counting else None):
                state["divider_time"] = state["time"]
                state["divider_phase"] = state["target"]
                continue

            if event == until and until < min(record_time, pump_time, dtc_time, reset_end):
                return None
            if event == record_time:
                self.records.append((record_time, state["phase"]))
                state["next_record"] += 1
            elif event == pump_time:
                state["next_pump"] += 1
                if not state["pfd_reset"] and state["reset_end"] is None:
                    self._set("up")
            elif event == reset_end:
                state["up"] = state["down"] = False
                state["up_since"] = state["down_since"] = None
                state["reset_end"] = None
            elif event == dtc_time:
                if not state["pfd_reset"] and state["reset_end"] is None:
                    self._set("down")
                k = round((dtc_time - self.reference_start) / self.period)
                nearest = min((self.reference_edge(j) for j in (k - 1, k, k + 1) if j >= 0),
                              key=lambda time: abs(time - dtc_time))
                self.edge_time = dtc_time
                self.edge_reference = nearest
                state["target"] = None
                state["divider_time"] = None
                return dtc_time
            else:
                return None

    def _set(self, flop):
        state = self.state
        if not state[flop]:
            state[flop] = True
            state[f"{flop}_since"] = state["time"]
        if state["up"] and state["down"]:
            # the reset pulse carries whatever brings the cycle's net charge to the charge law
            error = state["down_since"] - state["up_since"]
            delivered = (self.up_current if error >= 0 else self.down_current) * error
            state["reset_current"] = (self.cycle_charge(error) - delivered) / self.reset_pulse
            state["reset_end"] = state["time"] + self.reset_pulse

    def cycle_charge(self, error):
        """Net charge of one PFD cycle against the error the pump sees: the near-lock gain within
        NEAR_LOCK_S of zero, and beyond it the static current of the side that is on."""
        near = NEAR_LOCK_S
        if error > near:
            return self.pump_gain * near + self.up_current * (error - near)
        if error < -near:
            return -self.pump_gain * near + self.down_current * (error + near)
        return self.pump_gain * error
