"""The electrode range: cint and start for each code and series resistance, and the loop's behaviour over it.

The loop gain falls as 1/(Rs + Ron + 1/G) and as 1/(1 + cint), so the host keeps it in a window by its choice of
cint. The table takes, at each code and Rs, the smallest cint whose loop gain at tt is at most GAIN_CEILING, and
start = ceil(V / rail step) for the electrode voltage V that the code's current needs. check() runs the table on the
model at one corner.

`python3 -m pitch_ribbon.electrode table RUN NAME` writes doc/electrode_range.csv from the snr bench's block deck at
tt in the sign-off run folder RUN (build/signoff/pitch_ribbon/spec), naming the run NAME in its first line.
"""

import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, model, waveform

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "electrode_range.csv"
SERIES_RESISTANCES = (300, 400, 500, 650, 800, 1000, 1200, 1500, 1800)
CODES = (1, 2, 4, 8, 16, 32, 48, 63)
DOUBLE_LAYERS = (1e-6, 10e-6)
# a loop of gain g can hold a period-2 orbit between levels d apart for 2(d - 1)/d < g < 2(d + 1)/d, so a gain
# below 4/3 at every corner rules out a steady three-level swing; 1.08 at tt is 1.31 at ff_hot
GAIN_CEILING = 1.08
UNIT_CURRENT = 31.25e-6
CYCLES = 64


def entry_loop(loop, code, series_resistance, cint=0, double_layer=1e-6):
    """The loop at code and Rs, from a loop at code 63 and cint 0."""
    return replace(loop, conductance=loop.conductance * code / 63, series_resistance=float(series_resistance),
                   cint=loop.cint * (1 + cint), double_layer=double_layer)


def table(loop):
    """(code, Rs, cint, start, loop gain) for every entry, from the tt loop at code 63 and cint 0."""
    rows = []
    for code in CODES:
        for series_resistance in SERIES_RESISTANCES:
            bare = entry_loop(loop, code, series_resistance)
            cint = model.choose_cint(model.loop_gain(bare), GAIN_CEILING)
            start = model.choose_start(bare, loop.vref * bare.conductance)
            rows.append((code, series_resistance, cint, start, model.loop_gain(entry_loop(loop, code, series_resistance, cint))))
    return rows


def staircase(vref, cycles_a_step=4):
    steps = vref * np.concatenate([np.arange(1, 9), np.arange(7, -1, -1)]) / 8
    return np.repeat(steps, cycles_a_step)


def raised_cosine(vref, cycles=128):
    return vref / 2 * (1 - np.cos(2 * np.pi * np.arange(2 * cycles) / cycles))


def check(loop, rows):
    """Loop gain, swing count and sense peak over the table at the corner of loop (code 63, cint 0).

    The swing count is the largest over every start (1 to 6) and three references: constant, a raised cosine from
    0 to 2 vref and a staircase of 16 steps. The sense peak takes the table's own start and the constant reference.
    """
    gains, counts, peaks = [], [], []
    for code, series_resistance, cint, start, _ in rows:
        for double_layer in DOUBLE_LAYERS:
            entry = entry_loop(loop, code, series_resistance, cint, double_layer)
            gains.append(model.loop_gain(entry))
            for reference in (np.full(CYCLES, loop.vref), raised_cosine(loop.vref), staircase(loop.vref)):
                for first in range(1, model.LEVELS):
                    record = model.run(entry, reference.size, start=first, vref=reference)
                    counts.append(model.swing_count(record.levels).max(initial=0))
            record = model.run(entry, CYCLES, start=start)
            peaks.append(model.sense_peaks(entry, record).max())
    return {
        "range_gain_min": float(min(gains)),
        "range_gain_max": float(max(gains)),
        "range_swing_count": float(max(counts)),
        "range_sense_peak_v": float(max(peaks)),
    }


def read_table(path=TABLE):
    """The committed table's rows, as table() gives them."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise measure.MeasureError(f"the electrode table cannot be read: {error}") from None
    rows = []
    for record in csv.DictReader(lines):
        try:
            rows.append((int(record["code"]), float(record["rs_ohm"]), int(record["cint"]), int(record["start"]),
                         float(record["loop_gain_tt"])))
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError(f"an electrode table row does not parse: {record}") from None
    if len(rows) != len(CODES) * len(SERIES_RESISTANCES):
        raise measure.MeasureError(f"the electrode table has {len(rows)} rows, not {len(CODES) * len(SERIES_RESISTANCES)}")
    return rows


def write_table(run, name):
    from . import loop_bench

    blocks = loop_bench.block_figures(waveform.read(Path(run) / "snr" / "tt" / "model_blocks.dat"))
    loop = loop_bench.model_loop(blocks, blocks["full_scale_conductance"], 4.5)
    lines = [f"# generated by python3 -m pitch_ribbon.electrode table from the snr bench's block deck at tt, {name}",
             "code,rs_ohm,cint,start,loop_gain_tt"]
    lines += [f"{code},{rs:.0f},{cint},{start},{gain:.3f}" for code, rs, cint, start, gain in table(loop)]
    TABLE.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "table":
        print("usage: python3 -m pitch_ribbon.electrode table RUN NAME", file=sys.stderr)
        sys.exit(2)
    write_table(sys.argv[2], sys.argv[3])
