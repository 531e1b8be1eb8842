import numpy as np

from . import CharacterisationError


class MeasureError(CharacterisationError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform has no samples or mismatched vectors")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time is not increasing")
    return time, values


def crossings(time, values, level, direction, after=None):
    """Times at which the waveform crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    time, values = _check(time, values)
    above = values > level if direction > 0 else values < level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    result = []
    for i in index:
        v0, v1 = values[i], values[i + 1]
        t = time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)
        if after is None or t > after:
            result.append(float(t))
    return result


def last_crossing(time, values, level, direction, after=None):
    found = crossings(time, values, level, direction, after)
    if not found:
        return None
    return found[-1]


def first_crossing(time, values, level, direction, after=None):
    found = crossings(time, values, level, direction, after)
    if not found:
        return None
    return found[0]


def transitioned(time, values, vdd, direction, after):
    """Q crossed 50 % after the edge and ends the window within 10 % of the far rail."""
    time, values = _check(time, values)
    if last_crossing(time, values, vdd / 2, direction, after) is None:
        return False
    final = values[-1]
    if direction > 0:
        return final >= 0.9 * vdd
    return final <= 0.1 * vdd


def edge_time(time, values, vdd, direction, after=None):
    t = first_crossing(time, values, vdd / 2, direction, after)
    if t is None:
        raise MeasureError("the clock edge is missing from the window")
    return t


def delay(time, trigger, target, vdd, trigger_direction, target_direction, after=None):
    """50 % to 50 % delay from the trigger edge to the last target crossing after it."""
    start = edge_time(time, trigger, vdd, trigger_direction, after)
    end = last_crossing(time, target, vdd / 2, target_direction, start)
    if end is None:
        raise MeasureError("the output did not cross 50 % after the edge")
    return end - start, start


def transition(time, values, vdd, direction, after, lower=0.2, upper=0.8):
    """Output transition time between the slew thresholds, last edge after a time."""
    low = last_crossing(time, values, lower * vdd, direction, after)
    high = last_crossing(time, values, upper * vdd, direction, after)
    if low is None or high is None:
        raise MeasureError("the output did not pass both slew thresholds")
    return abs(high - low)


def charge(time, current, start, stop):
    """Charge delivered by a source, trapezoidal integral of its current over [start, stop]."""
    time, current = _check(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))
