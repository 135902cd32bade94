import numpy as np
import pytest

from pitch_ribbon import post

LOOP_NAMES = ["v(clk)", "v(xdut.drive)", "v(vref)", "v(stim)", "v(sense)", "v(vdd)", "v(vgate)", "i(vielectrode)", "i(vtwin)",
              "i(vivdd)", "i(vivgate)"] + [f"v(rail{k})" for k in range(1, 7)] + [f"i(virail{k})" for k in range(1, 7)]


def write(path, columns):
    signals = [name for name in columns if name != "__time__"]
    names = ["time", *signals]
    rows = np.column_stack([columns_time(columns)] + [columns[name] for name in signals])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def columns_time(columns):
    return columns["__time__"] if "__time__" in columns else TIME


TIME = np.arange(0, 62e-6, 5e-9)


def loop_record(current=1.01e-3, twin=1e-3, drive_at=10.003e-6):
    clock = np.where((TIME % 500e-9) < 250e-9, 1.8, 0.0)
    drive = np.where(TIME > drive_at, 1.8, 0.0)
    columns = {name: np.zeros_like(TIME) for name in LOOP_NAMES}
    columns.update({"v(clk)": clock, "v(xdut.drive)": drive, "v(vref)": np.full_like(TIME, 0.2), "v(vdd)": np.full_like(TIME, 1.8)})
    columns["i(vielectrode)"] = np.where(drive > 0, current, 0.0)
    columns["i(vtwin)"] = np.full_like(TIME, -twin)
    # load sees 2 V, rail 3 delivers 2.5 V at the same current, vgate 5 V at 20 uA
    columns["v(stim)"] = np.full_like(TIME, 2.2)
    columns["v(sense)"] = np.full_like(TIME, 0.2)
    columns["v(rail3)"] = np.full_like(TIME, 2.5)
    columns["i(virail3)"] = columns["i(vielectrode)"]
    columns["v(vgate)"] = np.full_like(TIME, 5.0)
    columns["i(vivgate)"] = np.full_like(TIME, 20e-6)
    columns["i(vivdd)"] = np.full_like(TIME, 100e-6)
    return columns


def test_loop_figures(tmp_path):
    write(tmp_path / "loop.dat", loop_record())
    figures = post.loop(tmp_path)
    assert figures["error_1ma_pct"] == pytest.approx(1.0, abs=0.02)
    drawn = 2.5 * 1.01e-3 + 5.0 * 20e-6
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.0 * 1.01e-3 / drawn, rel=1e-3)
    assert figures["analog_power_mw"] == pytest.approx(0.18, rel=1e-6)


def test_loop_error_sign(tmp_path):
    write(tmp_path / "loop.dat", loop_record(current=0.98e-3))
    assert post.loop(tmp_path)["error_1ma_pct"] == pytest.approx(-2.0, abs=0.02)


def test_loop_short_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop.dat", loop_record(drive_at=20e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "loop.dat").write_text("time v(clk)\n0 0\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1


def test_unknown_bench_and_missing_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "loop"]) == 2
    assert post.main(["post", "nothing"]) == 2


def calibration_record(raw=3e-3, trimmed=-0.2e-3):
    time = np.arange(0, 50e-6, 5e-9)
    enable = np.where(((time > 3e-6) & (time < 26e-6)) | (time > 27e-6), 1.8, 0.0)
    ready = np.where(((time > 14e-6) & (time < 26e-6)) | (time > 38.5e-6), 1.8, 0.0)
    pulse = np.where(((time > 15e-6) & (time < 25e-6)) | ((time > 39e-6) & (time < 49.5e-6)), 1.8, 0.0)
    hold = np.where(((time > 19.25e-6) & (time < 25.25e-6)) | ((time > 43.25e-6) & (time < 49.75e-6)), 0.0, 1.8)
    sense = np.where(((time > 15e-6) & (time < 22e-6)) | ((time > 39e-6) & (time < 46e-6)), 0.202, 0.198)
    offset = np.where(time < 26e-6, raw, trimmed)
    # out falls at (sense - vref - offset) / tau while hold is low
    rate = np.where(hold < 0.9, -(sense - 0.2 - offset) / 13e-6, 0.0)
    out = 0.525 + np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return {"__time__": time, "v(enable)": enable, "v(ready)": ready, "v(hold)": hold, "v(out)": out, "v(sense)": sense,
            "v(vref)": np.full_like(time, 0.2), "v(vdd)": np.full_like(time, 1.8), "v(pulse)": pulse}


def test_calibration_figures(tmp_path):
    write(tmp_path / "calibration.dat", calibration_record())
    figures = post.calibration(tmp_path)
    assert figures["offset_raw_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-0.2, abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(11.5, abs=0.01)


def test_calibration_needs_two_enables(tmp_path):
    columns = calibration_record()
    columns["v(enable)"] = np.where(columns["__time__"] > 3e-6, 1.8, 0.0)
    write(tmp_path / "calibration.dat", columns)
    with pytest.raises(post.measure.MeasureError):
        post.calibration(tmp_path)


def sequencer_record(drive_at=16.6e-6, current=1.2e-6):
    time = np.arange(0, 22e-6, 2e-9)
    clock = np.where(((time - 0.25e-6) % 500e-9) < 250e-9, 1.8, 0.0)
    # a current spike at each rising edge on top of leakage
    spike = np.where(((time - 0.25e-6) % 500e-9) < 10e-9, 50e-6, 0.0)
    return {"__time__": time, "v(clk)": clock, "v(drive)": np.where(time > drive_at, 1.8, 0.0),
            "v(vdd)": np.full_like(time, 1.8), "i(vsupply)": -(current + spike)}


def test_sequencer_power(tmp_path):
    write(tmp_path / "sequencer_power.dat", sequencer_record())
    # 1.2 uA of leakage and 50 uA for 10 ns of every 500 ns: 2.2 uA at 1.8 V
    assert post.sequencer_power(tmp_path)["power_uw"] == pytest.approx(1.8 * 2.2, rel=0.02)


def test_sequencer_power_needs_the_pulse_state(tmp_path):
    write(tmp_path / "sequencer_power.dat", sequencer_record(drive_at=30e-6))
    with pytest.raises(post.measure.MeasureError):
        post.sequencer_power(tmp_path)
    write(tmp_path / "sequencer_power.dat", sequencer_record(drive_at=18e-6))
    with pytest.raises(post.measure.MeasureError):
        post.sequencer_power(tmp_path)


def code0_record(sense_peak=0.05, drive=False):
    time = np.arange(0, 28e-6, 10e-9)
    pulse = np.where(time > 16e-6, 1.8, 0.0)
    sense = np.where(time > 17e-6, sense_peak * np.exp(-(time - 17e-6) / 1e-6), 0.0)
    return {"__time__": time, "v(pulse)": pulse, "v(xdut.drive)": np.where(drive & (time > 20e-6), 1.8, 0.0),
            "v(vdd)": np.full_like(time, 1.8), "v(sense)": sense, "v(stim)": sense / 2}


def test_code0_figures(tmp_path):
    write(tmp_path / "code0.dat", code0_record())
    figures = post.code0(tmp_path)
    assert figures["sense_peak_v"] == pytest.approx(0.05, rel=0.01)
    assert figures["stim_peak_v"] == pytest.approx(0.025, rel=0.01)
    assert figures["drive_rises"] == 0
    write(tmp_path / "code0.dat", code0_record(drive=True))
    assert post.code0(tmp_path)["drive_rises"] == 1
