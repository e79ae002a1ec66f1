"""Piecewise-linear waveforms as ngspice writes them: crossings, window means and settling."""

import numpy as np

from lawn.data import MeasurementError


def crossing(time, value, start, stop, level, rising=None):
    """The first time after start, and before stop, where value crosses level (linear between points).

    rising True or False takes only crossings in that direction; None takes either.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 2:
        raise MeasurementError(f"no waveform between {start:.4g} and {stop:.4g} s")
    above = value[inside] > level
    if rising is None:
        turns = np.flatnonzero(above[1:] != above[:-1])
    elif rising:
        turns = np.flatnonzero(~above[:-1] & above[1:])
    else:
        turns = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(turns):
        way = {None: "crosses", True: "rises through", False: "falls through"}[rising]
        raise MeasurementError(f"the waveform never {way} {level:.4g} between {start:.4g} and {stop:.4g} s")
    first, second = inside[turns[0]], inside[turns[0] + 1]
    return time[first] + (level - value[first]) * (time[second] - time[first]) / (value[second] - value[first])


def mean_between(time, value, start, stop):
    """Mean of the piecewise-linear waveform from start to stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not stop > start:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(points, time, value), points) / (stop - start)


def settled_from(time, value, final, tolerance, start):
    """The time from which value stays within tolerance of final, start at the earliest.

    The point is interpolated on the band edge between the last sample outside the band and the next.
    A waveform that is still outside the band at its last sample never settles, and fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > tolerance))
    if not len(outside):
        return start
    last = outside[-1]
    if last + 1 == len(time):
        raise MeasurementError(f"the waveform is still outside its band of {tolerance:.3g} at its end")
    edge = final + tolerance if value[last] > final else final - tolerance
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return max(time[last] + share * (time[last + 1] - time[last]), start)
