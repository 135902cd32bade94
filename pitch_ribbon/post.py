"""Figures of the whole-channel benches, taken from the waveforms that their decks write.

Run after a deck as `python3 -m pitch_ribbon.post BENCH`, in the project's root, with SIGNOFF_DIR set to the
run's folder. Each figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, waveform

RAILS = range(1, 7)
COMPARATORS = [f"v(xdut.t{k})" for k in range(6)]

# comparators decide and the multiplexer settles within 50 ns of the rising clock edge, so a change later than
# this is a latch that flipped away from its decision, and a change inside the 2 ns rising ramp, before clk
# reaches mid-supply, belongs to that edge
SETTLE = 100e-9
LEAD = 2e-9

# outputs of comparator 1's pmos-input StrongARM, then the nmos-input ones
STRONGARMS = [("v(xdut.xquant.xcmp1.hi)", "v(xdut.xquant.xcmp1.lo)")] + [
    (f"v(xdut.xquant.xcmp{k}.sb)", f"v(xdut.xquant.xcmp{k}.rb)") for k in range(2, 7)]


def _level(record):
    return float(record["v(vdd)"][-1]) / 2


def pulse_current(record, cycles, after=-np.inf):
    """Average electrode current over the pulse's cycles, and its target vref x G from the twin conductance."""
    start, stop = measure.pulse_window(record.time, record["v(clk)"], record["v(xdut.drive)"], _level(record), cycles,
                                       after)
    current = measure.average(record.time, record["i(vielectrode)"], start, stop)
    conductance = -measure.average(record.time, record["i(vtwin)"], start, stop) / 0.2
    reference = measure.average(record.time, record["v(vref)"], start, stop)
    return start, stop, current, reference * conductance


def channel_events(record):
    """Cycles with a late comparator or rail change, the sense node's peak over the whole record, stim's largest
    rail jump between consecutive cycles, and the edges at which stim passes through a rail above both neighbours.

    Comparator changes count in driven cycles alone, because a comparator whose input is still outside its
    common-mode range during bias start-up decides late, and with drive low stim stays on rail0 whatever it decides.
    """
    time, level = record.time, _level(record)
    _, edges = measure.clock_period(time, record["v(clk)"], level)
    rails = measure.rail_index(record["v(stim)"], float(record["v(rail6)"][-1]))
    driven = record["v(xdut.drive)"] > level
    outputs = measure.late_cycles(edges, measure.output_changes(time, [record[name] for name in COMPARATORS], level),
                                  SETTLE, LEAD)
    outputs = outputs[np.interp(outputs + SETTLE, time, driven.astype(float)) > 0.5]
    late = np.union1d(outputs, measure.late_cycles(edges, measure.step_changes(time, rails), SETTLE, LEAD))
    return {
        "late_events": float(late.size),
        "sense_peak_v": float(record["v(sense)"].max()),
        "stim_jump_max": float(measure.largest_jump(time, edges, rails, driven, LEAD)),
        "rail_excursions": float(measure.rail_excursions(time, edges, rails, SETTLE, LEAD).size),
    }


def until(record, stop):
    """The record up to the given time."""
    inside = record.time <= stop
    return waveform.Waveform(record.time[inside], {name: value[inside] for name, value in record.signals.items()})


def rises(record, name, start=-np.inf, stop=np.inf):
    found = measure.crossings(record.time, record[name], _level(record), "rise")
    return found[(found > start) & (found < stop)]


def driven_span(record, start, stop):
    """The first drive of a pulse between two times: its first clock edge, the time drive falls, and the number of
    rising clock edges after the first up to the fall, which is the number of cycles that drive was high."""
    time, level = record.time, _level(record)
    drive = record["v(xdut.drive)"]
    begin = measure.first_crossing(time, drive, level, "rise", start)
    if begin > stop:
        raise measure.MeasureError(f"drive does not rise between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    end = measure.first_crossing(time, drive, level, "fall", begin)
    if end > stop:
        raise measure.MeasureError(f"drive does not fall before {stop * 1e6:.4g} us")
    _, edges = measure.clock_period(time, record["v(clk)"], level)
    before = edges[edges <= begin]
    if not before.size:
        raise measure.MeasureError("drive rises before the first clock edge")
    first = before[-1]
    return first, end, float(np.count_nonzero((edges > first) & (edges < end)))


def last_clock_edge(record):
    """The clock's last falling edge, which is where a clock that stops low stops."""
    falls = measure.crossings(record.time, record["v(clk)"], _level(record), "fall")
    if not falls.size:
        raise measure.MeasureError("the clock never falls")
    return falls[-1]


def resolve_times(record):
    """Each comparator's resolve time at each rising clock edge of the driven cycles: from clk at mid-supply until
    its StrongARM's two outputs differ by half of vdd.

    A StrongARM still unresolved at the next rising edge, or at the end of the record, is given the whole time to
    it. Returns the edges and an array of resolve times, one row per comparator.
    """
    time, level = record.time, _level(record)
    _, edges = measure.clock_period(time, record["v(clk)"], level)
    bounds = np.append(edges[1:], time[-1])
    driven = np.interp(edges + SETTLE, time, (record["v(xdut.drive)"] > level).astype(float)) > 0.5
    times = np.empty((len(STRONGARMS), edges.size))
    for row, (first, second) in enumerate(STRONGARMS):
        resolved = measure.crossings(time, np.abs(record[first] - record[second]), level, "rise")
        after = np.searchsorted(resolved, edges)
        found = after < resolved.size
        moment = np.where(found, resolved[np.minimum(after, resolved.size - 1)], np.inf)
        times[row] = np.minimum(moment, bounds) - edges
    if not driven.any():
        raise measure.MeasureError("no rising clock edge with drive high")
    return edges[driven], times[:, driven]


def resolve_figures(record):
    """The largest resolve time over the record, its comparator (1 for t0) and the time of its clock edge."""
    edges, times = resolve_times(record)
    comparator, cycle = np.unravel_index(np.argmax(times), times.shape)
    return {
        "resolve_max_ns": float(times[comparator, cycle]) * 1e9,
        "resolve_max_comparator": float(comparator + 1),
        "resolve_max_us": float(edges[cycle]) * 1e6,
    }


def clock_stop(record):
    """The second pulse, whose clock stops low: the time from the last clock edge until stim is back on rail0, the
    charge delivered from the pulse's fall until then against the charge before, and whether drive fell and fault
    rose. The double layer's discharge through rail0 afterwards is not counted."""
    from .supply import rail0_reached

    time, level = record.time, _level(record)
    last = last_clock_edge(record)
    starts = rises(record, "v(pulse)")
    if starts.size != 2:
        raise measure.MeasureError(f"expected two pulses, found {starts.size}")
    end = measure.first_crossing(time, record["v(pulse)"], level, "fall", starts[1])
    if end < last:
        raise measure.MeasureError("the second pulse falls before the clock stops")
    begin = measure.first_crossing(time, record["v(xdut.drive)"], level, "rise", starts[1])
    current = record["i(vielectrode)"]
    rail0 = rail0_reached(record, last)
    return {
        "clock_stop_rail0_us": (rail0 - last) * 1e6,
        "clock_stop_pulse_charge_nc": measure.integral(time, current, begin, end) * 1e9,
        "clock_stop_charge_nc": measure.integral(time, current, end, rail0) * 1e9 if rail0 > end else 0.0,
        "clock_stop_drive_fell": float(np.any(measure.crossings(time, record["v(xdut.drive)"], level, "fall") > last)),
        "clock_stop_fault": float(rises(record, "v(fault)", last).size > 0),
        "clock_stop_lost": float(rises(record, "v(xdut.lost)", last).size > 0),
    }


def loop(folder):
    """The 1 mA pulse, then a pulse whose clock stops. Comparator and rail events are counted while the clock runs,
    and the sense peak is taken over the whole record."""
    record = waveform.read(folder / "loop.dat")
    last = last_clock_edge(record)
    start, stop, current, target = pulse_current(record, 100)
    time = record.time
    load = measure.integral(time, (record["v(stim)"] - record["v(sense)"]) * record["i(vielectrode)"], start, stop)
    drawn = [measure.integral(time, record[f"v(rail{k})"] * record[f"i(virail{k})"], start, stop) for k in RAILS]
    drawn.append(measure.integral(time, record["v(vgate)"] * record["i(vivgate)"], start, stop))
    control = measure.average(time, record["v(vdd)"] * record["i(vivdd)"], start, stop)
    return {
        "current_ma": current * 1e3,
        "target_ma": target * 1e3,
        "error_1ma_pct": measure.error_pct(current, target),
        "efficiency_pct": measure.efficiency_pct(load, drawn),
        "analog_power_mw": control * 1e3,
        **channel_events(until(record, last)),
        "sense_peak_v": float(record["v(sense)"].max()),
        **clock_stop(record),
    }


def full_scale(folder):
    """Four pulses at code 63: 1.8 kohm, then the electrode table's low end (300 ohm, cint 3, start 2), the same
    electrode at cint 0, and a shorted lead (10 ohm, cint 0, start 6).

    Each pulse's part of the record runs from its pulse's rise to the next one's. A flag counts when it rises
    within that part, and a clamp trip when the trip output rises there. Comparator and rail events are counted
    over the first two pulses alone, because the last two drive tens of milliamperes, and stim's voltage then no
    longer names its rail. The sense peak is taken over the whole record.
    """
    record = waveform.read(folder / "full_scale.dat")
    starts = rises(record, "v(pulse)")
    if starts.size != 4:
        raise measure.MeasureError(f"expected four pulses, found {starts.size}")
    bounds = np.append(starts, record.time[-1])
    figures = steady_code("full_scale", 100)(folder, until(record, bounds[2]))
    figures["sense_peak_v"] = float(record["v(sense)"].max())
    sense = record["v(sense)"]

    def part(index):
        return (record.time >= bounds[index]) & (record.time <= bounds[index + 1])

    _, _, current, target = pulse_current(record, 100, after=bounds[1])
    figures["low_rs_current_ma"] = current * 1e3
    figures["low_rs_target_ma"] = target * 1e3
    figures["low_rs_error_pct"] = measure.error_pct(current, target)
    figures["low_rs_sense_peak_v"] = float(sense[part(1)].max())
    figures["low_rs_trips"] = float(rises(record, "v(xdut.trip)", bounds[1], bounds[2]).size)
    figures["low_rs_fault"] = float(rises(record, "v(fault)", bounds[1], bounds[2]).size > 0)

    for index, name in ((2, "unstable"), (3, "short")):
        _, _, cycles = driven_span(record, bounds[index], bounds[index + 1])
        figures[f"{name}_cycles"] = cycles
        figures[f"{name}_fault"] = float(rises(record, "v(fault)", bounds[index], bounds[index + 1]).size > 0)
        figures[f"{name}_sense_peak_v"] = float(sense[part(index)].max())
    return figures


def steady_code(name, cycles, strongarms=False):
    def bench(folder, record=None):
        if record is None:
            record = waveform.read(folder / f"{name}.dat")
        start, stop, current, target = pulse_current(record, cycles)
        figures = {
            "current_ua": current * 1e6,
            "target_ua": target * 1e6,
            "error_pct": measure.error_pct(current, target),
            "vref_mv": measure.average(record.time, record["v(vref)"], start, stop) * 1e3,
            **channel_events(record),
        }
        if strongarms:
            figures.update(resolve_figures(record))
        return figures
    return bench


def offset_after(record, windows):
    """Input offset from the slopes of out in two windows of a pulse, one with sense above vref and one below it."""
    time = record.time
    for start, stop in windows:
        if stop - start < 0.2e-6:
            raise measure.MeasureError(f"the slope window from {start * 1e6:.4g} to {stop * 1e6:.4g} us is shorter than 0.2 us")
    difference = record["v(sense)"] - record["v(vref)"]
    levels = [measure.average(time, difference, *window) for window in windows]
    slopes = [measure.slope(time, record["v(out)"], *window) for window in windows]
    return measure.zero_slope_offset(levels, slopes)


def calibration(folder):
    """Offsets, calibration time and trim code from the one power-up of benches/calibration.sp.

    After calibration, one pulse holds sense above and then below vref with the calibrated trim. trim_hold_late then
    rises, the trim goes to mid-scale at the next rising clock edge, and sense stays below vref and then goes above it
    again for the untrimmed offset. Each slope window opens 0.3 us after hold falls, sense steps or the trim changes,
    and closes 0.1 us before the next of these or the pulse's end.
    """
    settle, margin = 0.3e-6, 0.1e-6
    record = waveform.read(folder / "calibration.dat")
    time, level = record.time, _level(record)
    difference = record["v(sense)"] - record["v(vref)"]

    def edge(name, value, threshold, kind, after):
        try:
            return measure.first_crossing(time, value, threshold, kind, after)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None

    enables = measure.crossings(time, record["v(enable)"], level, "rise")
    if enables.size != 1:
        raise measure.MeasureError(f"expected one enable edge, found {enables.size}")
    enable = enables[0]
    ready = edge("ready", record["v(ready)"], level, "rise", enable)
    pulse = edge("pulse", record["v(pulse)"], level, "rise", ready)
    release = edge("hold", record["v(hold)"], level, "fall", pulse)
    below = edge("sense below vref", difference, 0.0, "fall", release)
    late = edge("trim_hold_late", record["v(trim_hold_late)"], level, "rise", below)
    switch = edge("clk", record["v(clk)"], level, "rise", late)
    above = edge("sense above vref", difference, 0.0, "rise", switch)
    end = edge("end of the pulse", record["v(pulse)"], level, "fall", above)
    holds = measure.crossings(time, record["v(hold)"], level, "rise")
    holds = holds[(holds > release) & (holds < end)]
    if holds.size:
        raise measure.MeasureError(f"hold rose at {holds[0] * 1e6:.4g} us, before the pulse ended")
    trimmed = [(release + settle, below - margin), (below + settle, switch - margin)]
    return {
        "offset_raw_mv": offset_after(record, [(switch + settle, above - margin), (above + settle, end - margin)]) * 1e3,
        "offset_mv": offset_after(record, trimmed) * 1e3,
        "cal_time_us": (ready - enable) * 1e6,
        "trim_code": float(trim_code(record, trimmed[0][0], trimmed[-1][1])),
    }


def trim_code(record, start, stop):
    """The trim code that the sequencer drives from start to stop, which must not change in between."""
    time, level = record.time, _level(record)
    inside = (time >= start) & (time <= stop)
    code = np.zeros(int(inside.sum()), dtype=int)
    for bit in range(5):
        code += (record[f"v(trim{bit})"][inside] > level).astype(int) << bit
    if not code.size:
        raise measure.MeasureError(f"no time point between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    if np.any(code != code[0]):
        raise measure.MeasureError(f"the trim code changed from {code[0]} to {code[code != code[0]][0]} between "
                                   f"{start * 1e6:.4g} and {stop * 1e6:.4g} us")
    return int(code[0])


def trim_sweep(folder):
    """Run-mode offset at each trim code from benches/trim_sweep.sp, the best code, and the trim step.

    Each code's slope windows follow the calibration bench's rules: they open 0.3 us after hold falls or sense
    steps, and close 0.1 us before the next step or hold's rise (the record's end for the last code). The step is
    the slope of a straight line fitted to offset against code, and fit_residual_mv is the largest distance of a
    code's offset from that line.
    """
    settle, margin = 0.3e-6, 0.1e-6
    record = waveform.read(folder / "trim_sweep.dat")
    time, level = record.time, _level(record)
    difference = record["v(sense)"] - record["v(vref)"]
    ready = measure.first_crossing(time, record["v(ready)"], level, "rise")
    releases = measure.crossings(time, record["v(hold)"], level, "fall")
    releases = releases[releases > ready]
    if releases.size != 32:
        raise measure.MeasureError(f"expected hold to fall 32 times after ready, found {releases.size}")
    holds = measure.crossings(time, record["v(hold)"], level, "rise")
    offsets = np.zeros(32)
    for index, release in enumerate(releases):
        below = measure.first_crossing(time, difference, 0.0, "fall", release)
        later = holds[holds > below]
        stop = later[0] if later.size else time[-1]
        code = trim_code(record, release, stop - margin)
        if code != index:
            raise measure.MeasureError(f"code {code} found where code {index} was due, at {release * 1e6:.4g} us")
        offsets[index] = offset_after(record, [(release + settle, below - margin), (below + settle, stop - margin)])
    codes = np.arange(32)
    slope, intercept = np.polyfit(codes, offsets, 1)
    best = int(np.argmin(np.abs(offsets)))
    figures = {
        "best_code": float(best),
        "offset_best_mv": offsets[best] * 1e3,
        "trim_step_mv": slope * 1e3,
        "fit_residual_mv": float(np.max(np.abs(offsets - (slope * codes + intercept)))) * 1e3,
    }
    figures.update({f"offset_code{code:02d}_mv": offsets[code] * 1e3 for code in codes})
    return figures


def sequencer_power(folder):
    """vdd power of the gate-level sequencer over eight clock cycles of its pulse state."""
    record = waveform.read(folder / "sequencer_power.dat")
    time, level = record.time, _level(record)
    _, edges = measure.clock_period(time, record["v(clk)"], level)
    drive = measure.first_crossing(time, record["v(drive)"], level, "rise")
    after = edges[edges > drive]
    if after.size < 11:
        raise measure.MeasureError("fewer than ten clock cycles after drive rises")
    power = -record["v(vdd)"] * record["i(vsupply)"]
    return {"power_uw": measure.average(time, power, after[2], after[10]) * 1e6}


def code0(folder):
    """A pulse requested at code 0 must leave the electrode on rail0 with the sense node near ground."""
    record = waveform.read(folder / "code0.dat")
    time, level = record.time, _level(record)
    inside = time >= measure.first_crossing(time, record["v(pulse)"], level, "rise")
    return {
        "stim_peak_v": float(record["v(stim)"][inside].max()),
        "drive_rises": float(measure.crossings(time, record["v(xdut.drive)"], level, "rise").size),
        **channel_events(record),
    }


def reconnect(folder):
    """Two code-1 pulses. In the first the electrode's lead is opened and reconnected while the wind-up guard is
    still counting, and the sense clamp's trip is to end that pulse with fault. In the second the lead is opened
    until compliance rises.

    The first reconnection's stim rail is read 2 ns ahead of it. top_cycles is the guard's count at that moment: the
    rising edges in a row at which top was set, each read from the cycle before the edge. The sense peak after it is
    taken up to the second opening. Drive counts as falling with compliance if it falls within 100 ns of
    compliance's rise, since the sequencer sets both at the same clock edge.
    """
    record = waveform.read(folder / "reconnect.dat")
    time, level = record.time, _level(record)
    connect = record["v(connect)"]
    opens = measure.crossings(time, connect, level, "fall")
    closes = measure.crossings(time, connect, level, "rise")
    if opens.size != 2 or closes.size != 2 or not opens[0] < closes[0] < opens[1] < closes[1]:
        raise measure.MeasureError(f"expected the lead opened and reconnected twice in turn, found {opens.size} "
                                   f"openings and {closes.size} reconnections")

    drive = record["v(xdut.drive)"]
    if measure.first_crossing(time, drive, level, "rise") > opens[0]:
        raise measure.MeasureError("drive rises after the lead is first opened")
    falls = measure.crossings(time, drive, level, "fall")
    if np.any((falls > opens[0]) & (falls < closes[0])):
        raise measure.MeasureError("drive fell while the lead was open the first time")
    ended = falls[(falls > closes[0]) & (falls < opens[1])]
    if not ended.size:
        raise measure.MeasureError("drive does not fall after the first reconnection")
    if measure.first_crossing(time, drive, level, "rise", closes[0]) > opens[1]:
        raise measure.MeasureError("the second pulse's drive rises after the lead is opened again")

    # guard count and rail at the first reconnection
    _, edges = measure.clock_period(time, record["v(clk)"], level)
    decided = edges[edges < closes[0]][:-1]
    top = np.interp(decided + SETTLE, time, record["v(xdut.t5)"]) > level
    top_cycles = top.size - 1 - np.flatnonzero(~top)[-1] if not top.all() else top.size
    stim = float(np.interp(closes[0] - LEAD, time, record["v(stim)"]))
    rail = measure.rail_index(stim, float(record["v(rail6)"][-1]))
    recovery = (time >= closes[0]) & (time <= opens[1])

    figures = {
        "reconnect_rail": float(rail),
        "reconnect_stim_v": stim,
        "top_cycles": float(top_cycles),
        "reconnect_peak_v": float(record["v(sense)"][recovery].max()),
        "reconnect_cycles": float(np.count_nonzero((edges > closes[0]) & (edges < ended[0]))),
        "reconnect_fault": float(rises(record, "v(fault)", closes[0], opens[1]).size > 0),
        "reconnect_trips": float(rises(record, "v(xdut.trip)", closes[0], opens[1]).size),
    }

    compliance = rises(record, "v(compliance)", opens[1])
    figures["compliance"] = float(compliance.size > 0)
    figures["drive_fell"] = float(compliance.size > 0 and np.any(np.abs(falls - compliance[0]) < SETTLE))
    if compliance.size:
        figures["compliance_us"] = (compliance[0] - opens[1]) * 1e6
        figures["compliance_fault"] = float(np.interp(compliance[0] + SETTLE, time, record["v(fault)"]) > level)
    return {**figures, **channel_events(record)}


BENCHES = {
    "code0": code0,
    "sequencer_power": sequencer_power,
    "calibration": calibration,
    "trim_sweep": trim_sweep,
    "loop": loop,
    "full_scale": full_scale,
    "code1": steady_code("code1", 500, strongarms=True),
    "code2": steady_code("code2", 500, strongarms=True),
    "reconnect": reconnect,
}


def main(argv, benches=BENCHES, program="pitch_ribbon.post"):
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](Path(folder))
    except (waveform.WaveformError, measure.MeasureError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
