"""Figures of the whole-channel benches, taken from the waveforms that their decks write.

Run after a deck as `python3 -m pitch_ribbon.post BENCH`, in the project's root, with SIGNOFF_DIR set to the
run's folder. Each figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

from . import measure, waveform

RAILS = range(1, 7)


def _level(record):
    return float(record["v(vdd)"][-1]) / 2


def pulse_current(record, cycles):
    """Average electrode current over the pulse's cycles, and its target vref x G from the twin conductance."""
    start, stop = measure.pulse_window(record.time, record["v(clk)"], record["v(xdut.drive)"], _level(record), cycles)
    current = measure.average(record.time, record["i(vielectrode)"], start, stop)
    conductance = -measure.average(record.time, record["i(vtwin)"], start, stop) / 0.2
    reference = measure.average(record.time, record["v(vref)"], start, stop)
    return start, stop, current, reference * conductance


def loop(folder):
    record = waveform.read(folder / "loop.dat")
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
    }


def steady_code(name, cycles):
    def bench(folder):
        record = waveform.read(folder / f"{name}.dat")
        start, stop, current, target = pulse_current(record, cycles)
        inside = (record.time >= start) & (record.time <= stop)
        return {
            "current_ua": current * 1e6,
            "target_ua": target * 1e6,
            "error_pct": measure.error_pct(current, target),
            "sense_peak_v": float(record["v(sense)"][inside].max()),
        }
    return bench


def offset_after(record, enable_rise):
    """Input offset from the slope of out with sense 2 mV above and then 2 mV below vref, in the pulse after enable."""
    time, level = record.time, _level(record)
    pulse = measure.first_crossing(time, record["v(pulse)"], level, "rise", after=enable_rise)
    release = measure.first_crossing(time, record["v(hold)"], level, "fall", after=pulse)
    step = measure.first_crossing(time, record["v(sense)"], 0.2, "fall", after=release + 1e-6)
    end = measure.first_crossing(time, record["v(pulse)"], level, "fall", after=step)
    windows = [(release + 0.3e-6, step - 0.1e-6), (step + 0.3e-6, end - 0.1e-6)]
    difference = record["v(sense)"] - record["v(vref)"]
    levels = [measure.average(time, difference, *window) for window in windows]
    slopes = [measure.slope(time, record["v(out)"], *window) for window in windows]
    return measure.zero_slope_offset(levels, slopes)


def calibration(folder):
    record = waveform.read(folder / "calibration.dat")
    time, level = record.time, _level(record)
    enables = measure.crossings(time, record["v(enable)"], level, "rise")
    if enables.size != 2:
        raise measure.MeasureError(f"expected two enable edges, found {enables.size}")
    ready = measure.first_crossing(time, record["v(ready)"], level, "rise", after=enables[1])
    return {
        "offset_raw_mv": offset_after(record, enables[0]) * 1e3,
        "offset_mv": offset_after(record, enables[1]) * 1e3,
        "cal_time_us": (ready - enables[1]) * 1e6,
    }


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
    start = measure.first_crossing(time, record["v(pulse)"], level, "rise")
    inside = time >= start
    if not inside.any():
        raise measure.MeasureError("the record ends before the pulse")
    return {
        "sense_peak_v": float(record["v(sense)"][inside].max()),
        "stim_peak_v": float(record["v(stim)"][inside].max()),
        "drive_rises": float(measure.crossings(time, record["v(xdut.drive)"], level, "rise").size),
    }


BENCHES = {
    "code0": code0,
    "sequencer_power": sequencer_power,
    "calibration": calibration,
    "loop": loop,
    "full_scale": steady_code("full_scale", 100),
    "code1": steady_code("code1", 500),
    "code2": steady_code("code2", 500),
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
