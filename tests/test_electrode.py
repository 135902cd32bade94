import numpy as np
import pytest

from pitch_ribbon import electrode, measure, model

UNIT = 1 / 6400


def full_scale(cint=0.65e-12, **changes):
    return model.Loop(conductance=63 * UNIT, cint=cint, switch_resistance=(40.0,) * 7, **changes)


def test_table_keeps_the_gain_under_the_ceiling_with_the_fewest_units():
    rows = electrode.table(full_scale())
    assert len(rows) == len(electrode.CODES) * len(electrode.SERIES_RESISTANCES)
    for code, series_resistance, cint, start, gain in rows:
        # sixteen units are all there are
        assert gain <= electrode.GAIN_CEILING + 1e-9 or cint == 15
        if cint > 0:
            fewer = electrode.entry_loop(full_scale(), code, series_resistance, cint - 1)
            assert model.loop_gain(fewer) > electrode.GAIN_CEILING
    low = {(code, rs): (cint, start) for code, rs, cint, start, _ in rows}
    # a lower Rs needs more cint at full scale, and a lower start
    assert low[(63, 300)][0] > low[(63, 1800)][0]
    assert low[(63, 300)][1] < low[(63, 1800)][1]


def test_check_finds_the_table_stable_and_follows_the_capacitance():
    rows = electrode.table(full_scale())
    figures = electrode.check(full_scale(), rows)
    assert figures["range_gain_max"] == pytest.approx(max(gain for *_, gain in rows), rel=1e-9)
    assert figures["range_swing_count"] < model.SWING_CYCLES
    assert 0 < figures["range_sense_peak_v"] < 1.0
    # the same table on a loop of half the capacitance doubles every gain
    halved = electrode.check(full_scale(cint=0.325e-12), rows)
    assert halved["range_gain_max"] == pytest.approx(2 * figures["range_gain_max"], rel=1e-9)
    assert halved["range_gain_min"] == pytest.approx(2 * figures["range_gain_min"], rel=1e-9)
    # gains up to 2.4 swing past the sequencer's count
    assert halved["range_swing_count"] >= model.SWING_CYCLES


def test_committed_table_reads_back(tmp_path):
    rows = electrode.read_table()
    assert rows[0][:2] == (electrode.CODES[0], electrode.SERIES_RESISTANCES[0])
    assert all(0 <= cint <= 15 and 1 <= start <= 6 for _, _, cint, start, _ in rows)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        electrode.read_table(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,rs_ohm,cint,start,loop_gain_tt\n63,300,three,2,0.9\n")
    with pytest.raises(measure.MeasureError):
        electrode.read_table(garbled)
    short = tmp_path / "short.csv"
    short.write_text("code,rs_ohm,cint,start,loop_gain_tt\n63,300,3,2,0.9\n")
    with pytest.raises(measure.MeasureError):
        electrode.read_table(short)


def test_staircase_and_cosine_span_zero_to_full():
    steps = electrode.staircase(0.2)
    assert steps.max() == pytest.approx(0.2) and steps.min() == 0.0
    cosine = electrode.raised_cosine(0.2)
    assert cosine.max() == pytest.approx(0.2) and cosine[0] == 0.0
    assert np.mean(cosine) == pytest.approx(0.1)
