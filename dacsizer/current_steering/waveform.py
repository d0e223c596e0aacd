"""Measurements on transient waveforms: clock edges, means over an interval, and settling into a band.

Waveforms come from ngspice's wrdata with the simulator's own time points, which are not evenly spaced, so
every figure interpolates linearly between points and integrates by the trapezoid rule.
"""

import math

from .transfer import TransferError, read_sweep


class WaveformError(TransferError):
    pass


def read(path, names):
    """{'time': times, name: values} of a wrdata table whose time rises strictly."""
    table = read_sweep(path, names, None, scale="time")
    times = table["time"]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise WaveformError(f"{path}: time does not rise from point to point")
    return table


def _check(times, values):
    if len(times) != len(values):
        raise WaveformError(f"{len(times)} times and {len(values)} values")
    if len(times) < 2:
        raise WaveformError("a waveform needs at least two points")
    if not all(math.isfinite(value) for value in [*times, *values]):
        raise WaveformError("the waveform holds a value that is not finite")


def at(times, values, time):
    """The value at a time inside the waveform, interpolated."""
    _check(times, values)
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{time:.4g} s lies outside the waveform, {times[0]:.4g} s to {times[-1]:.4g} s")
    index = _after(times, time)
    if index == 0:
        return values[0]
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def _after(times, time):
    """Index of the first point at or after time."""
    low, high = 0, len(times) - 1
    while low < high:
        middle = (low + high) // 2
        if times[middle] < time:
            low = middle + 1
        else:
            high = middle
    return low


def _piece(times, values, start, stop):
    """The points of [start, stop], with the values at both ends interpolated."""
    first, last = _after(times, start), _after(times, stop)
    inner = [(times[index], values[index]) for index in range(first, last) if start < times[index] < stop]
    return [(start, at(times, values, start)), *inner, (stop, at(times, values, stop))]


def mean(times, values, start, stop):
    """Mean of the waveform over [start, stop]."""
    _check(times, values)
    if not stop > start:
        raise WaveformError(f"an interval from {start:.4g} s to {stop:.4g} s is empty")
    points = _piece(times, values, start, stop)
    area = sum((after[0] - before[0]) * (after[1] + before[1]) / 2 for before, after in zip(points, points[1:]))
    return area / (stop - start)


def rising_edges(times, clock, threshold):
    """Times where the clock rises through threshold, interpolated."""
    _check(times, clock)
    edges = []
    for index in range(1, len(times)):
        before, after = clock[index - 1], clock[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def settling(times, values, edge, final, band, window):
    """Time from edge to the last exit of the band final +- band within [edge, edge + window], interpolated
    on the boundary that the output crosses. None when the output is still outside at the window's end.
    An output that never leaves the band made no step, which is refused."""
    _check(times, values)
    if not (math.isfinite(band) and band > 0):
        raise WaveformError(f"a band of {band!r} can't judge settling")
    points = _piece(times, values, edge, edge + window)
    deviations = [(time, value - final) for time, value in points]
    if abs(deviations[-1][1]) > band:
        return None
    outside = [index for index, (_, deviation) in enumerate(deviations) if abs(deviation) > band]
    if not outside:
        raise WaveformError(f"the output never leaves the band of {band:.4g} after the edge at {edge:.4g} s")
    index = outside[-1]
    (time, deviation), (following, inside) = deviations[index], deviations[index + 1]
    boundary = math.copysign(band, deviation)
    share = (deviation - boundary) / (deviation - inside)
    return time + share * (following - time) - edge
