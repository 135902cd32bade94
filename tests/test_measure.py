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


def test_slope_of_a_ramp():
    time, value = ramp()
    assert measure.slope(time, value, 0.1, 0.9) == pytest.approx(2.0)


def test_worst_in_both_orders():
    assert measure.worst([-3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0]) == -3.0
    assert measure.worst([3.0, -2.0]) == 3.0
    assert measure.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
