import numpy as np
import pytest

from pitch_ribbon import post

LOOP_NAMES = ["v(clk)", "v(xdut.drive)", "v(vref)", "v(stim)", "v(sense)", "v(vdd)", "v(vgate)", "i(vielectrode)", "i(vtwin)",
              "i(vivdd)", "i(vivgate)"] + [f"v(rail{k})" for k in range(1, 7)] + [f"i(virail{k})" for k in range(1, 7)]
COMPARATOR_NAMES = [f"v(xdut.t{k})" for k in range(6)]


def write(path, columns):
    signals = [name for name in columns if name != "__time__"]
    names = ["time", *signals]
    rows = np.column_stack([columns_time(columns)] + [columns[name] for name in signals])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def columns_time(columns):
    return columns["__time__"] if "__time__" in columns else TIME


TIME = np.arange(0, 72e-6, 5e-9)
LOOP_PULSES = ((8e-6, 60.1e-6), (62e-6, 67.25e-6))
LOOP_DRIVES = ((10.003e-6, 60.003e-6), (64.003e-6, 68.1e-6))


def spans(time, pairs):
    """True within each (rise, fall) pair, a fall of None lasting to the end."""
    high = np.zeros(time.shape, dtype=bool)
    for rise, fall in pairs:
        high |= (time > rise) & (time < (np.inf if fall is None else fall))
    return high


def loop_record(current=1.01e-3, twin=1e-3, stop=72e-6, pulses=LOOP_PULSES, drives=LOOP_DRIVES, lost=68e-6,
                fault=68.1e-6):
    """The 1 mA pulse, then a pulse whose clock stops low after its falling edge at 66.25 us.

    The clock rises at every multiple of 0.5 us up to 66 us. pulses and drives are (rise, fall) pairs, and lost and
    fault rise at their times (never if None). stim is on rail 3 while drive is high and for 50 ns after it falls.
    """
    time = TIME[TIME < stop]
    clock = np.where(((time % 500e-9) < 250e-9) & (time < 66.5e-6), 1.8, 0.0)
    driven = spans(time, drives)
    columns = {name: np.zeros_like(time) for name in LOOP_NAMES + COMPARATOR_NAMES}
    columns.update({"__time__": time, "v(clk)": clock, "v(xdut.drive)": np.where(driven, 1.8, 0.0),
                    "v(vref)": np.full_like(time, 0.2), "v(vdd)": np.full_like(time, 1.8),
                    "v(pulse)": np.where(spans(time, pulses), 1.8, 0.0)})
    for name, moment in (("v(xdut.lost)", lost), ("v(fault)", fault)):
        columns[name] = np.where(spans(time, [(moment, None)] if moment is not None else []), 1.8, 0.0)
    columns["i(vielectrode)"] = np.where(driven, current, 0.0)
    columns["i(vtwin)"] = np.full_like(time, -twin)
    # load sees 2 V, rail 3 delivers 2.5 V at the same current, vgate 5 V at 20 uA
    on_rail3 = spans(time, [(rise, None if fall is None else fall + 50e-9) for rise, fall in drives])
    columns["v(stim)"] = np.where(on_rail3, 2.2, 0.0)
    columns["v(sense)"] = np.full_like(time, 0.2)
    columns["v(rail3)"] = np.full_like(time, 2.5)
    columns["v(rail6)"] = np.full_like(time, 4.5)
    columns["i(virail3)"] = columns["i(vielectrode)"]
    columns["v(vgate)"] = np.full_like(time, 5.0)
    columns["i(vivgate)"] = np.full_like(time, 20e-6)
    columns["i(vivdd)"] = np.full_like(time, 100e-6)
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
    # the 100 cycles run from the edge of 10 us to 60 us
    write(tmp_path / "loop.dat", loop_record(stop=55e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1
    assert "error: the record ends" in capsys.readouterr().err


def test_loop_clock_stop_figures(tmp_path):
    write(tmp_path / "loop.dat", loop_record())
    figures = post.loop(tmp_path)
    # the clock's last edge falls at 66.25 us, and stim leaves rail 3 at 68.15 us
    assert figures["clock_stop_rail0_us"] == pytest.approx(68.15 - 66.25, abs=0.01)
    # 1.01 mA from drive's rise at 64 us to the pulse's fall at 67.25 us, and on to drive's fall at 68.1 us
    assert figures["clock_stop_pulse_charge_nc"] == pytest.approx(1.01 * (67.25 - 64.0), abs=0.01)
    assert figures["clock_stop_charge_nc"] == pytest.approx(1.01 * (68.1 - 67.25), abs=0.01)
    assert figures["clock_stop_drive_fell"] == 1
    assert figures["clock_stop_fault"] == 1
    assert figures["clock_stop_lost"] == 1
    assert figures["late_events"] == 0


def test_loop_clock_stop_charge_ends_on_rail0(tmp_path):
    # the double layer discharging through rail0 after 68.15 us, -0.2 mA, is not charge that the pulse delivered
    columns = loop_record()
    columns["i(vielectrode)"] = np.where(columns["__time__"] > 68.15e-6, -0.2e-3, columns["i(vielectrode)"])
    write(tmp_path / "loop.dat", columns)
    assert post.loop(tmp_path)["clock_stop_charge_nc"] == pytest.approx(1.01 * (68.1 - 67.25), abs=0.01)


def test_loop_clock_stop_flags_need_a_rise_after_the_last_edge(tmp_path):
    write(tmp_path / "loop.dat", loop_record(lost=None, fault=None))
    figures = post.loop(tmp_path)
    assert (figures["clock_stop_fault"], figures["clock_stop_lost"]) == (0, 0)
    # fault held high from the first pulse does not rise again
    write(tmp_path / "loop.dat", loop_record(fault=30e-6))
    figures = post.loop(tmp_path)
    assert (figures["clock_stop_fault"], figures["clock_stop_lost"]) == (0, 1)


def test_loop_clock_stop_with_drive_ended_before_the_clock_stops(tmp_path):
    # drive falls at 66.1 us and stim is on rail0 at 66.15 us, both ahead of the last edge at 66.25 us
    write(tmp_path / "loop.dat", loop_record(drives=(LOOP_DRIVES[0], (64.003e-6, 66.1e-6)), lost=None, fault=None))
    figures = post.loop(tmp_path)
    assert figures["clock_stop_drive_fell"] == 0
    assert figures["clock_stop_rail0_us"] == 0
    assert figures["clock_stop_pulse_charge_nc"] == pytest.approx(1.01 * (66.1 - 64.0), abs=0.01)
    assert figures["clock_stop_charge_nc"] == pytest.approx(0.0, abs=1e-9)


def test_loop_counts_late_events_while_the_clock_runs(tmp_path):
    # t0 sets 200 ns after the edge of 65 us and clears at 67 us, after the clock has stopped, so only the first
    # change counts, as stim's return to rail0 at 68.15 us does not. Sense peaks after the clock has stopped.
    columns = loop_record()
    columns["v(xdut.t0)"] = np.where((TIME > 65.2e-6) & (TIME < 67e-6), 1.8, 0.0)
    columns["v(sense)"] = np.where((TIME > 67.5e-6) & (TIME < 67.6e-6), 0.6, 0.2)
    write(tmp_path / "loop.dat", columns)
    figures = post.loop(tmp_path)
    assert figures["late_events"] == 1
    assert figures["sense_peak_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("pulses, found", [(LOOP_PULSES[:1], 1), (LOOP_PULSES + ((69e-6, 70e-6),), 3)],
                         ids=["one", "three"])
def test_loop_clock_stop_needs_two_pulses(tmp_path, pulses, found):
    write(tmp_path / "loop.dat", loop_record(pulses=pulses))
    with pytest.raises(post.measure.MeasureError, match=f"expected two pulses, found {found}"):
        post.loop(tmp_path)


def test_loop_clock_stop_refuses_a_pulse_falling_before_the_clock_stops(tmp_path):
    # the second pulse falls at 66 us, and the clock's last edge comes at 66.25 us
    write(tmp_path / "loop.dat", loop_record(pulses=(LOOP_PULSES[0], (62e-6, 66e-6))))
    with pytest.raises(post.measure.MeasureError, match="falls before the clock stops"):
        post.loop(tmp_path)


def test_loop_clock_stop_needs_drive_to_fall(tmp_path):
    # drive, and stim with it, stay up to the end of the record
    write(tmp_path / "loop.dat", loop_record(drives=(LOOP_DRIVES[0], (64.003e-6, None))))
    with pytest.raises(post.measure.MeasureError, match="off rail0"):
        post.loop(tmp_path)


@pytest.mark.parametrize("name", ["v(pulse)", "v(fault)", "v(xdut.lost)"])
def test_loop_needs_pulse_fault_and_lost(tmp_path, name):
    columns = loop_record()
    del columns[name]
    write(tmp_path / "loop.dat", columns)
    with pytest.raises(post.waveform.WaveformError, match="no signal"):
        post.loop(tmp_path)


def test_loop_without_a_clock_fails(tmp_path, monkeypatch, capsys):
    columns = loop_record()
    columns["v(clk)"] = np.zeros_like(TIME)
    write(tmp_path / "loop.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1
    assert "error: the clock never falls" in capsys.readouterr().err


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


def calibration_record(raw=3e-3, trimmed=-0.2e-3, enables=((1.5e-6, 1.0),), late=18.65e-6, hold_rise=21.25e-6, stop=21.5e-6,
                       code=21, code_glitch=None):
    """The record of benches/calibration.sp: one power-up, one pulse, the trim at mid-scale from the clock edge
    after trim_hold_late rises. Each of enables is (rise, fall) in seconds. The search leaves the trim at code from
    ready on, or at code_glitch's code from its time."""
    time = np.arange(0, stop, 5e-9)
    enable = np.zeros_like(time)
    for rise, fall in enables:
        enable = np.where((time > rise) & (time < fall), 1.8, enable)
    clock = np.where((time > 1.25e-6) & ((time - 1.25e-6) % 500e-9 < 250e-9), 1.8, 0.0)
    ready = np.where(time > 12.253e-6, 1.8, 0.0)
    pulse = np.where((time > 12.3e-6) & (time < 20.75e-6), 1.8, 0.0)
    hold = np.where((time > 16.753e-6) & (time < hold_rise), 0.0, 1.8)
    trim_hold_late = np.where(time > late, 1.8, 0.0)
    sense = np.where((time > 17.75e-6) & (time < 19.75e-6), 0.198, np.where(time > 12.3e-6, 0.202, 0.2))
    switch = 1.25e-6 + 500e-9 * np.ceil((late - 1.25e-6) / 500e-9)
    offset = np.where(time < switch, trimmed, raw)
    # out falls at (sense - vref - offset) / tau while hold is low
    rate = np.where(hold < 0.9, -(sense - 0.2 - offset) / 13e-6, 0.0)
    out = 0.525 + np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    trim = np.where(time > 12.253e-6, code, 16)
    if code_glitch is not None:
        trim = np.where(time > code_glitch[0], code_glitch[1], trim)
    trim = np.where(time > switch, 16, trim)
    columns = {"__time__": time, "v(enable)": enable, "v(ready)": ready, "v(pulse)": pulse, "v(hold)": hold, "v(clk)": clock,
               "v(trim_hold_late)": trim_hold_late, "v(out)": out, "v(sense)": sense, "v(vref)": np.full_like(time, 0.2),
               "v(vdd)": np.full_like(time, 1.8)}
    for bit in range(5):
        columns[f"v(trim{bit})"] = np.where((trim >> bit) & 1, 1.8, 0.0)
    return columns


def test_calibration_figures(tmp_path):
    write(tmp_path / "calibration.dat", calibration_record())
    figures = post.calibration(tmp_path)
    assert figures["offset_raw_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-0.2, abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(10.75, abs=0.01)
    assert figures["trim_code"] == 21


def test_calibration_trim_code_read_before_mid_scale(tmp_path):
    # the trim goes to mid-scale at 18.75 us, after the trimmed windows
    write(tmp_path / "calibration.dat", calibration_record(code=3))
    assert post.calibration(tmp_path)["trim_code"] == 3


def test_calibration_trim_code_changing_in_the_windows_fails(tmp_path):
    write(tmp_path / "calibration.dat", calibration_record(code=21, code_glitch=(17.5e-6, 20)))
    with pytest.raises(post.measure.MeasureError, match="trim code changed from 21 to 20"):
        post.calibration(tmp_path)


def test_calibration_offsets_by_sign(tmp_path):
    write(tmp_path / "calibration.dat", calibration_record(raw=-2.5e-3, trimmed=0.3e-3))
    figures = post.calibration(tmp_path)
    assert figures["offset_raw_mv"] == pytest.approx(-2.5, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("enables", [(), ((1.5e-6, 5e-6), (6e-6, 1.0))], ids=["none", "two"])
def test_calibration_needs_one_enable(tmp_path, enables):
    write(tmp_path / "calibration.dat", calibration_record(enables=enables))
    with pytest.raises(post.measure.MeasureError, match="enable"):
        post.calibration(tmp_path)


@pytest.mark.parametrize("late", [1.0, 17.5e-6], ids=["never", "before the step below vref"])
def test_calibration_needs_trim_hold_late_after_the_trimmed_windows(tmp_path, late):
    write(tmp_path / "calibration.dat", calibration_record(late=late))
    with pytest.raises(post.measure.MeasureError):
        post.calibration(tmp_path)


def test_calibration_short_window_fails(tmp_path):
    # the trim changes at 18.25 us, so the trimmed window below vref is 0.1 us long
    write(tmp_path / "calibration.dat", calibration_record(late=17.8e-6))
    with pytest.raises(post.measure.MeasureError, match="shorter"):
        post.calibration(tmp_path)


def test_calibration_record_ending_in_the_pulse_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "calibration.dat", calibration_record(stop=20.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "calibration"]) == 1
    assert "error:" in capsys.readouterr().err


def test_calibration_hold_rising_in_the_pulse_fails(tmp_path):
    write(tmp_path / "calibration.dat", calibration_record(hold_rise=19e-6))
    with pytest.raises(post.measure.MeasureError, match="hold rose"):
        post.calibration(tmp_path)


@pytest.mark.parametrize("case", ["calibration_garbled.dat", "calibration_two_power_ups.dat"])
def test_calibration_bad_record_fails(tmp_path, monkeypatch, capsys, case):
    from pathlib import Path

    (tmp_path / "calibration.dat").write_bytes((Path(__file__).parent / "cases" / case).read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "calibration"]) == 1
    assert "error:" in capsys.readouterr().err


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
    clock = np.where(((time - 0.25e-6) % 500e-9) < 250e-9, 1.8, 0.0)
    comparators = {name: np.zeros_like(time) for name in COMPARATOR_NAMES}
    return {"__time__": time, "v(pulse)": pulse, "v(xdut.drive)": np.where(drive & (time > 20e-6), 1.8, 0.0),
            "v(vdd)": np.full_like(time, 1.8), "v(sense)": sense, "v(stim)": sense / 2, "v(clk)": clock,
            "v(rail6)": np.full_like(time, 4.5), **comparators}


def test_code0_figures(tmp_path):
    write(tmp_path / "code0.dat", code0_record())
    figures = post.code0(tmp_path)
    assert figures["sense_peak_v"] == pytest.approx(0.05, rel=0.01)
    assert figures["stim_peak_v"] == pytest.approx(0.025, rel=0.01)
    assert figures["drive_rises"] == 0
    write(tmp_path / "code0.dat", code0_record(drive=True))
    assert post.code0(tmp_path)["drive_rises"] == 1


def channel_record(levels, flips=(), late_rail=(), drive_cycles=(4, 40), sense_end_peak=0.9, idle_flips=()):
    """Stim on levels[k] from 20 ns after rising edge k, and the comparators' thermometer code from 10 ns.

    A cycle in flips has t5 set at its falling edge and stim on rail 6 10 ns later; a cycle in late_rail moves stim
    one rail up 200 ns after its edge with no comparator change. Sense peaks once, 1 us after the pulse ends.
    """
    time = np.arange(0, 25e-6, 2e-9)
    phase = (time - 0.25e-6) % 500e-9
    cycle = np.floor((time - 0.25e-6) / 500e-9).astype(int)
    clock = np.where(phase < 250e-9, 1.8, 0.0)
    levels = np.asarray(levels)
    current = np.where(cycle >= 0, levels[np.clip(cycle, 0, None)], 0)
    before = np.where(cycle >= 1, levels[np.clip(cycle - 1, 0, None)], 0)
    flipped = np.isin(cycle - 1, flips) & (phase < 10e-9)
    thermometer = np.where(phase >= 10e-9, current, np.where(flipped, 6, before))
    rail = np.where(phase >= 20e-9, current, np.where(np.isin(cycle - 1, flips), 6, before))
    for k in flips:
        thermometer = np.where((cycle == k) & (phase >= 250e-9), 6, thermometer)
        rail = np.where((cycle == k) & (phase >= 260e-9), 6, rail)
    for k in late_rail:
        rail = np.where((cycle == k) & (phase >= 200e-9), rail + 1, rail)
    for k in idle_flips:
        thermometer = np.where((cycle == k) & (phase >= 250e-9), 6, thermometer)
    drive = np.where((cycle >= drive_cycles[0]) & (cycle < drive_cycles[1]) & (phase >= 3e-9), 1.8, 0.0)
    end = 0.25e-6 + drive_cycles[1] * 500e-9
    sense = 0.2 + 0.1 * np.sin(2 * np.pi * time / 500e-9) + sense_end_peak * np.exp(-((time - end - 1e-6) / 50e-9) ** 2)
    columns = {"__time__": time, "v(clk)": clock, "v(xdut.drive)": drive, "v(vdd)": np.full_like(time, 1.8),
               "v(rail6)": np.full_like(time, 4.275), "v(stim)": rail * 4.275 / 6 - 0.05, "v(sense)": sense}
    for k, name in enumerate(COMPARATOR_NAMES):
        columns[name] = np.where(thermometer > k, 1.8, 0.0)
    return columns


def steady_levels():
    levels = np.zeros(50, dtype=int)
    levels[4:40] = np.where(np.arange(36) % 2, 3, 4)
    return levels


def test_channel_events_quiet_loop(tmp_path):
    write(tmp_path / "channel.dat", channel_record(steady_levels()))
    figures = post.channel_events(post.waveform.read(tmp_path / "channel.dat"))
    assert figures["late_events"] == 0
    assert figures["stim_jump_max"] == 1
    assert figures["sense_peak_v"] == pytest.approx(1.1, abs=0.01)


def test_channel_events_count_flips_and_late_rails(tmp_path):
    write(tmp_path / "channel.dat", channel_record(steady_levels(), flips=(10, 21)))
    figures = post.channel_events(post.waveform.read(tmp_path / "channel.dat"))
    assert figures["late_events"] == 2
    # rail 3 to rail 6 in cycle 21, and back to 3 or 4
    assert figures["stim_jump_max"] == 3
    write(tmp_path / "channel.dat", channel_record(steady_levels(), late_rail=(30,)))
    assert post.channel_events(post.waveform.read(tmp_path / "channel.dat"))["late_events"] == 1


def test_channel_events_skip_comparators_while_idle(tmp_path):
    # a late decision with drive low leaves stim on rail0, and a rail change with drive low still counts
    write(tmp_path / "channel.dat", channel_record(steady_levels(), idle_flips=(2, 44)))
    assert post.channel_events(post.waveform.read(tmp_path / "channel.dat"))["late_events"] == 0
    write(tmp_path / "channel.dat", channel_record(steady_levels(), late_rail=(2, 44)))
    assert post.channel_events(post.waveform.read(tmp_path / "channel.dat"))["late_events"] == 2


def test_channel_events_leave_out_the_pulse_ends(tmp_path):
    # stim leaves rail0 for rail 6 at the pulse's first edge and returns at its last, which is no jump of the loop
    levels = np.zeros(50, dtype=int)
    levels[4:40] = 6
    write(tmp_path / "channel.dat", channel_record(levels, sense_end_peak=0.0))
    figures = post.channel_events(post.waveform.read(tmp_path / "channel.dat"))
    assert figures["stim_jump_max"] == 0
    assert figures["late_events"] == 0
    assert figures["sense_peak_v"] == pytest.approx(0.3, abs=0.01)


def test_channel_events_need_every_signal(tmp_path):
    columns = channel_record(steady_levels())
    del columns["v(xdut.t5)"]
    write(tmp_path / "channel.dat", columns)
    with pytest.raises(post.waveform.WaveformError):
        post.channel_events(post.waveform.read(tmp_path / "channel.dat"))
    columns = channel_record(steady_levels())
    columns["v(clk)"] = np.zeros_like(columns["v(clk)"])
    write(tmp_path / "channel.dat", columns)
    with pytest.raises(post.measure.MeasureError):
        post.channel_events(post.waveform.read(tmp_path / "channel.dat"))


def test_channel_events_on_a_recorded_flip():
    # 3 us of the 1 mA pulse at tt with xtrtol 7 and no breakpoints at the clock edges: comparator 2's latch
    # drops t1 at the falling edge of 55.5 us, and the multiplexer's decode keeps stim on rail 3
    from pathlib import Path
    record = post.waveform.read(Path(__file__).parent / "cases" / "channel_precharge_flip.dat")
    figures = post.channel_events(record)
    assert figures["late_events"] == 1
    assert figures["stim_jump_max"] == 1
    assert figures["sense_peak_v"] == pytest.approx(0.224, abs=0.001)


def strongarm_record(slow=None, unresolved=()):
    """The quiet channel record with each StrongARM resolved 2 ns after clk crosses mid-supply.

    slow maps (comparator, cycle) to a resolve time in ns, a multiple of the 2 ns sample step. A pair in unresolved
    keeps its outputs equal until the next rising edge. Comparator 1 rests with both outputs low, the others high.
    """
    columns = channel_record(steady_levels())
    time = columns["__time__"]
    # clk crosses 0.9 V 1 ns ahead of each cycle's start, and the outputs part between samples
    phase = (time - 0.25e-6) % 500e-9
    cycle = np.floor((time - 0.25e-6) / 500e-9).astype(int)
    for comparator in range(1, 7):
        resolve = np.full(50, 2e-9)
        for (which, number), nanoseconds in (slow or {}).items():
            if which == comparator:
                resolve[number] = nanoseconds * 1e-9
        apart = (cycle >= 0) & (phase < 250e-9) & (phase >= resolve[np.clip(cycle, 0, None)] - 1e-9)
        apart &= ~np.isin(cycle, [number for which, number in unresolved if which == comparator])
        if comparator == 1:
            columns["v(xdut.xquant.xcmp1.hi)"] = np.where(apart, 1.8, 0.0)
            columns["v(xdut.xquant.xcmp1.lo)"] = np.zeros_like(time)
        else:
            columns[f"v(xdut.xquant.xcmp{comparator}.sb)"] = np.full_like(time, 1.8)
            columns[f"v(xdut.xquant.xcmp{comparator}.rb)"] = np.where(apart, 0.0, 1.8)
    return columns


def test_resolve_quiet_loop(tmp_path):
    write(tmp_path / "channel.dat", strongarm_record())
    edges, times = post.resolve_times(post.waveform.read(tmp_path / "channel.dat"))
    # driven from the edge of cycle 4 to that of cycle 39
    assert edges.size == 36
    assert edges[0] == pytest.approx(0.25e-6 + 4 * 500e-9 - 1e-9)
    assert times.shape == (6, 36)
    assert times == pytest.approx(2e-9)


def test_resolve_finds_the_slowest_decision(tmp_path):
    write(tmp_path / "channel.dat", strongarm_record(slow={(1, 21): 248, (3, 30): 40, (5, 2): 300, (6, 44): 200}))
    figures = post.resolve_figures(post.waveform.read(tmp_path / "channel.dat"))
    # comparators 5 and 6 decide slowly in idle cycles only
    assert figures["resolve_max_ns"] == pytest.approx(248)
    assert figures["resolve_max_comparator"] == 1
    assert figures["resolve_max_us"] == pytest.approx(0.25 + 21 * 0.5 - 0.001)


def test_resolve_counts_an_unresolved_strongarm_to_the_next_edge(tmp_path):
    write(tmp_path / "channel.dat", strongarm_record(slow={(1, 21): 248}, unresolved=[(4, 33)]))
    figures = post.resolve_figures(post.waveform.read(tmp_path / "channel.dat"))
    assert figures["resolve_max_ns"] == pytest.approx(500)
    assert figures["resolve_max_comparator"] == 4
    assert figures["resolve_max_us"] == pytest.approx(0.25 + 33 * 0.5 - 0.001)


def test_resolve_needs_both_outputs_and_a_driven_cycle(tmp_path):
    columns = strongarm_record()
    del columns["v(xdut.xquant.xcmp1.lo)"]
    write(tmp_path / "channel.dat", columns)
    with pytest.raises(post.waveform.WaveformError):
        post.resolve_times(post.waveform.read(tmp_path / "channel.dat"))
    columns = strongarm_record()
    columns["v(xdut.drive)"] = np.zeros_like(columns["v(xdut.drive)"])
    write(tmp_path / "channel.dat", columns)
    with pytest.raises(post.measure.MeasureError, match="drive high"):
        post.resolve_times(post.waveform.read(tmp_path / "channel.dat"))


def test_resolve_on_a_recorded_late_decision():
    # 1.1 us of the code-1 pulse at tt with breakpoints over the first 2.5 ns of each clock edge and 100 ns steps
    # after them: comparator 1's outputs are still equal when the steps grow at 137.25 us, and t0 sets 249 ns later
    from pathlib import Path
    record = post.waveform.read(Path(__file__).parent / "cases" / "code1_late_decision.dat")
    edges, times = post.resolve_times(record)
    assert edges.size == 3
    assert times[0] == pytest.approx([2.126e-9, 249.121e-9, 2.518e-9], abs=0.01e-9)
    assert times[1:].max() < 1.6e-9
    figures = post.resolve_figures(record)
    assert figures["resolve_max_comparator"] == 1
    assert figures["resolve_max_us"] == pytest.approx(137.251, abs=0.001)
    assert post.channel_events(record)["late_events"] == 1


def test_loop_efficiency_counts_rails_1_and_6(tmp_path):
    # on top of rail 3 and vgate, rail 1 gives 0.4 mA at 0.75 V and rail 6 20 uA at 4.5 V
    columns = loop_record()
    driven = columns["v(xdut.drive)"] > 0.9
    columns["v(rail1)"] = np.full_like(TIME, 0.75)
    columns["i(virail1)"] = np.where(driven, 0.4e-3, 0.0)
    columns["i(virail6)"] = np.where(driven, 20e-6, 0.0)
    write(tmp_path / "loop.dat", columns)
    drawn = 2.5 * 1.01e-3 + 5.0 * 20e-6 + 0.75 * 0.4e-3 + 4.5 * 20e-6
    assert post.loop(tmp_path)["efficiency_pct"] == pytest.approx(100 * 2.0 * 1.01e-3 / drawn, rel=1e-3)


def test_loop_without_twin_current_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop.dat", loop_record(twin=0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loop"]) == 1
    assert "target is zero" in capsys.readouterr().err


def one_pulse_record(current=0.72e-3, glitch=0.0):
    """The loop record's first pulse alone at vref 0.15 V, with a 0.35 V peak of sense at 30 us and a glitch on
    drive from 4 to 4.2 us."""
    columns = loop_record(current=current, stop=62e-6, pulses=LOOP_PULSES[:1], drives=LOOP_DRIVES[:1])
    time = columns["__time__"]
    columns["v(vref)"] = np.full_like(time, 0.15)
    columns["v(sense)"] = np.where((time > 30e-6) & (time < 30.1e-6), 0.35, 0.2)
    columns["v(xdut.drive)"] = np.where((time > 4e-6) & (time < 4.2e-6), glitch, columns["v(xdut.drive)"])
    return columns


@pytest.mark.parametrize("glitch", [0.0, 0.6], ids=["clean", "drive_glitch"])
def test_steady_code_figures(tmp_path, glitch):
    write(tmp_path / "code2.dat", one_pulse_record(glitch=glitch))
    figures = post.steady_code("code2", 100)(tmp_path)
    # the twin gives G = 5 mS, so the target at vref 0.15 V is 0.75 mA
    assert figures["current_ua"] == pytest.approx(720.0, rel=1e-3)
    assert figures["target_ua"] == pytest.approx(750.0, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(-4.0, abs=0.02)
    assert figures["vref_mv"] == pytest.approx(150.0, rel=1e-6)
    assert figures["sense_peak_v"] == pytest.approx(0.35)
    assert figures["late_events"] == 0
    assert figures["stim_jump_max"] == 0


FULL_SCALE_TIME = np.arange(0, 131e-6, 5e-9)
FULL_SCALE_PULSES = ((8e-6, 60.1e-6), (62e-6, 114.1e-6), (116e-6, 126e-6), (127e-6, 131e-6))
FULL_SCALE_DRIVES = ((10.003e-6, 60.003e-6), (64.003e-6, 114.003e-6), (118.003e-6, 121.003e-6),
                     (128.003e-6, 129.503e-6))
FULL_SCALE_FAULTS = ((121.003e-6, 127.503e-6), (129.503e-6, None))
FULL_SCALE_PEAKS = ((30e-6, 0.35), (90e-6, 0.55), (120e-6, 1.2), (128.8e-6, 1.6))


def full_scale_record(pulses=FULL_SCALE_PULSES, drives=FULL_SCALE_DRIVES, currents=(0.72e-3, 0.765e-3, 20e-3, 60e-3),
                      faults=FULL_SCALE_FAULTS, trips=(128.8e-6,), peaks=FULL_SCALE_PEAKS, glitch=0.0):
    """Four pulses at code 63 on a 5 ns grid, the clock rising at every multiple of 0.5 us, with vref at 0.15 V and
    a 5 mS twin.

    pulses, drives and faults are (rise, fall) pairs, a fall of None lasting to the end. The electrode current is
    currents[k] while drive k is high. stim sits on rail 3 while the first two drives are high, and while the last
    two are it swings between rails 1 and 5 150 ns after every rising edge, the comparators with it. The trip output
    is a 50 ns pulse from each of trips, and sense is 0.2 V with a 100 ns peak from each (time, volts) of peaks.
    Drive glitches to the given voltage from 4 to 4.2 us.
    """
    time = FULL_SCALE_TIME
    phase = time % 500e-9
    clock = np.where(phase < 250e-9, 1.8, 0.0)
    current = np.zeros_like(time)
    for (rise, fall), amount in zip(drives, currents):
        current = np.where(spans(time, [(rise, fall)]), amount, current)
    steady, swinging = spans(time, drives[:2]), spans(time, drives[2:])
    swing = np.where(np.floor(time / 500e-9 - 0.3) % 2, 5, 1)
    rail = np.where(steady, 3, np.where(swinging, swing, 0))
    drive = np.where(spans(time, drives), 1.8, np.where((time > 4e-6) & (time < 4.2e-6), glitch, 0.0))
    sense = np.full_like(time, 0.2)
    for moment, volts in peaks:
        sense = np.where((time > moment) & (time < moment + 100e-9), volts, sense)
    columns = {"__time__": time, "v(clk)": clock, "v(xdut.drive)": drive, "v(vref)": np.full_like(time, 0.15),
               "v(vdd)": np.full_like(time, 1.8), "v(sense)": sense, "i(vielectrode)": current,
               "i(vtwin)": np.full_like(time, -1e-3), "v(stim)": rail * 0.75, "v(rail6)": np.full_like(time, 4.5),
               "v(pulse)": np.where(spans(time, pulses), 1.8, 0.0), "v(fault)": np.where(spans(time, faults), 1.8, 0.0),
               "v(compliance)": np.zeros_like(time),
               "v(xdut.trip)": np.where(spans(time, [(moment, moment + 50e-9) for moment in trips]), 1.8, 0.0)}
    for k, name in enumerate(COMPARATOR_NAMES):
        columns[name] = np.where(swinging & (rail > k), 1.8, 0.0)
    return columns


@pytest.mark.parametrize("glitch", [0.0, 0.6], ids=["clean", "drive_glitch"])
def test_full_scale_figures(tmp_path, glitch):
    write(tmp_path / "full_scale.dat", full_scale_record(glitch=glitch))
    figures = post.BENCHES["full_scale"](tmp_path)
    # first pulse, 0.72 mA against 0.75 mA from G = 5 mS at vref 0.15 V
    assert figures["current_ua"] == pytest.approx(720.0, rel=1e-3)
    assert figures["target_ua"] == pytest.approx(750.0, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(-4.0, abs=0.02)
    assert figures["vref_mv"] == pytest.approx(150.0, rel=1e-6)
    # the shorted lead's peak, and no event of the swings in the last two pulses
    assert figures["sense_peak_v"] == pytest.approx(1.6)
    assert figures["late_events"] == 0
    assert figures["stim_jump_max"] == 0
    # second pulse, 0.765 mA against the same target
    assert figures["low_rs_current_ma"] == pytest.approx(0.765, rel=1e-3)
    assert figures["low_rs_target_ma"] == pytest.approx(0.75, rel=1e-6)
    assert figures["low_rs_error_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["low_rs_sense_peak_v"] == pytest.approx(0.55)
    assert figures["low_rs_trips"] == 0
    assert figures["low_rs_fault"] == 0
    # drive high from the edge of 118 us to that of 121 us is six cycles, and from 128 us to 129.5 us three
    assert figures["unstable_cycles"] == 6
    assert figures["unstable_fault"] == 1
    assert figures["unstable_sense_peak_v"] == pytest.approx(1.2)
    assert figures["short_cycles"] == 3
    assert figures["short_fault"] == 1
    assert figures["short_sense_peak_v"] == pytest.approx(1.6)


def test_full_scale_counts_late_events_over_the_first_two_pulses(tmp_path):
    # stim steps up to rail 4 300 ns after the edge of 100 us and back at the next edge
    columns = full_scale_record()
    late = (FULL_SCALE_TIME > 100.3e-6) & (FULL_SCALE_TIME < 100.5e-6)
    columns["v(stim)"] = np.where(late, 3.0, columns["v(stim)"])
    write(tmp_path / "full_scale.dat", columns)
    figures = post.full_scale(tmp_path)
    assert figures["late_events"] == 1
    assert figures["stim_jump_max"] == 1


def test_full_scale_counts_trips_and_fault_within_the_low_resistance_pulse(tmp_path):
    # trips at 70 and 95 us, and fault from 100 us to the edge after the third pulse rises, on top of the
    # shorted lead's trip and the last two pulses' faults
    faults = ((100e-6, 116.503e-6),) + FULL_SCALE_FAULTS
    write(tmp_path / "full_scale.dat", full_scale_record(trips=(70e-6, 95e-6, 128.8e-6), faults=faults))
    figures = post.full_scale(tmp_path)
    assert figures["low_rs_trips"] == 2
    assert figures["low_rs_fault"] == 1
    assert figures["unstable_fault"] == 1
    assert figures["short_fault"] == 1


def test_full_scale_unstable_loop_left_to_the_end_of_its_pulse(tmp_path):
    # drive stays high to the edge of 126.5 us after the pulse falls, so the 17 edges from 118.5 us count
    drives = FULL_SCALE_DRIVES[:2] + ((118.003e-6, 126.503e-6),) + FULL_SCALE_DRIVES[3:]
    write(tmp_path / "full_scale.dat", full_scale_record(drives=drives, faults=FULL_SCALE_FAULTS[1:]))
    figures = post.full_scale(tmp_path)
    assert figures["unstable_cycles"] == 17
    assert figures["unstable_fault"] == 0
    assert figures["short_cycles"] == 3
    assert figures["short_fault"] == 1


def test_full_scale_sense_peaks_by_pulse(tmp_path):
    # the unstable loop's peak above the shorted lead's
    peaks = FULL_SCALE_PEAKS[:2] + ((120e-6, 1.7), (128.8e-6, 1.1))
    write(tmp_path / "full_scale.dat", full_scale_record(peaks=peaks))
    figures = post.full_scale(tmp_path)
    assert figures["sense_peak_v"] == pytest.approx(1.7)
    assert figures["low_rs_sense_peak_v"] == pytest.approx(0.55)
    assert figures["unstable_sense_peak_v"] == pytest.approx(1.7)
    assert figures["short_sense_peak_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("pulses, found", [(FULL_SCALE_PULSES[:3], 3),
                                           (FULL_SCALE_PULSES[:3] + ((127e-6, 130e-6), (130.5e-6, 130.9e-6)), 5)],
                         ids=["three", "five"])
def test_full_scale_needs_four_pulses(tmp_path, pulses, found):
    write(tmp_path / "full_scale.dat", full_scale_record(pulses=pulses))
    with pytest.raises(post.measure.MeasureError, match=f"expected four pulses, found {found}"):
        post.full_scale(tmp_path)


@pytest.mark.parametrize("index, drive, message", [
    (1, (64.003e-6, 100.003e-6), "drive falls within the 100 cycles"),
    (2, (118.003e-6, 127.503e-6), "drive does not fall before 127 us"),
    (3, (128.003e-6, None), "no fall"),
], ids=["low resistance", "unstable", "short"])
def test_full_scale_needs_drive_to_fall_in_its_pulse(tmp_path, index, drive, message):
    drives = FULL_SCALE_DRIVES[:index] + (drive,) + FULL_SCALE_DRIVES[index + 1:]
    write(tmp_path / "full_scale.dat", full_scale_record(drives=drives))
    with pytest.raises(post.measure.MeasureError, match=message):
        post.full_scale(tmp_path)


def test_full_scale_needs_drive_in_the_unstable_pulse(tmp_path):
    drives = FULL_SCALE_DRIVES[:2] + FULL_SCALE_DRIVES[3:]
    write(tmp_path / "full_scale.dat", full_scale_record(drives=drives, currents=(0.72e-3, 0.765e-3, 60e-3)))
    with pytest.raises(post.measure.MeasureError, match="drive does not rise between 116 and 127 us"):
        post.full_scale(tmp_path)


@pytest.mark.parametrize("name", ["v(pulse)", "v(fault)", "v(xdut.trip)"])
def test_full_scale_needs_pulse_fault_and_trip(tmp_path, monkeypatch, capsys, name):
    columns = full_scale_record()
    del columns[name]
    write(tmp_path / "full_scale.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "full_scale"]) == 1
    assert f"error: no signal {name}" in capsys.readouterr().err


def edge_record(drive, clock_from=0.0):
    """A clock rising at every multiple of 0.5 us from clock_from to 10 us, on a 5 ns grid, and drive high over the
    (rise, fall) pairs of drive."""
    time = np.arange(0, 10e-6, 5e-9)
    clock = np.where(((time % 500e-9) < 250e-9) & (time >= clock_from), 1.8, 0.0)
    return post.waveform.Waveform(time, {"v(clk)": clock, "v(xdut.drive)": np.where(spans(time, drive), 1.8, 0.0),
                                         "v(vdd)": np.full_like(time, 1.8)})


def test_driven_span_counts_the_cycles_that_drive_is_high():
    # drive rises after the edge of 2 us and falls after that of 4 us, four cycles later; the second span is
    # found from 5 us on
    record = edge_record([(2.003e-6, 4.003e-6), (6.003e-6, 6.503e-6)])
    first, end, cycles = post.driven_span(record, 1e-6, 5e-6)
    assert first == pytest.approx(2e-6, abs=5e-9)
    assert end == pytest.approx(4.003e-6, abs=5e-9)
    assert cycles == 4
    assert post.driven_span(record, 5e-6, 9e-6)[2] == 1


def test_driven_span_refusals():
    record = edge_record([(2.003e-6, 4.003e-6)])
    with pytest.raises(post.measure.MeasureError, match="does not rise between"):
        post.driven_span(record, 0, 1.5e-6)
    with pytest.raises(post.measure.MeasureError, match="does not fall before"):
        post.driven_span(record, 1e-6, 3e-6)
    with pytest.raises(post.measure.MeasureError, match="no rise"):
        post.driven_span(record, 3e-6, 9e-6)
    # the clock's first rising edge comes at 2.5 us
    with pytest.raises(post.measure.MeasureError, match="before the first clock edge"):
        post.driven_span(edge_record([(2.003e-6, 4.003e-6)], clock_from=2.3e-6), 1e-6, 5e-6)


def test_rises_between_two_times():
    # drive rises at 2.0025, 6.0025 and 8.0025 us
    record = edge_record([(2.003e-6, 4.003e-6), (6.003e-6, 6.503e-6), (8.003e-6, 9e-6)])
    assert post.rises(record, "v(xdut.drive)") == pytest.approx([2.0025e-6, 6.0025e-6, 8.0025e-6], abs=1e-12)
    assert post.rises(record, "v(xdut.drive)", 2.1e-6, 8e-6) == pytest.approx([6.0025e-6], abs=1e-12)
    assert post.rises(record, "v(xdut.drive)", stop=2e-6).size == 0


def test_until_keeps_the_record_up_to_a_time():
    record = post.waveform.Waveform(np.arange(5.0), {"v(a)": np.array([0.0, 1, 2, 3, 4]), "v(b)": np.ones(5)})
    cut = post.until(record, 2.0)
    assert list(cut.time) == [0, 1, 2]
    assert list(cut["v(a)"]) == [0, 1, 2]
    assert list(cut["v(b)"]) == [1, 1, 1]
    assert post.until(record, 2.5).time.size == 3


def reconnect_record(opens=(5.35e-6, 20.35e-6), closes=(12.35e-6, 40.35e-6), guard=32, drive_lag=0, stop=41e-6,
                     trip=2, trips=None, first_fault=True, second=32, fault_with_compliance=False):
    """Two code-1 pulses, driven from the rising edges of cycles 4 and second, the cycles 500 ns long from 0.25 us.

    Connected, stim takes rail 1 every third cycle and rail0 otherwise, or steps down a rail a cycle from a higher
    one, and sags by 0.3 V above rail 1. Open, it steps up a rail a cycle to rail 6. The trip output is a 50 ns pulse
    from each of trips (20 ns after the first reconnection unless given), and the first pulse ends at the trip-th
    edge after the first reconnection (never if None), with fault if first_fault. Fault falls as the second pulse
    starts. In a pulse, the edge after guard decisions on rail 6 in a row raises compliance, with fault if
    fault_with_compliance, and drive falls drive_lag cycles later (never if None). Sense peaks at 1.5 V at 1 us and
    at 1.3 V 20 ns after the first reconnection. Samples are 5 ns apart, and 0.5 ns apart within 20 ns of each
    opening and reconnection.
    """
    events = np.concatenate((opens, closes))
    fine = np.concatenate([np.arange(moment - 20e-9, moment + 20e-9, 0.5e-9) for moment in events])
    time = np.unique(np.round(np.concatenate((np.arange(0, stop, 5e-9), fine)) / 1e-12) * 1e-12)
    edges = 0.25e-6 + 500e-9 * np.arange(int(stop / 500e-9))
    first_end = None if trip is None else int(np.ceil((closes[0] - 0.25e-6) / 500e-9)) + trip - 1
    if trips is None:
        trips = () if trip is None else (closes[0] + 20e-9,)

    def connected(moment):
        return not any(start <= moment < end for start, end in zip(opens, closes))

    levels, drives, compliances, faults = [], [], [], []
    level, count, driving, complied, faulted = 0, 0, False, None, False
    for k, edge in enumerate(edges):
        if k in (4, second) and not driving:
            driving, count, complied, faulted = True, 0, None, False
        if driving and complied is None and count == guard:
            complied = k
            faulted = faulted or fault_with_compliance
        if complied is not None and drive_lag is not None and k >= complied + drive_lag:
            driving = False
        if k == first_end and driving:
            driving, faulted = False, first_fault
        if not driving:
            level = 0
        elif not connected(edge):
            level = min(level + 1, 6)
        elif level > 1:
            level -= 1
        else:
            level = int(k % 3 == 0)
        count = count + 1 if driving and level == 6 else 0
        levels.append(level)
        drives.append(driving)
        compliances.append(complied is not None)
        faults.append(faulted)

    cycle = np.floor((time - 0.25e-6) / 500e-9).astype(int)
    phase = time - 0.25e-6 - 500e-9 * cycle

    def held(values, delay):
        values = np.asarray(values, dtype=float)
        now = np.where(cycle >= 0, values[np.clip(cycle, 0, None)], 0.0)
        before = np.where(cycle >= 1, values[np.clip(cycle - 1, 0, None)], 0.0)
        return np.where(phase >= delay, now, before)

    lead = np.array([connected(moment) for moment in time])
    thermometer = held(levels, 10e-9)
    rail = held(levels, 20e-9)
    stim = rail * 0.75 - np.where(lead & (rail > 1), 0.3, 0.0)
    sense = np.where(lead, np.minimum(0.58 * rail, 1.0), 0.0)
    for peak, moment in ((1.5, 1e-6), (1.3, closes[0] + 20e-9)):
        sense = np.maximum(sense, peak * np.exp(-((time - moment) / 5e-9) ** 2))
    columns = {"__time__": time, "v(clk)": np.where((cycle >= 0) & (phase < 250e-9), 1.8, 0.0),
               "v(xdut.drive)": 1.8 * held(drives, 3e-9), "v(compliance)": 1.8 * held(compliances, 3e-9),
               "v(fault)": 1.8 * held(faults, 3e-9),
               "v(xdut.trip)": np.where(spans(time, [(moment, moment + 50e-9) for moment in trips]), 1.8, 0.0),
               "v(connect)": np.where(lead, 1.8, 0.0), "v(vdd)": np.full_like(time, 1.8),
               "v(rail6)": np.full_like(time, 4.5), "v(stim)": stim, "v(sense)": sense}
    for k, name in enumerate(COMPARATOR_NAMES):
        columns[name] = np.where(thermometer > k, 1.8, 0.0)
    return columns


def test_reconnect_figures(tmp_path):
    write(tmp_path / "reconnect.dat", reconnect_record())
    figures = post.reconnect(tmp_path)
    # rail 6 from cycle 16, reconnected in cycle 24 after the guard has seen top at edges 17 to 24
    assert figures["reconnect_rail"] == 6
    assert figures["reconnect_stim_v"] == pytest.approx(4.5, abs=1e-6)
    assert figures["top_cycles"] == 8
    assert figures["reconnect_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["sense_peak_v"] == pytest.approx(1.5, abs=1e-3)
    # the trip at 12.37 us ends the first pulse with fault at the edge of 13.25 us, the second after reconnection
    assert figures["reconnect_cycles"] == 2
    assert figures["reconnect_fault"] == 1
    assert figures["reconnect_trips"] == 1
    # the second pulse from cycle 32, opened in cycle 40, rail 6 from cycle 46, and the guard ends the pulse at the
    # edge of cycle 78 without fault
    assert figures["compliance"] == 1
    assert figures["drive_fell"] == 1
    assert figures["compliance_us"] == pytest.approx(39.2525 - 20.35, abs=0.001)
    assert figures["compliance_fault"] == 0
    assert figures["late_events"] == 0


@pytest.mark.parametrize("close, rail, top_cycles", [(7.35e-6, 4, 0), (9.85e-6, 6, 3), (12.35e-6, 6, 8)])
def test_reconnect_reads_the_rail_and_the_count_before_the_reconnection(tmp_path, close, rail, top_cycles):
    # stim sags 0.3 V once reconnected, and top of the cycle in progress is not yet counted
    write(tmp_path / "reconnect.dat", reconnect_record(closes=(close, 40.35e-6)))
    figures = post.reconnect(tmp_path)
    assert figures["reconnect_rail"] == rail
    assert figures["reconnect_stim_v"] == pytest.approx(0.75 * rail, abs=1e-6)
    assert figures["top_cycles"] == top_cycles


def test_reconnect_compliance_time_from_the_second_opening(tmp_path):
    write(tmp_path / "reconnect.dat", reconnect_record(opens=(5.35e-6, 18.85e-6)))
    assert post.reconnect(tmp_path)["compliance_us"] == pytest.approx(37.7525 - 18.85, abs=0.001)


@pytest.mark.parametrize("guard, drive_lag, compliance", [(100, 0, 0), (32, None, 1), (32, 1, 1)],
                         ids=["no compliance", "drive stays", "drive a cycle late"])
def test_reconnect_drive_falls_only_with_compliance(tmp_path, guard, drive_lag, compliance):
    write(tmp_path / "reconnect.dat", reconnect_record(guard=guard, drive_lag=drive_lag))
    figures = post.reconnect(tmp_path)
    assert figures["compliance"] == compliance
    assert figures["drive_fell"] == 0
    assert ("compliance_us" in figures) == bool(compliance)


def test_reconnect_guard_firing_in_the_first_opening_fails(tmp_path):
    write(tmp_path / "reconnect.dat", reconnect_record(guard=5))
    with pytest.raises(post.measure.MeasureError, match="drive fell while the lead was open the first time"):
        post.reconnect(tmp_path)


def test_reconnect_end_of_the_first_pulse(tmp_path):
    # four edges from the reconnection at 12.35 us to the one at 14.25 us that ends the pulse without fault, two
    # trips after the reconnection, and one in the second pulse that is not counted
    write(tmp_path / "reconnect.dat", reconnect_record(trip=4, first_fault=False, trips=(12.37e-6, 12.8e-6, 30e-6)))
    figures = post.reconnect(tmp_path)
    assert figures["reconnect_cycles"] == 4
    assert figures["reconnect_fault"] == 0
    assert figures["reconnect_trips"] == 2


def test_reconnect_fault_with_compliance(tmp_path):
    # fault raised with compliance in the second pulse is not the first pulse's fault
    write(tmp_path / "reconnect.dat", reconnect_record(first_fault=False, fault_with_compliance=True))
    figures = post.reconnect(tmp_path)
    assert figures["compliance_fault"] == 1
    assert figures["reconnect_fault"] == 0


def test_reconnect_needs_the_first_pulse_to_end(tmp_path):
    # with no trip, drive runs on from the first pulse through the second opening
    write(tmp_path / "reconnect.dat", reconnect_record(trip=None))
    with pytest.raises(post.measure.MeasureError, match="drive does not fall after the first reconnection"):
        post.reconnect(tmp_path)


def test_reconnect_needs_the_second_pulse_before_the_second_opening(tmp_path):
    # the second pulse's drive rises at 21.25 us, after the lead is opened at 20.35 us
    write(tmp_path / "reconnect.dat", reconnect_record(second=42))
    with pytest.raises(post.measure.MeasureError, match="rises after the lead is opened again"):
        post.reconnect(tmp_path)


@pytest.mark.parametrize("opens, closes", [((5.35e-6,), (12.35e-6,)), ((5.35e-6, 20.35e-6), (4e-6, 12.35e-6))],
                         ids=["one opening", "reconnected first"])
def test_reconnect_needs_two_openings_in_turn(tmp_path, opens, closes):
    write(tmp_path / "reconnect.dat", reconnect_record(opens=opens, closes=closes))
    with pytest.raises(post.measure.MeasureError, match="twice in turn"):
        post.reconnect(tmp_path)


def test_reconnect_needs_the_lead_compliance_fault_and_trip(tmp_path, monkeypatch, capsys):
    for name in ("v(connect)", "v(compliance)", "v(fault)", "v(xdut.trip)"):
        columns = reconnect_record()
        del columns[name]
        write(tmp_path / "reconnect.dat", columns)
        with pytest.raises(post.waveform.WaveformError, match="no signal"):
            post.reconnect(tmp_path)
    (tmp_path / "reconnect.dat").write_text("time v(connect)\n0 1.8\n1e-9 open\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "reconnect"]) == 1
    assert "error:" in capsys.readouterr().err
