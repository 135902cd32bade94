import shutil

import numpy as np
import pytest

from pitch_ribbon import loop_bench, measure, waveform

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
    figures = loop_bench.block_figures(block_record(), 1.8)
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
    assert loop_bench.block_figures(busy, 1.8)["full_scale_conductance"] == pytest.approx(63 / 6400, rel=1e-6)


def test_block_figures_offset_sign():
    assert loop_bench.block_figures(block_record(offset=-0.5e-3), 1.8)["offset"] == pytest.approx(-0.5e-3, abs=1e-6)


def test_taps_out_of_order_fail():
    with pytest.raises(measure.MeasureError):
        loop_bench.block_figures(block_record(taps=[0.525, 0.675, 0.6, 0.975, 1.125, 1.275]), 1.8)


def test_integrator_of_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.block_figures(block_record(r2_cint=-0.26e-6), 1.8)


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
