"""The 1 mA pulse on transistors, the block decks that give the loop model its parameters, and the model.

A command bench: it runs at each corner with SIGNOFF_HEADER (models, temperature, parameters) and
SIGNOFF_NETLIST (the cells), works in SIGNOFF_DIR, and prints every figure as `name = value`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post, waveform

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""(?im)^\.include\s+['"]?([^'"\s]+)['"]?\s*$""")
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')


class BenchError(RuntimeError):
    """A simulation failed or wrote nothing."""


def inline(path, folder):
    """A deck's project includes written out in place, and the co-simulation file linked into the run folder."""
    text = path.read_text()

    def include(match):
        name = Path(match[1])
        if not name.is_absolute():
            name = (path.parent / name).resolve()
        body = inline(name, folder)
        return f"* from {name.relative_to(ROOT)}\n{body}"

    def cosim(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise BenchError(f"{target} is missing: run make rtl first")
        link = folder / target.name
        link.unlink(missing_ok=True)
        link.symlink_to(target)
        return f'sim_args=["./{target.name}"]'

    return COSIM.sub(cosim, INCLUDE.sub(include, text))


def simulate(deck, folder, header, netlist):
    """Run a project deck with the corner's header and cells, and return its log."""
    body = inline(ROOT / deck, folder).split("\n", 1)[1]
    name = Path(deck).stem
    text = f"* {name} for the loop bench\n.include {header}\n.include {netlist}\n{body}"
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {deck}: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def block_figures(record, vdd):
    """Thresholds, switch resistances, integration rate and offset from the block deck's waveform."""
    time, value = record.time, record["v(vstart)"]
    taps = [float(np.interp(at, time, value)) for at in (5.9e-6, 7.9e-6, 9.9e-6, 11.9e-6, 13.9e-6, 15.9e-6)]
    if np.any(np.diff(taps) <= 0):
        raise measure.MeasureError(f"the vstart taps do not rise with start: {taps}")
    step = (taps[-1] - taps[0]) / 5
    thresholds = tuple(tap + step / 2 for tap in taps)
    resistance = []
    for level, at in enumerate((4.9e-6, 6.9e-6, 8.9e-6, 10.9e-6, 12.9e-6, 14.9e-6, 15.9e-6)):
        drop = abs(np.interp(at, time, record[f"v(rail{level})"]) - np.interp(at, time, record["v(stim)"]))
        resistance.append(float(drop / 1e-3))
    windows = [(16.3e-6, 18.9e-6), (19.3e-6, 21.9e-6)]
    difference = record["v(sense)"] - record["v(vref)"]
    levels = [measure.average(time, difference, *window) for window in windows]
    slopes = [measure.slope(time, record["v(out)"], *window) for window in windows]
    rate = -(slopes[1] - slopes[0]) / (levels[1] - levels[0])
    if rate <= 0:
        raise measure.MeasureError("the integrator output does not fall as sense rises")
    return {
        "thresholds": thresholds,
        "switch_resistance": tuple(resistance),
        "r2_cint": 1 / rate,
        "offset": measure.zero_slope_offset(levels, slopes),
    }


def model_pulse(blocks, channel, vtop, cycles=100, start=3):
    loop = model.Loop(conductance=channel["conductance"], cint=blocks["r2_cint"] / 200e3, r2=200e3,
                      thresholds=blocks["thresholds"], switch_resistance=blocks["switch_resistance"],
                      rail_top=vtop, vref=channel["vref"], offset=blocks["offset"])
    return model.run(loop, cycles, start=start)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vtop = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTOP"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        simulate("benches/model_blocks.sp", folder, header, netlist)
        blocks = block_figures(waveform.read(folder / "model_blocks.dat"), vdd)
        simulate("benches/loop.sp", folder, header, netlist)
        figures = post.loop(folder)
        record = waveform.read(folder / "loop.dat")
        start, stop, current, target = post.pulse_current(record, 100)
        channel = {"conductance": target / measure.average(record.time, record["v(vref)"], start, stop),
                   "vref": measure.average(record.time, record["v(vref)"], start, stop)}
        predicted = model_pulse(blocks, channel, vtop).average()
    except (BenchError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["model_current_ma"] = predicted * 1e3
    figures["model_error_pct"] = measure.error_pct(predicted, current)
    figures["model_offset_mv"] = blocks["offset"] * 1e3
    figures["model_r2_cint_us"] = blocks["r2_cint"] * 1e6
    for level, resistance in enumerate(blocks["switch_resistance"]):
        figures[f"model_ron{level}"] = resistance
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
