# Waveform measurements

import numpy as np


class MeasurementError(RuntimeError):
    pass


def crossings(time, volts, level, edge, start=-np.inf, stop=np.inf):
    """Times at which volts passes level in the direction of edge (1 rising, 0 falling), between start and stop."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and voltage vectors of two samples or more")
    over = (volts - level) if edge else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    found = time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])
    return [float(t) for t in found if start <= t <= stop]


def crossing(time, volts, level, edge, start=-np.inf, stop=np.inf, name="signal"):
    """The one crossing in the window; none or several raise."""
    found = crossings(time, volts, level, edge, start, stop)
    if len(found) != 1:
        direction = "rising" if edge else "falling"
        raise MeasurementError(f"{name} crosses {level:.4g} V {direction} {len(found)} times between "
                               f"{start * 1e12:.1f} ps and {stop * 1e12:.1f} ps, where once was expected")
    return found[0]


def transition(time, volts, edge, rails, lower=0.2, upper=0.8, start=-np.inf, stop=np.inf, name="signal"):
    low, high = rails
    first, second = (lower, upper) if edge else (upper, lower)
    begin = crossing(time, volts, low + first * (high - low), edge, start, stop, name)
    end = crossing(time, volts, low + second * (high - low), edge, start, stop, name)
    return end - begin


def level_at(time, volts, when):
    return float(np.interp(when, time, volts))


def integral(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"integral from {start * 1e12:.1f} ps to {stop * 1e12:.1f} ps lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))

