"""Average power drawn from one or more supplies over a time window."""

import numpy as np


class PowerError(ValueError):
    pass


def _window_integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2))


def _on_time(values, time, name):
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        return np.full(time.shape, float(values))
    if values.shape != time.shape:
        raise PowerError(f"{name} has {values.size} points, time has {time.size}")
    return values


def average_power(time, supplies, start=None, stop=None):
    """Mean of sum(v * i) over [start, stop].

    supplies holds (voltage, current) pairs, each an array on time or a constant.
    The current is the one drawn from the supply, positive when it delivers power,
    so an ngspice source branch current i(vdd) goes in as -i(vdd).
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise PowerError("time needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise PowerError("time is not finite and monotonic")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise PowerError(f"window {start:.4g} to {stop:.4g} s is empty or outside "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")

    supplies = list(supplies)
    if not supplies:
        raise PowerError("no supplies given")
    total = np.zeros_like(time)
    for k, pair in enumerate(supplies):
        try:
            voltage, current = pair
        except (TypeError, ValueError) as error:
            raise PowerError(f"supply {k} is not a (voltage, current) pair") from error
        voltage = _on_time(voltage, time, f"supply {k} voltage")
        current = _on_time(current, time, f"supply {k} current")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise PowerError(f"supply {k} holds values that are not finite")
        total = total + voltage * current

    power = _window_integral(time, total, start, stop) / (stop - start)
    # a net negative draw from the supplies of a passive load means a reversed current sign
    if power < 0:
        raise PowerError(f"average power {power:.4g} W is negative: check the current sign")
    return power
