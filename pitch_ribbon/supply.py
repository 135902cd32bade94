"""Figures of the rail multiplexer's supply-order and enable benches, from the waveforms that their decks write.

Run after a deck as `python3 -m pitch_ribbon.supply BENCH`, in the project's root, with SIGNOFF_DIR set to the
run's folder. Each figure is printed as `name = value`.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, post, waveform

RAILS = range(7)
CODE_BITS = range(6)


def between_rails(record):
    """Current that flows from one rail into another through the multiplexer, at each time point.

    Each rail's pin current is positive out of the rail. Whatever leaves the rails and also returns into them
    went from rail to rail, so the smaller of the two sums is that current; the rest went into the electrode.
    """
    currents = np.array([record[f"i(virail{k})"] for k in RAILS])
    delivered = np.clip(currents, 0, None).sum(axis=0)
    returned = np.clip(-currents, 0, None).sum(axis=0)
    return np.minimum(delivered, returned)


def peak(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(value[inside].max())


def rail0_reached(record, after):
    """First time after the given one at which stim falls through half a rail step and stays below it."""
    time, stim = record.time, record["v(stim)"]
    level = float(record["v(rail6)"].max()) / 12
    if level <= 0:
        raise measure.MeasureError("rail6 never rises")
    if stim[-1] >= level:
        raise measure.MeasureError(f"stim ends at {stim[-1]:.3g} V, off rail0")
    falls = measure.crossings(time, stim, level, "fall")
    falls = falls[falls >= after]
    if falls.size:
        return float(falls[-1])
    if np.interp(after, time, stim) < level:
        return after
    raise measure.MeasureError(f"stim does not fall to rail0 after {after:g} s")


def conductance_opens(record, after, level):
    """First time after the given one at which a code_q bit that was high falls, or None if none falls."""
    time = record.time
    opens = []
    for k in CODE_BITS:
        bit = record[f"v(code_q{k})"]
        if np.interp(after, time, bit) > level:
            falls = measure.crossings(time, bit, level, "fall")
            falls = falls[falls >= after]
            if falls.size:
                opens.append(falls[0])
    return min(opens) if opens else None


def _level(record):
    return float(record["v(vdd)"].max()) / 2


def enable(folder):
    """Enable dropped mid-pulse: stim must reach rail0 before the sense conductance opens."""
    record = waveform.read(folder / "mux_enable.dat")
    time, level = record.time, _level(record)
    drive = measure.first_crossing(time, record["v(drive)"], level, "rise")
    dropped = measure.first_crossing(time, record["v(enable)"], level, "fall", after=drive)
    rail0 = rail0_reached(record, dropped)
    opens = conductance_opens(record, dropped, level)
    # a conductance that never opens is kept to the record's end, which the margin then reports
    kept = time[-1] if opens is None else opens
    return {
        "sense_peak_v": peak(time, record["v(sense)"], drive, time[-1]),
        "between_ua": peak(time, between_rails(record), time[0], time[-1]) * 1e6,
        "rail0_ns": (rail0 - dropped) * 1e9,
        "g_open_margin_ns": (kept - rail0) * 1e9,
    }


def supply_edges(record, level, first, second):
    """Times at which vdd and vgate come up, checked to be in the order that the bench names."""
    time = record.time
    edges = {
        "vdd": measure.first_crossing(time, record["v(vdd)"], level, "rise"),
        "vgate": measure.first_crossing(time, record["v(vgate)"], float(record["v(vgate)"].max()) / 2, "rise"),
    }
    if edges[first] >= edges[second]:
        raise measure.MeasureError(f"{first} does not come up before {second}")
    return edges


def vgate_first(folder):
    """vgate and the rails up before vdd, then vdd lost mid-pulse on rail 6."""
    record = waveform.read(folder / "mux_vgate_first.dat")
    time, level = record.time, _level(record)
    supply_edges(record, level, "vgate", "vdd")
    drive = measure.first_crossing(time, record["v(drive)"], level, "rise")
    lost = measure.first_crossing(time, record["v(vdd)"], 0.95 * float(record["v(vdd)"].max()), "fall", after=drive)
    rail0 = rail0_reached(record, lost)
    between = between_rails(record)
    return {
        "powerup_sense_peak_v": peak(time, record["v(sense)"], time[0], drive),
        "powerup_between_ua": peak(time, between, time[0], drive) * 1e6,
        "loss_sense_peak_v": peak(time, record["v(sense)"], lost, time[-1]),
        "loss_between_ua": peak(time, between, lost, time[-1]) * 1e6,
        "loss_rail0_us": (rail0 - lost) * 1e6,
    }


def vdd_first(folder):
    """vdd up before vgate and the rails, then one pulse on rail 6."""
    record = waveform.read(folder / "mux_vdd_first.dat")
    time, level = record.time, _level(record)
    supply_edges(record, level, "vdd", "vgate")
    drive = measure.first_crossing(time, record["v(drive)"], level, "rise")
    between = between_rails(record)
    return {
        "powerup_sense_peak_v": peak(time, record["v(sense)"], time[0], drive),
        "powerup_between_ua": peak(time, between, time[0], drive) * 1e6,
        "sense_peak_v": peak(time, record["v(sense)"], time[0], time[-1]),
        "between_ua": peak(time, between, time[0], time[-1]) * 1e6,
    }


def supply_falls(record, first, second):
    """Times at which the rails (rail6) and vgate begin to go down, through 99% of their level, checked to be in the
    order that the run names. A supply that never goes down falls at infinity."""
    time = record.time
    falls = {}
    for name, signal in (("rails", "v(rail6)"), ("vgate", "v(vgate)")):
        value = record[signal]
        found = measure.crossings(time, value, 0.99 * float(value.max()), "fall")
        falls[name] = float(found[-1]) if found.size else np.inf
    if not falls[first] < falls[second]:
        raise measure.MeasureError(f"{first} must go down before {second}")
    return falls


def power_down_figures(record, first, second, step):
    """Currents and sense peak from the first supply going down to the record's end, with stim on the given rail
    until then."""
    time = record.time
    down = min(supply_falls(record, first, second).values())
    top = float(record["v(rail6)"].max())
    if top <= 0:
        raise measure.MeasureError("rail6 never rises")
    drive = measure.first_crossing(time, record["v(drive)"], _level(record), "rise")
    stim = np.interp(down, time, record["v(stim)"])
    if not drive < down or abs(stim - step * top / 6) > top / 12:
        raise measure.MeasureError(f"stim is not on rail {step} when the supplies go down")
    # i(vivgate) is positive into the multiplexer, so current into the pin is its negative, and zero when none flows
    into_vgate = np.clip(-record["i(vivgate)"], 0, None)
    return {
        "between_ua": peak(time, between_rails(record), down, time[-1]) * 1e6,
        "into_vgate_ua": peak(time, into_vgate, down, time[-1]) * 1e6,
        "sense_peak_v": peak(time, record["v(sense)"], down, time[-1]),
    }


def power_down(folder):
    """Mid-pulse on rail 3, the rails go down before vgate, as the part requires. A second run takes vgate down
    under live rails, which the part forbids."""
    runs = (("down", "mux_power_down", "rails", "vgate"), ("loss", "mux_vgate_loss", "vgate", "rails"))
    figures = {}
    for prefix, name, first, second in runs:
        record = waveform.read(folder / f"{name}.dat")
        if prefix == "down" and np.any(record["v(rail6)"] > record["v(vgate)"] + 0.05):
            raise measure.MeasureError("rail6 rises above vgate")
        for figure, value in power_down_figures(record, first, second, 3).items():
            figures[f"{prefix}_{figure}"] = value
    return figures


BENCHES = {
    "mux_enable": enable,
    "mux_vgate_first": vgate_first,
    "mux_vdd_first": vdd_first,
    "mux_power_down": power_down,
}


def main(argv):
    return post.main(argv, BENCHES, "pitch_ribbon.supply")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
