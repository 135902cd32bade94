import shutil

import numpy as np
import pytest

from pitch_ribbon import loop_bench, measure, model, waveform

TIME = np.arange(0, 23e-6, 10e-9)
TAP_TIMES = (5.9e-6, 7.9e-6, 9.9e-6, 11.9e-6, 13.9e-6, 15.9e-6)
LEVEL_TIMES = (4.9e-6, 6.9e-6, 8.9e-6, 10.9e-6, 12.9e-6, 14.9e-6, 15.9e-6)


def block_record(offset=0.3e-3, r2_cint=0.26e-6, ron=(40, 41, 42, 43, 44, 45, 46), taps=None):
    taps = taps or [0.525 + 0.15 * k for k in range(6)]
    vstart = np.interp(TIME, [0, *[at - 1.9e-6 for at in TAP_TIMES], 23e-6], [taps[0], *taps, taps[-1]])
    vstart = np.select([TIME < at for at in (6e-6, 8e-6, 10e-6, 12e-6, 14e-6)], taps[:5], taps[5])
    signals = {"v(vstart)": vstart, "i(vfull)": np.full_like(TIME, -0.2 * 63 / 6400)}
    level = np.searchsorted(np.array([3e-6, 5e-6, 7e-6, 9e-6, 11e-6, 13e-6, 15e-6]), TIME, side="right") - 1
    stim = np.zeros_like(TIME)
    for k in range(7):
        signals[f"v(rail{k})"] = np.full_like(TIME, 0.75 * k)
        drop = ron[k] * 1e-3
        stim = np.where(level == k, 0.75 * k + (drop if k == 0 else -drop), stim)
    signals["v(stim)"] = stim
    sense = np.where(TIME < 17e-6, 0.2, np.where(TIME < 20e-6, 0.202, 0.198))
    rate = np.where(TIME > 17e-6, -(sense - 0.2 - offset) / r2_cint, 0.0)
    out = 0.9 + np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(TIME))))
    signals.update({"v(out)": out, "v(sense)": sense, "v(vref)": np.full_like(TIME, 0.2)})
    return waveform.Waveform(TIME, signals)


def test_block_figures_known_answers():
    figures = loop_bench.block_figures(block_record())
    assert figures["thresholds"] == pytest.approx([0.6 + 0.15 * k for k in range(6)], abs=1e-9)
    assert figures["switch_resistance"] == pytest.approx([40, 41, 42, 43, 44, 45, 46], rel=1e-6)
    assert figures["r2_cint"] == pytest.approx(0.26e-6, rel=1e-3)
    assert figures["offset"] == pytest.approx(0.3e-3, abs=1e-6)
    assert figures["full_scale_conductance"] == pytest.approx(63 / 6400)


def test_full_scale_conductance_is_a_settled_time_average():
    record = block_record()
    current = record["i(vfull)"]
    # vdd's ramp in the first microsecond, then a burst of closely spaced samples at the settled value
    current[TIME < 1e-6] *= TIME[TIME < 1e-6] / 1e-6
    time = np.concatenate((TIME[TIME < 1e-6], np.linspace(1e-6, 23e-6, 20000)))
    signals = {name: np.interp(time, TIME, value) for name, value in record.signals.items()}
    signals["i(vfull)"] = np.interp(time, TIME, current)
    busy = waveform.Waveform(time, signals)
    assert loop_bench.block_figures(busy)["full_scale_conductance"] == pytest.approx(63 / 6400, rel=1e-6)


def test_full_scale_conductance_ignores_where_samples_crowd():
    # a 10 % ripple at the clock rate on i(vfull), sampled every 2 ns while high and every 50 ns while low
    period = 500e-9
    high = np.append(np.arange(0, 249e-9, 2e-9), 249e-9)
    low = np.append(np.arange(250e-9, 499e-9, 50e-9), 499e-9)
    starts = np.arange(46) * period
    time = np.append((starts[:, None] + np.concatenate((high, low))).ravel(), 46 * period)
    ripple = np.append(np.tile(np.concatenate((np.full(high.size, 1.1), np.full(low.size, 0.9))), 46), 1.1)
    record = block_record()
    signals = {name: np.interp(time, TIME, value) for name, value in record.signals.items()}
    signals["i(vfull)"] = -0.2 * 63 / 6400 * ripple
    figures = loop_bench.block_figures(waveform.Waveform(time, signals))
    assert figures["full_scale_conductance"] == pytest.approx(63 / 6400, rel=1e-6)


def test_block_figures_offset_sign():
    assert loop_bench.block_figures(block_record(offset=-0.5e-3))["offset"] == pytest.approx(-0.5e-3, abs=1e-6)


def test_taps_out_of_order_fail():
    with pytest.raises(measure.MeasureError):
        loop_bench.block_figures(block_record(taps=[0.525, 0.675, 0.6, 0.975, 1.125, 1.275]))


def test_integrator_of_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.block_figures(block_record(r2_cint=-0.26e-6))


def project_copy(tmp_path):
    """The decks and cells in a scratch root, with a stand-in for the compiled sequencer, so no build is needed."""
    root = tmp_path / "root"
    for folder in ("benches", "cells"):
        shutil.copytree(loop_bench.ROOT / folder, root / folder)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "sequencer.vvp").write_text("")
    return root


def test_inline_writes_out_project_includes(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    monkeypatch.setattr(loop_bench, "ROOT", root)
    run = tmp_path / "run"
    run.mkdir()
    text = loop_bench.inline(root / "benches" / "loop.sp", run)
    assert ".subckt pitch_ribbon" in text and ".subckt sequencer_io" in text
    assert 'sim_args=["./sequencer.vvp"]' in text and "$ROOT" not in text
    assert (run / "sequencer.vvp").resolve() == root / "build" / "rtl" / "sequencer.vvp"


def test_inline_needs_the_compiled_sequencer(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('title\n.model m d_cosim simulation="ivlng" sim_args=["$ROOT/build/absent.vvp"]\n')
    with pytest.raises(loop_bench.BenchError):
        loop_bench.inline(deck, tmp_path)


def test_trimmed_amplitude_scales_with_the_conductance():
    assert loop_bench.trimmed_amplitude(loop_bench.FULL_SCALE_TYPICAL) == pytest.approx(0.1)
    assert loop_bench.trimmed_amplitude(loop_bench.FULL_SCALE_TYPICAL * 1.1) == pytest.approx(0.1 / 1.1)
    assert loop_bench.trimmed_amplitude(loop_bench.FULL_SCALE_TYPICAL / 2) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        loop_bench.trimmed_amplitude(0.0)


BLOCKS = {"r2_cint": 0.26e-6, "thresholds": tuple(0.6 + 0.15 * k for k in range(6)),
          "switch_resistance": (40.0, 41.0, 42.0, 43.0, 44.0, 45.0, 46.0), "offset": 0.3e-3}


def test_model_loop_takes_the_block_figures():
    loop = loop_bench.model_loop(BLOCKS, 5e-3, 4.5, vref=0.15)
    assert loop.r2 == 200e3
    assert loop.cint == pytest.approx(1.3e-12, rel=1e-9)
    assert (loop.conductance, loop.rail_top, loop.vref, loop.offset) == (5e-3, 4.5, 0.15, 0.3e-3)
    assert loop.thresholds == BLOCKS["thresholds"]
    assert loop.switch_resistance == BLOCKS["switch_resistance"]


def write(path, record):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *record.signals]) + "\n")
        np.savetxt(stream, np.column_stack([record.time, *record.signals.values()]), fmt="%.9e")


def loop_record(current):
    """The 1 mA pulse at vref 0.2 V with a 5 mS twin, and current drawn from rail 3 while drive is high, then a
    pulse whose clock stops low after 66.25 us, ended by lost at 68 us."""
    time = np.arange(0, 72e-6, 10e-9)
    drive = np.where(((time > 10.003e-6) & (time < 60.003e-6)) | ((time > 64.003e-6) & (time < 68.1e-6)), 1.8, 0.0)
    pulse = np.where(((time > 8e-6) & (time < 60.1e-6)) | ((time > 62e-6) & (time < 67.25e-6)), 1.8, 0.0)
    flowing = np.where(drive > 0, current, 0.0)
    signals = {"v(clk)": np.where(((time % 500e-9) < 250e-9) & (time < 66.5e-6), 1.8, 0.0), "v(xdut.drive)": drive,
               "v(pulse)": pulse, "v(stim)": np.where(drive > 0, 2.2, 0.0), "v(xdut.lost)": np.where(time > 68e-6, 1.8, 0.0),
               "v(fault)": np.where(time > 68.1e-6, 1.8, 0.0), "i(vielectrode)": flowing, "i(virail3)": flowing}
    levels = {"v(vref)": 0.2, "v(vdd)": 1.8, "v(vgate)": 5.0, "v(sense)": 0.2, "i(vtwin)": -1e-3,
              "i(vivdd)": 100e-6, "i(vivgate)": 20e-6}
    levels.update({f"v(rail{k})": 0.75 * k for k in range(1, 7)})
    levels.update({f"i(virail{k})": 0.0 for k in (1, 2, 4, 5, 6)})
    levels.update({f"v(xdut.t{k})": 0.0 for k in range(6)})
    signals.update({name: np.full_like(time, value) for name, value in levels.items()})
    return waveform.Waveform(time, signals)


def sequencer_record():
    time = np.arange(0, 8e-6, 10e-9)
    return waveform.Waveform(time, {"v(clk)": np.where((time % 500e-9) < 250e-9, 1.8, 0.0),
                                    "v(drive)": np.where(time > 1.1e-6, 1.8, 0.0), "v(vdd)": np.full_like(time, 1.8),
                                    "i(vsupply)": np.full_like(time, -50e-6)})


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder that holds the block deck's waveform, with ngspice replaced by a list of the decks asked for."""
    settings = {"SIGNOFF_HEADER": "corner.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
                "SIGNOFF_VTOP": "4.5"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    decks = []

    def start(deck, *args, **kwargs):
        decks.append(deck)
        return deck

    monkeypatch.setattr(loop_bench, "start", start)
    monkeypatch.setattr(loop_bench, "finish", lambda job: "")
    monkeypatch.setattr(loop_bench, "simulate", start)
    write(tmp_path / "model_blocks.dat", block_record())
    return tmp_path, decks


def test_pulse_figures(bench, monkeypatch):
    folder, decks = bench
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    write(folder / "loop.dat", loop_record(1.25e-3))
    write(folder / "sequencer_power.dat", sequencer_record())
    figures = loop_bench.pulse(folder)
    assert decks == ["benches/model_blocks.sp", "benches/sequencer_power.sp", "benches/loop.sp"]
    assert figures["current_ma"] == pytest.approx(1.25, rel=1e-3)
    # the model lands on its 1 mA target, 20 % below the transistors
    assert figures["model_current_ma"] == pytest.approx(1.0, rel=0.01)
    error = 100 * (figures["model_current_ma"] - figures["current_ma"]) / figures["current_ma"]
    assert figures["model_error_pct"] == pytest.approx(error, rel=1e-9)
    assert figures["model_error_pct"] == pytest.approx(-20.0, abs=1.0)
    assert figures["analog_power_mw"] == pytest.approx(0.18, rel=1e-6)
    assert figures["sequencer_power_mw"] == pytest.approx(0.09, rel=1e-6)
    assert figures["control_power_mw"] == pytest.approx(0.27, rel=1e-6)
    assert figures["model_offset_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["model_r2_cint_us"] == pytest.approx(0.26, rel=1e-3)
    assert [figures[f"model_ron{k}"] for k in range(7)] == pytest.approx(BLOCKS["switch_resistance"], rel=1e-6)


def test_pulse_leaves_control_power_to_tt(bench, monkeypatch):
    folder, decks = bench
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    write(folder / "loop.dat", loop_record(1e-3))
    figures = loop_bench.pulse(folder)
    assert decks == ["benches/model_blocks.sp", "benches/loop.sp"]
    assert "control_power_mw" not in figures and "sequencer_power_mw" not in figures


def test_snr_runs_the_model_at_the_measured_full_scale(bench):
    folder, decks = bench
    figures = loop_bench.snr(folder)
    assert decks == ["benches/model_blocks.sp"]
    assert figures["full_scale_ms"] == pytest.approx(63 / 6.4, rel=1e-6)
    assert figures["r2_cint_us"] == pytest.approx(0.26, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-3)
    # 6400/63 ohm of sense in series with 1.8 kohm and the 43 ohm mean switch, one rail step against a 0.15 V step
    r1 = 6400 / 63
    gain = 500e-9 * 4.5 / 6 * r1 / (r1 + 1800 + 43) / (0.26e-6 * 0.15)
    assert figures["loop_gain"] == pytest.approx(gain, rel=2e-3)
    blocks = loop_bench.block_figures(block_record())
    conductance = blocks["full_scale_conductance"]
    loop = model.Loop(conductance=conductance, cint=blocks["r2_cint"] / 200e3, thresholds=blocks["thresholds"],
                      switch_resistance=blocks["switch_resistance"], offset=blocks["offset"])
    trimmed = 0.1 * loop_bench.FULL_SCALE_TYPICAL / conductance
    assert figures["snr_db"] == pytest.approx(model.sine_snr(loop, amplitude=trimmed), rel=1e-6)
    assert figures["snr_untrimmed_db"] == pytest.approx(model.sine_snr(loop), rel=1e-6)
