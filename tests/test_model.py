from dataclasses import replace

import numpy as np
import pytest

from pitch_ribbon import model

UNIT = 1 / 6400


def loop(code=32, cint=1, **changes):
    return model.Loop(conductance=code * UNIT, cint=(1 + cint) * 0.65e-12, switch_resistance=(40.0,) * 7, **changes)


def test_average_lands_on_vref_times_g():
    record = model.run(loop(), 100, start=3)
    assert record.average() == pytest.approx(0.2 * 32 * UNIT, rel=0.01)
    assert set(record.levels) <= {2, 3}


def test_more_reference_gives_more_current():
    low = model.run(loop(), 200, start=3, vref=0.18).average()
    high = model.run(loop(), 200, start=3, vref=0.22).average()
    assert high / low == pytest.approx(0.22 / 0.18, rel=0.02)


def test_offset_adds_like_reference():
    plain = model.run(loop(), 400, start=3).average()
    shifted = model.run(loop(offset=2e-3), 400, start=3).average()
    assert shifted / plain == pytest.approx(1.01, abs=0.003)


def test_loop_gain_near_one_at_bench_settings():
    assert model.loop_gain(loop(code=63, cint=0)) == pytest.approx(1.0, abs=0.05)
    assert model.loop_gain(loop(code=1, cint=14)) == pytest.approx(1.0, abs=0.05)
    assert model.loop_gain(loop(code=32, cint=0)) == pytest.approx(2 * model.loop_gain(loop(code=32, cint=1)), rel=1e-9)


def test_vstart_half_a_step_below_threshold():
    assert loop().vstart(1) == pytest.approx(0.525)
    assert loop().vstart(6) == pytest.approx(1.275)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        model.Loop(conductance=UNIT, cint=1e-12, thresholds=(0.6, 0.5, 0.9, 1.05, 1.2, 1.35))
    with pytest.raises(ValueError):
        model.Loop(conductance=UNIT, cint=1e-12, switch_resistance=(40.0,) * 6)


def test_spectrum_snr_of_a_known_tone_pair():
    samples = np.arange(8192)
    signal = np.sin(2 * np.pi * 16 * samples / 8192) + 0.01 * np.sin(2 * np.pi * 30 * samples / 8192)
    assert model.spectrum_snr(signal, 500e-9, 16, 10e3) == pytest.approx(40.0, abs=1e-6)
    # a tone above the band is not noise
    signal = np.sin(2 * np.pi * 16 * samples / 8192) + 0.01 * np.sin(2 * np.pi * 60 * samples / 8192)
    assert model.spectrum_snr(signal, 500e-9, 16, 10e3) == float("inf")


def test_sine_snr_falls_with_a_quarter_capacitor():
    good = model.sine_snr(loop(code=63, cint=0))
    bad = model.sine_snr(replace(loop(code=63, cint=0), cint=0.65e-12 / 4))
    assert good > 50
    assert bad < good - 6
