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


def test_swing_count_follows_alternating_large_steps():
    assert list(model.swing_count([5, 0, 4, 0])) == [1, 2, 3]
    assert list(model.swing_count([0, 4, 0, 3, 6])) == [1, 2, 3, 1]
    assert list(model.swing_count([3, 1, 3, 1, 3])) == [0, 0, 0, 0]
    assert list(model.swing_count([0, 4, 0, 0, 4, 0])) == [1, 2, 0, 1, 2]
    assert list(model.swing_count([6, 3, 0, 3])) == [1, 1, 2]


def test_choose_cint_brings_the_gain_under_the_ceiling():
    assert model.choose_cint(0.9) == 0
    assert model.choose_cint(1.3) == 1
    assert model.choose_cint(3.764) == 3
    assert model.choose_cint(100.0) == 15
    with pytest.raises(ValueError):
        model.choose_cint(0.0)


def test_choose_start_brackets_the_electrode_voltage():
    full_scale = loop(code=63, cint=0)
    # 1.97 mA through 1.8 kohm, 40 ohm and 101.6 ohm needs 3.82 V, between rails 5 and 6
    assert model.choose_start(full_scale, 0.2 * 63 * UNIT) == 6
    assert model.choose_start(replace(full_scale, series_resistance=300.0), 0.2 * 63 * UNIT) == 2
    assert model.choose_start(loop(code=1, cint=14), 0.2 * UNIT) == 1


def test_sense_peak_is_the_rail_divided_onto_g():
    full_scale = loop(code=63, cint=0, series_resistance=300.0)
    record = model.Record(levels=np.array([2, 0]), currents=np.zeros(2))
    peaks = model.sense_peaks(full_scale, record)
    assert peaks[0] == pytest.approx(1.5 * (6400 / 63) / (300 + 40 + 6400 / 63), rel=1e-9)
    assert peaks[1] == 0.0


def test_output_range_holds_a_loop_far_from_target():
    shorted = loop(code=63, cint=0, series_resistance=10.0)
    # clipped at 0 V, the output climbs back by T vref / (R2 Cint) = 0.77 V in one cycle, past two thresholds
    assert list(model.run(shorted, 4, start=6).levels) == [5, 0, 2, 0]
    # unclipped, the first cycle's charge leaves it volts below the thresholds
    assert list(model.run(replace(shorted, output_range=(-100.0, 100.0)), 4, start=6).levels) == [5, 0, 0, 0]
