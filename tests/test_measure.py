import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(frequency, duty=0.5, stop=20e-6, high=0.5, edge=5e-9, step=1e-9):
    t = np.arange(0, stop, step)
    phase = (t * frequency) % 1.0
    period = 1 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((duty * period + edge - phase * period) / edge, 0, 1)
    return t, high * np.minimum(rise, fall)


# wrdata files

def test_load_reads_names_and_columns():
    data = measure.load(os.path.join(CASES, "wrdata_rc.txt"))
    assert set(data) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert data["time"][0] == 0.0
    assert data["v(a)"][2] == pytest.approx(2e-3)


def test_load_drops_repeated_time_points():
    data = measure.load(os.path.join(CASES, "wrdata_rc.txt"))
    assert np.all(np.diff(data["time"]) > 0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_no_header.txt", "wrdata_empty.txt"])
def test_load_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.load(os.path.join(CASES, name))


def test_load_refuses_missing_file():
    with pytest.raises(MeasureError):
        measure.load(os.path.join(CASES, "no_such_file.txt"))


# time averages

def test_average_of_offset_sine_over_whole_periods():
    t = np.linspace(0, 10e-6, 20001)
    y = 1.5 + 0.2 * np.sin(2 * math.pi * 1e6 * t)
    assert measure.average(t, y, 1e-6, 9e-6) == pytest.approx(1.5, abs=1e-6)


def test_integral_of_ramp_between_unaligned_points():
    t = np.linspace(0, 1, 11)
    assert measure.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.75 ** 2 - 0.25 ** 2)


def test_average_refuses_window_outside_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.average(t, t, 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.average(t, t, 0.6, 0.4)


def test_peak_to_peak_counts_only_the_window():
    t = np.linspace(0, 2, 2001)
    y = np.where(t < 1, 5.0, 1.0 + 0.01 * np.sin(40 * t))
    assert measure.peak_to_peak(t, y, 1.1, 2.0) == pytest.approx(0.02, rel=0.01)


# edges and frequency

def test_crossings_rise_and_fall_are_not_swapped():
    t, y = square(1e6, duty=0.3, stop=3e-6)
    rises = measure.crossings(t, y, 0.25, "rise")
    falls = measure.crossings(t, y, 0.25, "fall")
    assert rises[0] == pytest.approx(2.5e-9, abs=0.2e-9)
    assert falls[0] == pytest.approx(0.3e-6 + 2.5e-9, abs=0.2e-9)


def test_frequency_known_square():
    t, y = square(1.25e6)
    assert measure.frequency(t, y, 0.25, 2e-6, 19e-6) == pytest.approx(1.25e6, rel=1e-3)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.25, 0, 1e-6)


def test_whole_periods_span_integer_cycles():
    t, y = square(1e6)
    start, stop = measure.whole_periods(t, y, 0.25, 2.1e-6, 9.9e-6)
    assert start == pytest.approx(3e-6, abs=5e-9)
    assert (stop - start) * 1e6 == pytest.approx(6.0, abs=1e-3)


def test_ratio_takes_highest_over_lowest_in_either_order():
    assert measure.ratio_highest_lowest([1.0, 3.0, 2.0]) == pytest.approx(3.0)
    assert measure.ratio_highest_lowest([3.0, 1.0, 2.0]) == pytest.approx(3.0)


def test_ratio_refuses_zero_and_single_value():
    with pytest.raises(MeasureError):
        measure.ratio_highest_lowest([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.ratio_highest_lowest([1.0])


# non-overlap gap

def phases(gap_one, gap_two, period=1e-6, stop=6e-6, step=0.1e-9, edge=1e-9):
    t = np.arange(0, stop, step)
    phase = t % period

    def pulse(start, stop):
        rise = np.clip((phase - start) / edge, 0, 1)
        fall = np.clip((stop - phase) / edge, 0, 1)
        return 0.5 * np.minimum(rise, fall)

    half = period / 2
    first = pulse(gap_two, half)
    second = pulse(half + gap_one, period)
    return t, first, second


# gaps run from mid-edge to mid-edge, so each is one edge time longer than the gap between ramps

def test_dead_time_picks_the_shorter_gap_in_either_order():
    t, first, second = phases(10e-9, 25e-9)
    assert measure.dead_time(t, first, second, 0.25, 1e-6, 5e-6) == pytest.approx(11e-9, abs=0.3e-9)
    t, first, second = phases(25e-9, 10e-9)
    assert measure.dead_time(t, first, second, 0.25, 1e-6, 5e-6) == pytest.approx(11e-9, abs=0.3e-9)


def test_dead_time_is_negative_for_overlapping_phases():
    t, first, second = phases(-8e-9, 20e-9)
    assert measure.dead_time(t, first, second, 0.25, 1e-6, 5e-6) == pytest.approx(-7e-9, abs=0.3e-9)


# thresholds and settling

def test_threshold_on_ramp_up_and_down():
    x = np.concatenate((np.linspace(0.3, 0.5, 2001), np.linspace(0.5, 0.3, 2001)))
    y = np.where(x > 0.38, 0.0, 1.0)
    y[2001:] = np.where(x[2001:] < 0.37, 1.0, 0.0)
    assert measure.threshold(x, y, 0.5, "fall") == pytest.approx(0.38, abs=2e-4)
    assert measure.threshold(x, y, 0.5, "rise") == pytest.approx(0.37, abs=2e-4)


def test_threshold_missing_crossing_fails():
    x = np.linspace(0.3, 0.5, 101)
    with pytest.raises(MeasureError):
        measure.threshold(x, np.ones_like(x), 0.5, "fall")


def test_settle_time_of_first_order_step():
    t = np.linspace(0, 100e-6, 100001)
    tau = 10e-6
    y = np.where(t < 5e-6, 0.0, 1.4 * (1 - np.exp(-(t - 5e-6) / tau)))
    found = measure.settle_time(t, y, 0.9, 5e-6, 90e-6)
    assert found == pytest.approx(tau * math.log(10), rel=0.01)


def test_settle_time_without_a_step_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, 0.7), 0.9, 0.0, 0.5)


def test_emit_refuses_nan(capsys):
    measure.emit("vout", 1.25)
    assert capsys.readouterr().out == "vout = 1.25\n"
    with pytest.raises(MeasureError):
        measure.emit("vout", float("nan"))
