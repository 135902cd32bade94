from pathlib import Path

import numpy as np
import pytest

from pitch_ribbon import measure, supply

TIME = np.arange(0, 6e-6, 1e-9)
RAIL6 = 4.5


def write(path, columns):
    names = ["time", *columns]
    rows = np.column_stack([TIME] + [columns[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def step(at, before, after):
    return np.where(TIME < at, before, after)


def rails(delivered=None, returned=None):
    """Pin currents, positive out of the rail: rail k to amps."""
    currents = {f"i(virail{k})": np.zeros_like(TIME) for k in range(7)}
    for k, value in (delivered or {}).items():
        currents[f"i(virail{k})"] = currents[f"i(virail{k})"] + value
    for k, value in (returned or {}).items():
        currents[f"i(virail{k})"] = currents[f"i(virail{k})"] - value
    return currents


def test_peak_needs_two_points():
    # samples every 1 ns on a ramp that falls 1 V per microsecond
    value = 3.0 - TIME * 1e6
    assert supply.peak(TIME, value, 1.0005e-6, 1.0025e-6) == pytest.approx(1.999)
    with pytest.raises(measure.MeasureError):
        supply.peak(TIME, value, 1.0005e-6, 1.0015e-6)
    with pytest.raises(measure.MeasureError):
        supply.peak(TIME, value, 1.0001e-6, 1.0002e-6)


def test_between_rails_counts_only_current_that_returns_into_a_rail(tmp_path):
    # rail 6 gives 22 mA, rails 0 and 2 take back 15 and 5 mA, the electrode the other 2 mA
    columns = rails({6: np.full_like(TIME, 22e-3)}, {0: np.full_like(TIME, 15e-3), 2: np.full_like(TIME, 5e-3)})
    write(tmp_path / "r.dat", columns)
    between = supply.between_rails(supply.waveform.read(tmp_path / "r.dat"))
    assert between == pytest.approx(20e-3)


def test_between_rails_is_zero_for_one_rail_either_way(tmp_path):
    columns = rails({3: step(2e-6, 2e-3, 0.0)}, {0: step(2e-6, 0.0, 1e-3)})
    write(tmp_path / "r.dat", columns)
    assert supply.between_rails(supply.waveform.read(tmp_path / "r.dat")) == pytest.approx(0.0)


def enable_record(stim_fall=2.010e-6, opens=2.030e-6, bit=5, end_stim=0.0):
    drive = step(1e-6, 0.0, 1.8) * step(2e-6, 1.0, 0.0)
    stim = np.where(TIME < 1e-6, 0.0, np.where(TIME < stim_fall, RAIL6 - 0.1, end_stim))
    columns = {"v(vdd)": np.full_like(TIME, 1.8), "v(enable)": step(2e-6, 1.8, 0.0), "v(drive)": drive, "v(stim)": stim,
               "v(sense)": np.where((TIME > 1e-6) & (TIME < stim_fall), 0.24, 0.0), "v(rail6)": np.full_like(TIME, RAIL6)}
    for k in range(6):
        columns[f"v(code_q{k})"] = np.full_like(TIME, 1.8)
    if opens is not None:
        columns[f"v(code_q{bit})"] = step(opens, 1.8, 0.0)
    columns.update(rails({6: np.where(drive > 0, 2e-3, 0.0)}, {0: step(3e-6, 0.0, 0.5e-3) * step(3.01e-6, 1.0, 0.0)}))
    return columns


def test_enable_margin_after_rail0(tmp_path):
    write(tmp_path / "mux_enable.dat", enable_record())
    figures = supply.enable(tmp_path)
    assert figures["rail0_ns"] == pytest.approx(10.0, abs=1.1)
    assert figures["g_open_margin_ns"] == pytest.approx(20.0, abs=1.1)
    assert figures["sense_peak_v"] == pytest.approx(0.24)
    assert figures["between_ua"] == pytest.approx(0.0)


def test_enable_conductance_opening_first_is_negative(tmp_path):
    write(tmp_path / "mux_enable.dat", enable_record(stim_fall=2.030e-6, opens=2.008e-6, bit=0))
    figures = supply.enable(tmp_path)
    assert figures["rail0_ns"] == pytest.approx(30.0, abs=1.1)
    assert figures["g_open_margin_ns"] == pytest.approx(-22.0, abs=1.1)


def test_enable_conductance_kept_to_the_end(tmp_path):
    write(tmp_path / "mux_enable.dat", enable_record(opens=None))
    figures = supply.enable(tmp_path)
    assert figures["g_open_margin_ns"] == pytest.approx((TIME[-1] - 2.010e-6) * 1e9, abs=1.1)


def test_enable_stim_left_on_a_rail_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "mux_enable.dat", enable_record(end_stim=3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main(["supply", "mux_enable"]) == 1
    assert "rail0" in capsys.readouterr().err


def supply_record(vgate_at, vdd_at, drive_at, vdd_lost_at=None, powerup_sense=0.4, loss_sense=0.7, end_stim=0.0):
    vdd = np.clip((TIME - vdd_at) / 1e-6, 0, 1) * 1.8
    if vdd_lost_at is not None:
        vdd = vdd * np.clip(1 - (TIME - vdd_lost_at) / 1e-6, 0, 1)
    vgate = np.clip((TIME - vgate_at) / 1e-6, 0, 1) * 5.0
    drive = np.where(TIME > drive_at, vdd, 0.0)
    lost = vdd_lost_at if vdd_lost_at is not None else TIME[-1]
    stim = np.where((TIME > drive_at) & (TIME < lost + 0.4e-6), RAIL6, 0.0)
    stim[-1] = end_stim
    sense = np.zeros_like(TIME)
    sense[np.searchsorted(TIME, vgate_at + 0.5e-6)] = powerup_sense
    if vdd_lost_at is not None:
        sense[np.searchsorted(TIME, vdd_lost_at + 0.3e-6)] = loss_sense
    columns = {"v(vdd)": vdd, "v(vgate)": vgate, "v(drive)": drive, "v(stim)": stim, "v(sense)": sense,
               "v(rail6)": np.clip((TIME - vgate_at) / 1e-6, 0, 1) * RAIL6}
    # 3 mA from rail 5 into rail 1 during power-up, 7 mA from rail 6 into rail 0 after vdd is lost
    columns.update(rails({5: step(vgate_at + 0.5e-6, 0.0, 3e-3) * step(vgate_at + 0.6e-6, 1.0, 0.0)},
                         {1: step(vgate_at + 0.5e-6, 0.0, 3e-3) * step(vgate_at + 0.6e-6, 1.0, 0.0)}))
    if vdd_lost_at is not None:
        pulse = step(vdd_lost_at + 0.3e-6, 0.0, 7e-3) * step(vdd_lost_at + 0.35e-6, 1.0, 0.0)
        columns["i(virail6)"] = columns["i(virail6)"] + pulse
        columns["i(virail0)"] = columns["i(virail0)"] - pulse
    return columns


def test_vgate_first_windows(tmp_path):
    write(tmp_path / "mux_vgate_first.dat", supply_record(0.1e-6, 1.5e-6, 3e-6, vdd_lost_at=4e-6))
    figures = supply.vgate_first(tmp_path)
    assert figures["powerup_sense_peak_v"] == pytest.approx(0.4)
    assert figures["powerup_between_ua"] == pytest.approx(3000.0)
    assert figures["loss_sense_peak_v"] == pytest.approx(0.7)
    assert figures["loss_between_ua"] == pytest.approx(7000.0)
    # vdd is 5% down 50 ns after 4 us, and stim leaves rail 6 at 4.4 us
    assert figures["loss_rail0_us"] == pytest.approx(0.35, abs=0.002)


def test_vgate_first_needs_the_order(tmp_path):
    write(tmp_path / "mux_vgate_first.dat", supply_record(1.5e-6, 0.1e-6, 3e-6, vdd_lost_at=4e-6))
    with pytest.raises(measure.MeasureError, match="before vdd"):
        supply.vgate_first(tmp_path)


def test_vgate_first_stim_left_on_a_rail_fails(tmp_path):
    write(tmp_path / "mux_vgate_first.dat", supply_record(0.1e-6, 1.5e-6, 3e-6, vdd_lost_at=4e-6, end_stim=RAIL6))
    with pytest.raises(measure.MeasureError, match="rail0"):
        supply.vgate_first(tmp_path)


def test_vdd_first_windows(tmp_path):
    write(tmp_path / "mux_vdd_first.dat", supply_record(1.5e-6, 0.1e-6, 3e-6, powerup_sense=0.9, end_stim=RAIL6))
    figures = supply.vdd_first(tmp_path)
    assert figures["powerup_sense_peak_v"] == pytest.approx(0.9)
    assert figures["powerup_between_ua"] == pytest.approx(3000.0)
    assert figures["sense_peak_v"] == pytest.approx(0.9)
    write(tmp_path / "mux_vdd_first.dat", supply_record(0.1e-6, 1.5e-6, 3e-6))
    with pytest.raises(measure.MeasureError, match="before vgate"):
        supply.vdd_first(tmp_path)


def test_vdd_first_drive_glitch_below_mid_supply(tmp_path):
    # drive couples up to 0.6 V as vgate comes up, which must not end the power-up window before its 0.9 V sense peak
    columns = supply_record(1.5e-6, 0.1e-6, 3e-6, powerup_sense=0.9, end_stim=RAIL6)
    columns["v(drive)"] = np.where((TIME > 1.7e-6) & (TIME < 1.75e-6), 0.6, columns["v(drive)"])
    write(tmp_path / "mux_vdd_first.dat", columns)
    figures = supply.vdd_first(tmp_path)
    assert figures["powerup_sense_peak_v"] == pytest.approx(0.9)
    assert figures["powerup_between_ua"] == pytest.approx(3000.0)


def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main(["supply", "mux_vdd_first"]) == 1
    (tmp_path / "mux_vdd_first.dat").write_text("time v(vdd)\n0 0\n1e-9 x\n")
    assert supply.main(["supply", "mux_vdd_first"]) == 1
    assert supply.main(["supply", "nothing"]) == 2


def test_between_rails_takes_the_smaller_sum(tmp_path):
    # the electrode returns 4 mA into rail 0 while rail 6 leaks 1 mA into it
    columns = rails({6: np.full_like(TIME, 1e-3)}, {0: np.full_like(TIME, 5e-3)})
    write(tmp_path / "r.dat", columns)
    assert supply.between_rails(supply.waveform.read(tmp_path / "r.dat")) == pytest.approx(1e-3)


@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_enable_first_bit_to_fall_counts(tmp_path, first, second):
    columns = enable_record(opens=2.030e-6, bit=first)
    columns[f"v(code_q{second})"] = step(2.050e-6, 1.8, 0.0)
    write(tmp_path / "mux_enable.dat", columns)
    assert supply.enable(tmp_path)["g_open_margin_ns"] == pytest.approx(20.0, abs=1.1)


CASES = Path(__file__).parent / "cases"


def power_down_folder(folder, ordered="power_down_ordered.dat", loss="power_down_vgate_loss.dat", change=()):
    """Both runs of the power-down deck in a folder, with changes to the ordered run as (name, time in us, value)."""
    (folder / "mux_vgate_loss.dat").write_bytes((CASES / loss).read_bytes())
    lines = (CASES / ordered).read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    for name, at, value in change:
        rows[np.isclose(rows[:, 0], at * 1e-6), names.index(name)] = value
    with open(folder / "mux_power_down.dat", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.6g")
    return folder


def test_power_down_known_answers(tmp_path):
    # the drive edge's 500 uA overlap, its 20 uA out of vgate and its 0.5 V on sense come before the rails go down,
    # and the 50 uA drawn from vgate flows the other way
    figures = supply.power_down(power_down_folder(tmp_path))
    assert figures["down_between_ua"] == pytest.approx(3.0)
    assert figures["down_into_vgate_ua"] == pytest.approx(6.0)
    assert figures["down_sense_peak_v"] == pytest.approx(0.3)
    assert figures["loss_between_ua"] == pytest.approx(11400.0)
    assert figures["loss_into_vgate_ua"] == pytest.approx(300000.0)
    assert figures["loss_sense_peak_v"] == pytest.approx(0.21)


@pytest.mark.parametrize("swap", [False, True])
def test_power_down_takes_the_worst_in_either_order(tmp_path, swap):
    # swapped, 2 uA flows between rails before 3 uA, and 4 uA into vgate before 6 uA
    change = []
    if swap:
        for name, first, second in (("i(virail5)", 0.0, 3e-6), ("i(virail1)", 0.0, -3e-6), ("i(virail4)", 2e-6, 0.0),
                                    ("i(virail2)", -2e-6, 0.0)):
            change += [(name, 4.5, first), (name, 4.7, second)]
        change += [("i(vivgate)", 6.5, -4e-6), ("i(vivgate)", 6.75, -6e-6)]
    figures = supply.power_down(power_down_folder(tmp_path, change=change))
    assert figures["down_between_ua"] == pytest.approx(3.0)
    assert figures["down_into_vgate_ua"] == pytest.approx(6.0)


def test_power_down_needs_the_order(tmp_path):
    folder = power_down_folder(tmp_path, loss="power_down_ordered.dat")
    with pytest.raises(measure.MeasureError, match="vgate must go down before rails"):
        supply.power_down(folder)


def test_power_down_rail_above_vgate_fails(tmp_path):
    folder = power_down_folder(tmp_path, change=[("v(vgate)", 2, 4.0)])
    with pytest.raises(measure.MeasureError, match="above vgate"):
        supply.power_down(folder)


def test_power_down_stim_off_rail3_fails(tmp_path):
    folder = power_down_folder(tmp_path, change=[("v(stim)", 4, 1.5)])
    with pytest.raises(measure.MeasureError, match="rail 3"):
        supply.power_down(folder)


def test_power_down_missing_run_fails(tmp_path, monkeypatch):
    power_down_folder(tmp_path)
    (tmp_path / "mux_vgate_loss.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply.main(["supply", "mux_power_down"]) == 1
