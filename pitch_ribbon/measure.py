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


def pulse_window(time, clock, drive, level, cycles, after=-np.inf):
    """The clock edge that starts the drive (its first rise after the given time), and the edge that many cycles
    later."""
    period, edges = clock_period(time, clock, level)
    start_drive = first_crossing(time, drive, level, "rise", after)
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


# points of the uniform grid on which slope fits its line
SLOPE_GRID = 4001


def slope(time, value, start, stop):
    """Least-squares slope of value over start to stop, weighted by time rather than by time point.

    A simulator's time points crowd at clock edges, where a kickback glitch rides on the waveform, so a fit to the
    raw points weights the glitch by its many points. The waveform is read as straight lines between its points
    and fitted on a fine uniform grid, which stands for the continuous fit that minimises the integral of
    (v - a - b t)^2 over the window.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, SLOPE_GRID)
    return float(np.polyfit(grid, np.interp(grid, time, value), 1)[0])


def rail_index(stim, rail_top):
    """The rail that stim sits on, 0 to 6, with rail k at k x rail_top / 6."""
    if rail_top <= 0:
        raise MeasureError("the top rail is not up")
    return np.clip(np.rint(6 * np.asarray(stim) / rail_top), 0, 6).astype(int)


def output_changes(time, signals, level):
    """Every crossing of level, either way, by any of the signals."""
    found = [crossings(time, signal, level, edge) for signal in signals for edge in ("rise", "fall")]
    return np.sort(np.concatenate(found)) if found else np.array([])


def step_changes(time, steps):
    """Moments at which an integer-valued waveform takes a new value."""
    steps = np.asarray(steps)
    return time[1:][steps[1:] != steps[:-1]]


def late_cycles(edges, changes, settle, lead=0.0):
    """Rising edges of the cycles in which a change comes more than settle after the edge.

    A change up to lead ahead of an edge belongs to that edge, and one before the first edge (power-up) belongs to
    no cycle.
    """
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    changes = np.asarray(changes, dtype=float)
    cycle = np.searchsorted(edges, changes + lead, side="right") - 1
    changes, cycle = changes[cycle >= 0], cycle[cycle >= 0]
    return np.unique(edges[cycle[changes - edges[cycle] > settle]])


def largest_jump(time, edges, rails, driven, lead=0.0):
    """Largest rail change between consecutive cycles that share a drive state.

    A cycle's rail and drive state are read lead ahead of the rising edge that ends it, before the comparators act
    on that edge, so the jumps onto the start rail and back to rail0 at the ends of a pulse are left out.
    """
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges")
    index = np.searchsorted(time, edges[1:] - lead, side="right") - 1
    held = np.asarray(rails)[index]
    state = np.asarray(driven)[index]
    same = state[1:] == state[:-1]
    if not same.any():
        raise MeasureError("no two consecutive cycles share a drive state")
    return int(np.max(np.abs(np.diff(held))[same]))


def rail_excursions(time, edges, rails, settle, lead=0.0):
    """Rising edges at which stim visits a rail above both the one it leaves and the one it settles on.

    The rails are read lead ahead of the edge and settle after it.
    """
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    rails = np.asarray(rails)
    found = []
    for edge in edges:
        begin, end = np.searchsorted(time, [edge - lead, edge + settle], side="right") - 1
        if begin < 0 or end >= time.size - 1:
            continue
        if rails[begin:end + 1].max() > max(rails[begin], rails[end]):
            found.append(edge)
    return np.array(found)
