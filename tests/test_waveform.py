from pathlib import Path

import pytest

from pitch_ribbon import waveform

CASES = Path(__file__).parent / "cases"


def test_reads_wrdata_columns():
    record = waveform.read(CASES / "wrdata_ok.dat")
    assert record.time.tolist() == [0.0, 1e-9, 2e-9]
    assert record["v(out)"].tolist() == [0.0, 0.5, 1.0]
    assert record["I(VMEAS)"].tolist() == [-1e-3, -2e-3, -3e-3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_no_header.dat", "wrdata_empty.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name)


def test_missing_signal_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "wrdata_ok.dat")["v(stim)"]
