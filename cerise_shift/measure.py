"""Edge timing and supply power"""

import math

import numpy as np

# thresholds of an NMOS-type switch gate, as fractions of VDDH
STARTS_TO_OPEN = (0.9, "fall")
FULLY_OFF = (0.1, "fall")
STARTS_TO_CLOSE = (0.1, "rise")


def crossings(time, value, level, direction):
    """Times at which a trace crosses a level in one direction, by linear interpolation"""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif direction == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")

    # interpolate inside each crossing step
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, value, level, direction, after=-math.inf):
    """First crossing at or after a time, or None where the trace has none"""
    times = crossings(time, value, level, direction)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def event(time, gate, vddh, threshold, after=-math.inf):
    """First time an NMOS-type gate passes one of the switch thresholds above"""
    fraction, direction = threshold
    return crossing(time, gate, fraction * vddh, direction, after)


def delay(start, stop):
    """Interval between two edges, or None where either is missing"""
    if start is None or stop is None:
        return None
    return stop - start


def order_margin(pairs):
    """Least interval from one phase fully off to the next starting to move

    Each pair holds the fully-off time of one phase and the start time of the next.
    The margin is None if any edge is missing.
    """
    intervals = [delay(off, start) for off, start in pairs]
    if not intervals or None in intervals:
        return None
    return min(intervals)


def mean_power(time, supplies, start, stop):
    """Mean power delivered by voltage sources over a window, in W

    Each supply is a pair of the node voltage and the source's branch current, which
    ngspice counts positive into the positive node, so a source that delivers power
    has a negative current.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the trace ({time[0]:g} to {time[-1]:g} s)")
    power = np.zeros_like(time)
    for voltage, current in supplies:
        power -= np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)

    # cut the trace to the window, with interpolated end points
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))
