import numpy as np
import pytest

from pitch_ribbon import measure


def ramp(stop=1.0, points=1001):
    time = np.linspace(0, stop, points)
    return time, 2 * time


def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 1, 10001)
    value = np.sin(2 * np.pi * 2 * time)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 24, 1 / 2 + 1 / 24], abs=1e-4)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 24, 1 / 2 + 5 / 24], abs=1e-4)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(*ramp(), 0.5, "both")


def test_first_crossing_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(*ramp(), 5.0, "rise")


def test_average_of_a_ramp():
    time, value = ramp()
    assert measure.average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(time, value, 0.25, 0.75) == pytest.approx(1.0)
    assert measure.integral(time, value, 0.0, 0.5) == pytest.approx(0.25)


def test_window_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.average(*ramp(), 0.5, 1.5)


def clock_and_drive(drive_at=10.2e-6, drive_until=80e-6, stop=70e-6):
    time = np.arange(0, stop, 1e-9)
    clock = np.where((time % 500e-9) < 250e-9, 1.8, 0.0)
    drive = np.where((time > drive_at) & (time < drive_until), 1.8, 0.0)
    return time, clock, drive


def test_pulse_window_starts_at_the_edge_before_drive():
    time, clock, drive = clock_and_drive()
    start, stop = measure.pulse_window(time, clock, drive, 0.9, 100)
    assert start == pytest.approx(10.0e-6, abs=2e-9)
    assert stop - start == pytest.approx(50e-6, rel=1e-6)


def test_pulse_window_needs_a_clock_edge_before_drive():
    # the clock is high from time zero, so its first rising edge is at 0.5 us
    time, clock, drive = clock_and_drive(drive_at=0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.pulse_window(time, clock, drive, 0.9, 100)


def test_pulse_window_after_a_time():
    # a first drive too short for the 100 cycles, and a second from just after the edge of 80 us, where the
    # window opens when it is looked for from 50 us on
    time, clock, drive = clock_and_drive(drive_until=40e-6, stop=140e-6)
    drive = np.where(time > 80.2e-6, 1.8, drive)
    start, stop = measure.pulse_window(time, clock, drive, 0.9, 100, after=50e-6)
    assert start == pytest.approx(80.0e-6, abs=2e-9)
    assert stop - start == pytest.approx(50e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="drive falls within"):
        measure.pulse_window(time, clock, drive, 0.9, 100)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.pulse_window(time, clock, drive, 0.9, 100, after=90e-6)


def test_clock_period_needs_three_edges():
    time = np.arange(0, 1.3e-6, 1e-9)
    clock = np.where((time % 500e-9) < 250e-9, 0.0, 1.8)
    period, edges = measure.clock_period(time, clock, 0.9)
    assert period == pytest.approx(500e-9, abs=1e-9)
    assert edges == pytest.approx([250e-9, 750e-9, 1250e-9], abs=1e-9)
    inside = time < 1.2e-6
    with pytest.raises(measure.MeasureError):
        measure.clock_period(time[inside], clock[inside], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.clock_period(time, np.zeros_like(time), 0.9)


def test_pulse_window_needs_the_whole_pulse():
    time, clock, drive = clock_and_drive(drive_until=40e-6)
    with pytest.raises(measure.MeasureError):
        measure.pulse_window(time, clock, drive, 0.9, 100)
    time, clock, drive = clock_and_drive(stop=30e-6)
    with pytest.raises(measure.MeasureError):
        measure.pulse_window(time, clock, drive, 0.9, 100)


def test_error_sign_and_size():
    assert measure.error_pct(1.01e-3, 1e-3) == pytest.approx(1.0)
    assert measure.error_pct(0.98e-3, 1e-3) == pytest.approx(-2.0)


def test_error_refuses_a_zero_target():
    with pytest.raises(measure.MeasureError):
        measure.error_pct(1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(np.float64(1e-3), np.float64(-0.0))


def test_efficiency():
    assert measure.efficiency_pct(7.0, [4.0, 6.0, 0.0]) == pytest.approx(70.0)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(1.0, [0.0])


def test_zero_slope_offset():
    # slope = -(v - 0.2003) / tau: the offset sits 0.3 mV above vref
    levels = (0.198, 0.202)
    slopes = [-(level - 0.2003) / 1e-6 for level in levels]
    assert measure.zero_slope_offset(levels, slopes) - 0.2 == pytest.approx(0.3e-3, abs=1e-9)
    assert measure.zero_slope_offset(levels[::-1], slopes[::-1]) - 0.2 == pytest.approx(0.3e-3, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.zero_slope_offset(levels, [1.0, 1.0])


def test_zero_slope_offset_needs_two_levels():
    with pytest.raises(measure.MeasureError):
        measure.zero_slope_offset((0.2, 0.2), (-1e3, 1e3))
    with pytest.raises(measure.MeasureError):
        measure.zero_slope_offset((0.2, 0.2), (1e3, -1e3))


def test_slope_of_a_ramp():
    time, value = ramp()
    assert measure.slope(time, value, 0.1, 0.9) == pytest.approx(2.0)


def test_slope_weights_time_not_points():
    # a ramp of slope 2 sampled every 10 ms, with a 1 ms glitch at 0.25 s sampled every 10 us: the glitch holds
    # 0.1% of the time but most of the points, and a fit to the raw points would follow it
    coarse = np.linspace(0, 1, 101)
    fine = np.linspace(0.25, 0.251, 101)
    time = np.union1d(coarse, fine)
    value = 2 * time + np.where((time > 0.25) & (time < 0.251), 0.5, 0.0)
    assert measure.slope(time, value, 0.0, 1.0) == pytest.approx(2.0, rel=2e-3)
    inside = (time >= 0) & (time <= 1)
    assert abs(np.polyfit(time[inside], value[inside], 1)[0] - 2.0) > 0.1


def test_slope_needs_three_points():
    time, value = ramp(points=11)
    assert measure.slope(time, value, 0.05, 0.35) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.slope(time, value, 0.05, 0.25)
    with pytest.raises(measure.MeasureError):
        measure.slope(time, value, 0.42, 0.48)


def test_rail_index_rounds_to_the_nearest_rail():
    assert list(measure.rail_index([0.02, 0.70, 1.20, 3.60, 4.70, -0.3], 4.5)) == [0, 1, 2, 5, 6, 0]
    with pytest.raises(measure.MeasureError):
        measure.rail_index([1.0], 0.0)


def test_late_cycles_against_their_own_edge():
    edges = np.arange(5) * 500e-9
    # 30 ns after edge 1 is on time, 260 ns after edge 2 is late, and a change before edge 0 belongs to no cycle
    changes = [-100e-9, 530e-9, 1260e-9, 1230e-9, 1290e-9]
    assert measure.late_cycles(edges, changes, 100e-9) == pytest.approx([1000e-9])
    assert measure.late_cycles(edges, changes[::-1], 100e-9) == pytest.approx([1000e-9])
    assert measure.late_cycles(edges, [2150e-9], 100e-9) == pytest.approx([2000e-9])
    assert measure.late_cycles(edges, [], 100e-9).size == 0
    # 0.5 ns ahead of edge 3 is late for cycle 2 unless it may lead the edge by 2 ns
    assert measure.late_cycles(edges, [1499.5e-9], 100e-9) == pytest.approx([1000e-9])
    assert measure.late_cycles(edges, [1499.5e-9], 100e-9, lead=2e-9).size == 0
    assert measure.late_cycles(edges, [1490e-9], 100e-9, lead=2e-9) == pytest.approx([1000e-9])
    with pytest.raises(measure.MeasureError):
        measure.late_cycles(edges[:1], changes, 100e-9)


def test_step_and_output_changes():
    time = np.arange(6) * 1.0
    assert list(measure.step_changes(time, [0, 0, 3, 3, 2, 2])) == [2.0, 4.0]
    rising, falling = np.array([0, 0, 2, 2, 2, 2.0]), np.array([2, 2, 2, 2, 0, 0.0])
    assert list(measure.output_changes(time, [falling, rising], 1.0)) == [1.5, 3.5]


def test_largest_jump_in_both_orders():
    time = np.arange(0, 10, 0.25)
    edges = np.arange(10) * 1.0
    rails = np.repeat([0, 0, 3, 4, 6, 3, 4, 0, 0, 0], 4)
    driven = np.repeat([0, 0, 1, 1, 1, 1, 1, 0, 0, 0], 4)
    # the steps onto rail 3 and back to rail0 change the drive state, so 6 to 3 is the largest
    assert measure.largest_jump(time, edges, rails, driven) == 3
    assert measure.largest_jump(time, edges, rails[::-1].copy(), driven[::-1].copy()) == 3
    # read half a sample ahead of each edge, every cycle's rail is the one before it
    assert measure.largest_jump(time, edges, rails, driven, lead=0.3) == 3
    # a glitch to rail 1 at the instant of edge 5 is read only without a lead
    glitch = rails.copy()
    glitch[20] = 1
    assert measure.largest_jump(time, edges, glitch, driven) == 5
    assert measure.largest_jump(time, edges, glitch, driven, lead=0.1) == 3
    with pytest.raises(measure.MeasureError):
        measure.largest_jump(time, edges[:2], rails, driven)


def test_rail_excursions_above_both_neighbours():
    time = np.arange(0, 5, 0.01)
    edges = np.arange(1, 5) * 1.0
    rails = np.where(time < 2, 3, 2)
    assert measure.rail_excursions(time, edges, rails, 0.1, 0.02).size == 0
    # rail 5 for 30 ms after edge 3, and a step down and back up at edge 4, which is no excursion
    rails = np.where((time >= 3.0) & (time < 3.03), 5, rails)
    rails = np.where((time >= 4.0) & (time < 4.05), 1, rails)
    assert measure.rail_excursions(time, edges, rails, 0.1, 0.02) == pytest.approx([3.0])
    with pytest.raises(measure.MeasureError):
        measure.rail_excursions(time, edges[:1], rails, 0.1)
