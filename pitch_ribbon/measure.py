"""Measurements taken from simulated waveforms."""

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """A measurement has nothing to measure, such as an edge that never comes."""


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, after=-np.inf):
    found = crossings(time, value, level, edge)
    found = found[found >= after]
    if not found.size:
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return found[0]


def integral(time, value, start, stop):
    """Integral of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(trapezoid(v, t))


def average(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def clock_period(time, clock, level):
    edges = crossings(time, clock, level, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges")
    return float(np.median(np.diff(edges))), edges


def pulse_window(time, clock, drive, level, cycles):
    """The clock edge that starts the drive, and the edge that many cycles later."""
    period, edges = clock_period(time, clock, level)
    start_drive = first_crossing(time, drive, level, "rise")
    before = edges[edges <= start_drive]
    if not before.size:
        raise MeasureError("drive rises before the first clock edge")
    start = before[-1]
    stop = start + cycles * period
    falls = crossings(time, drive, level, "fall")
    if np.any((falls > start_drive) & (falls < stop)):
        raise MeasureError(f"drive falls within the {cycles} cycles")
    if stop > time[-1]:
        raise MeasureError(f"the record ends {(stop - time[-1]) * 1e6:.3g} us before the {cycles} cycles do")
    return start, stop


def error_pct(measured, target):
    if target == 0:
        raise MeasureError("the target is zero")
    return 100.0 * (measured - target) / target


def efficiency_pct(load_energy, source_energies):
    drawn = sum(source_energies)
    if drawn <= 0:
        raise MeasureError("no energy was drawn from the supplies")
    return 100.0 * load_energy / drawn


def zero_slope_offset(levels, slopes):
    """Input offset from the output's slope at two input levels: where the straight line through them is zero."""
    (low, high), (slope_low, slope_high) = levels, slopes
    if high == low or slope_high == slope_low:
        raise MeasureError("the two levels or the two slopes are equal, so the line has no zero")
    return low - slope_low * (high - low) / (slope_high - slope_low)


def slope(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {start:g} to {stop:g} s")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def worst(values):
    """The value farthest from zero."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)
