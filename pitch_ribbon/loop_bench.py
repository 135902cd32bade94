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

from . import electrode, measure, model, post, waveform

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""(?im)^\.include\s+['"]?([^'"\s]+)['"]?\s*$""")
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
SETTLED = 3e-6
# sense.g63_ms at tt in the sign-off run of commit 832626b, the value that the test trim aims every part at
FULL_SCALE_TYPICAL = 9.844e-3
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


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

    return INCLUDE.sub(include, COSIM.sub(cosim, text).replace("$ROOT", str(ROOT)))


def start(deck, folder, header, netlist, params=""):
    """Start a project deck with the corner's header and cells. params go after the deck's own."""
    body = inline(ROOT / deck, folder).split("\n", 1)[1]
    if params:
        body = body.replace("\n.control", f"\n.param {params}\n.control", 1)
    # signoff supplies kit standard cells to decks, not to commands, so they are read here
    cells = f".include {KIT_CELLS}\n" if re.search(r"(?im)^x.*\bsky130_fd_sc_hd__\w+\s*$", body) else ""
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(f"* {name} for the loop bench\n.include {header}\n.include {netlist}\n{cells}{body}")
    log = open(folder / f"{name}.log", "w")
    return name, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(job):
    """Wait for a deck started by start, and return its log."""
    name, log, process = job
    code = process.wait()
    log.close()
    text = Path(log.name).read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if code or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or ['exit code %d' % code])[0]}")
    return text


def simulate(deck, folder, header, netlist, params=""):
    return finish(start(deck, folder, header, netlist, params))


def block_figures(record):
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
    windows = [(17.3e-6, 19.9e-6), (20.3e-6, 22.9e-6)]
    difference = record["v(sense)"] - record["v(vref)"]
    levels = [measure.average(time, difference, *window) for window in windows]
    slopes = [measure.slope(time, record["v(out)"], *window) for window in windows]
    rate = -(slopes[1] - slopes[0]) / (levels[1] - levels[0])
    if rate <= 0:
        raise measure.MeasureError("the integrator output does not fall as sense rises")
    # the samples are unevenly spaced and start on vdd's ramp, so take a time average once settled
    full_scale = -measure.average(time, record["i(vfull)"], SETTLED, time[-1]) / 0.2
    return {
        "full_scale_conductance": full_scale,
        "thresholds": thresholds,
        "switch_resistance": tuple(resistance),
        "r2_cint": 1 / rate,
        "offset": measure.zero_slope_offset(levels, slopes),
    }


def model_loop(blocks, conductance, vtop, vref=0.2):
    return model.Loop(conductance=conductance, cint=blocks["r2_cint"] / 200e3, r2=200e3,
                      thresholds=blocks["thresholds"], switch_resistance=blocks["switch_resistance"],
                      rail_top=vtop, vref=vref, offset=blocks["offset"])


def trimmed_amplitude(conductance, amplitude=0.1):
    """The sine's vref amplitude on a part whose G spread was trimmed at test through vref."""
    if conductance <= 0:
        raise measure.MeasureError("the full-scale conductance must be positive")
    return amplitude * FULL_SCALE_TYPICAL / conductance


def snr(folder):
    """SNR of the 0 to 1.97 mA sine on the model, with every parameter from the block deck at cint 0, and the
    electrode table's loop gain, swings and sense peak at the same corner."""
    header, netlist, vtop = environment()
    rows = electrode.read_table()
    simulate("benches/model_blocks.sp", folder, header, netlist, params="cint_code=0 start_level=1")
    blocks = block_figures(waveform.read(folder / "model_blocks.dat"))
    conductance = blocks["full_scale_conductance"]
    loop = model_loop(blocks, conductance, vtop)
    return {
        **electrode.check(loop, rows),
        "snr_db": model.sine_snr(loop, amplitude=trimmed_amplitude(conductance)),
        "snr_untrimmed_db": model.sine_snr(loop),
        "full_scale_ms": conductance * 1e3,
        "loop_gain": model.loop_gain(loop),
        "r2_cint_us": blocks["r2_cint"] * 1e6,
        "offset_mv": blocks["offset"] * 1e3,
    }


def environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VTOP"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def pulse(folder):
    """The 1 mA pulse on transistors, and the model's current for the same pulse."""
    header, netlist, vtop = environment()
    simulate("benches/model_blocks.sp", folder, header, netlist, params="cint_code=1 start_level=3")
    blocks = block_figures(waveform.read(folder / "model_blocks.dat"))
    # the gate-level sequencer runs beside the channel deck, and control power is judged at tt alone
    gates = start("benches/sequencer_power.sp", folder, header, netlist) if os.environ.get("SIGNOFF_CORNER") == "tt" else None
    simulate("benches/loop.sp", folder, header, netlist)
    figures = post.loop(folder)
    if gates:
        finish(gates)
        figures["sequencer_power_mw"] = post.sequencer_power(folder)["power_uw"] * 1e-3
        figures["control_power_mw"] = figures["analog_power_mw"] + figures["sequencer_power_mw"]
    record = waveform.read(folder / "loop.dat")
    begin, end, current, target = post.pulse_current(record, 100)
    vref = measure.average(record.time, record["v(vref)"], begin, end)
    predicted = model.run(model_loop(blocks, target / vref, vtop, vref), 100, start=3).average()
    figures["model_current_ma"] = predicted * 1e3
    figures["model_error_pct"] = measure.error_pct(predicted, current)
    figures["model_offset_mv"] = blocks["offset"] * 1e3
    figures["model_r2_cint_us"] = blocks["r2_cint"] * 1e6
    for level, resistance in enumerate(blocks["switch_resistance"]):
        figures[f"model_ron{level}"] = resistance
    return figures


BENCHES = {"loop": pulse, "snr": snr}


if __name__ == "__main__":
    sys.exit(post.main(sys.argv, BENCHES, "pitch_ribbon.loop_bench"))
