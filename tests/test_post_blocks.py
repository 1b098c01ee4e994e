import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402


def run_main(name, record, monkeypatch, capsys):
    """Run a script's main on a record in memory and return its figures as printed."""
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    monkeypatch.setattr(measure, "load", lambda path: record if path == os.path.join("records", name + ".txt") else None)
    post(name).main()
    lines = capsys.readouterr().out.splitlines()
    return lines, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def pulse(phase, start, stop, edge):
    """0 to 1 and back within each period, with linear edges centred on start and stop."""
    phase = phase % 1.0
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def collect(figures):
    """Figures yielded before a refusal, and the refusal."""
    found = {}
    with pytest.raises(measure.MeasureError) as refusal:
        for name, value in figures:
            found[name] = value
    return found, str(refusal.value)


@pytest.mark.parametrize("name", ["clock", "detector"])
def test_missing_record_fails(name, tmp_path):
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert f"{name}.txt: cannot read" in result.stderr


@pytest.mark.parametrize("name", ["clock", "detector"])
def test_garbled_record_fails(name, tmp_path):
    (tmp_path / f"{name}.txt").write_text("time v(vin) v(phi1)\n0 0.5 0\n1e-9 0.5 0.2.5\n2e-9 0.5 0.5\n")
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert f"{name}.txt:3: not a number" in result.stderr


# clock chain

SWEEP = ([("4S", level) for level in (0.36, 0.38, 0.395)]
         + [("3S", level) for level in (0.36, 0.38, 0.40, 0.42, 0.44, 0.46, 0.48, 0.485)]
         + [("2S", level) for level in (0.445, 0.46, 0.48, 0.50, 0.52, 0.54, 0.56, 0.58, 0.60, 0.62, 0.64, 0.65)])
SELECTS = {"2S": "v(sel0)", "3S": "v(sel1)", "4S": "v(sel2)"}
POINT = 6e-6
AT_050 = SWEEP.index(("2S", 0.50))


def clock_record(sweep=SWEEP, periods=None, vosc=None, overlap=0.5e-6, phi2_at=0.5, duty=0.4, step=2e-9):
    """One point per 6 us with a whole number of clock periods, each point starting a quarter period in."""
    count = len(sweep)
    periods = np.arange(6, 6 + count) if periods is None else np.asarray(periods)
    vosc = 0.25 + 1e-3 * np.arange(count) if vosc is None else np.asarray(vosc)
    per_point = round(POINT / step)
    point = np.arange(count * per_point) // per_point
    t = np.arange(count * per_point) * step
    within = t - point * POINT
    first = 0.25 + np.concatenate(([0], np.cumsum(periods)[:-1]))
    phase = first[point] + periods[point] / POINT * within

    src = np.array([level for _, level in sweep])[point]
    vin = src - 0.01
    record = {"time": t, "v(src)": src, "v(vin)": vin}

    # the next band's line rises before the last one falls
    for band, line in SELECTS.items():
        held = np.array([name == band for name, _ in sweep])
        before = np.concatenate(([False], held[:-1]))
        record[line] = np.where(held[point] | (before[point] & (within < overlap)), 1.5, 0.0)

    phi1 = vin * pulse(phase, 0.05, 0.05 + duty, 0.04)
    record.update({
        "v(ck)": phi1,
        "v(phi1)": phi1,
        "v(phi2)": vin * pulse(phase, 0.05 + phi2_at, 0.05 + phi2_at + duty, 0.04),
        "v(xclk.vosc)": vosc[point],
        "i(vclk)": (1.0 + 0.1 * np.arange(count))[point] * 1e-6,
        "i(vload)": (5.0 + 0.2 * np.arange(count))[point] * 1e-6,
    })
    return record


def test_clock_known_sweep():
    found = dict(post("clock").figures(clock_record()))
    assert found["f_ratio"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_min_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert found["f_max_mhz"] == pytest.approx(28 / 6, rel=1e-4)
    ends = {"f_4s_lo_mhz": 6, "f_4s_hi_mhz": 8, "f_3s_lo_mhz": 9, "f_3s_hi_mhz": 16,
            "f_2s_lo_mhz": 17, "f_2s_hi_mhz": 28}
    for name, periods in ends.items():
        assert found[name] == pytest.approx(periods / 6, rel=1e-4), name
    assert found["vosc_spread_mv"] == pytest.approx(22.0, rel=1e-6)
    assert found["vosc_mv"] == pytest.approx(264.0, rel=1e-6)


def test_clock_currents_at_the_050_point():
    found = dict(post("clock").figures(clock_record()))
    assert found["i_clockgen_ua"] == pytest.approx(1.0 + 0.1 * AT_050, rel=1e-6)
    assert found["i_loads_ua"] == pytest.approx(5.0 + 0.2 * AT_050, rel=1e-6)
    assert found["p_050_uw"] == pytest.approx((6.0 + 0.3 * AT_050) * 0.49, rel=1e-6)


def test_clock_ratio_is_highest_over_lowest_in_either_order():
    falling = np.arange(6, 6 + len(SWEEP))[::-1]
    found = dict(post("clock").figures(clock_record(periods=falling)))
    assert found["f_ratio"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_min_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert found["f_max_mhz"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_4s_lo_mhz"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_2s_hi_mhz"] == pytest.approx(1.0, rel=1e-4)


def test_clock_ratio_from_a_middle_extreme():
    periods = np.full(len(SWEEP), 12)
    periods[5], periods[17] = 30, 8
    found = dict(post("clock").figures(clock_record(periods=periods)))
    assert found["f_ratio"] == pytest.approx(30 / 8, rel=1e-4)


def test_clock_vosc_spread_in_either_order():
    falling = 0.25 + 1e-3 * np.arange(len(SWEEP))[::-1]
    found = dict(post("clock").figures(clock_record(vosc=falling)))
    assert found["vosc_spread_mv"] == pytest.approx(22.0, rel=1e-6)
    assert found["vosc_mv"] == pytest.approx(250.0 + len(SWEEP) - 1 - AT_050, rel=1e-6)

    peaked = np.full(len(SWEEP), 0.25)
    peaked[7], peaked[16] = 0.28, 0.24
    found = dict(post("clock").figures(clock_record(vosc=peaked)))
    assert found["vosc_spread_mv"] == pytest.approx(40.0, rel=1e-6)


@pytest.mark.parametrize("phi2_at", [0.52, 0.48])
def test_clock_dead_time_is_the_shorter_gap(phi2_at):
    found = dict(post("clock").figures(clock_record(phi2_at=phi2_at)))
    period = POINT / (6 + AT_050)
    assert found["dead_time_ns"] == pytest.approx(0.08 * period * 1e9, rel=1e-3)


def test_clock_overlapping_phases_give_negative_dead_time():
    found = dict(post("clock").figures(clock_record(phi2_at=0.42, duty=0.48)))
    period = POINT / (6 + AT_050)
    assert found["dead_time_ns"] == pytest.approx(-0.06 * period * 1e9, rel=1e-3)


def test_clock_main_prints_in_order(monkeypatch, capsys):
    lines, found = run_main("clock", clock_record(), monkeypatch, capsys)
    assert lines[0].startswith("vosc_spread_mv = ")
    assert lines[1] == "vosc, dead time and currents at the 2S point 0.500 V"
    assert lines[3] == "point 4S 0.360 V: 1.000 MHz, vosc 250.0 mV"
    assert lines[-1].startswith("p_050_uw = ")
    assert found["f_ratio"] == pytest.approx(28 / 6, rel=1e-4)


def test_clock_stopped_point_still_gives_vosc():
    record = clock_record()
    stopped = (record["time"] >= 3 * POINT) & (record["time"] < 4 * POINT)
    record["v(phi1)"] = np.where(stopped, 0.0, record["v(phi1)"])
    found, refusal = collect(post("clock").figures(record))
    assert set(found) == {"vosc_spread_mv", "vosc_mv"}
    assert "fewer than three rising edges" in refusal


@pytest.mark.parametrize("dropped, message", [
    (("4S", 0.36), "4S runs 0.38 to 0.395 V, not 0.36 to 0.395 V"),
    (("2S", 0.65), "2S runs 0.445 to 0.64 V, not 0.445 to 0.65 V"),
    (("3S", 0.42), "3S steps by more than 20 mV"),
])
def test_clock_refuses_a_short_sweep(dropped, message):
    sweep = [point for point in SWEEP if point != dropped]
    with pytest.raises(measure.MeasureError, match=message):
        dict(post("clock").figures(clock_record(sweep=sweep)))


def test_clock_refuses_a_missing_band():
    sweep = [point for point in SWEEP if point[0] != "4S"]
    with pytest.raises(measure.MeasureError, match="no 4S point"):
        dict(post("clock").figures(clock_record(sweep=sweep)))


def test_clock_refuses_two_select_lines_held():
    with pytest.raises(measure.MeasureError, match="2 select lines high"):
        dict(post("clock").figures(clock_record(overlap=5.5e-6)))


# detector thresholds

START = 40e-6
BOTTOM, TOP = 0.345, 0.495
UP_RATE, DOWN_RATE = 100.0, 125.0
TURN = START + (TOP - BOTTOM) / UP_RATE


def rising_at(level):
    return START + (level - BOTTOM) / UP_RATE


def falling_at(level):
    return TURN + (TOP - level) / DOWN_RATE


def flag(t, rail, switches, width=4e-6):
    """High at first, then toggled at each of the given times with a linear edge."""
    state = np.ones_like(t)
    for count, at in enumerate(switches):
        edge = np.clip((t - at) / width + 0.5, 0, 1)
        state = state - edge if count % 2 == 0 else state + edge
    return rail * state


def detector_record(low=(0.380, 0.370), high=(0.472, 0.458)):
    """Thresholds are given as (rising, falling) input voltages."""
    t = np.arange(0, 2.8e-3, 1e-6)
    rail = 1.5 * np.clip(t / 10e-6, 0, 1)
    return {
        "time": t,
        "v(vin)": np.interp(t, [0, START, TURN, falling_at(BOTTOM)], [BOTTOM, BOTTOM, TOP, BOTTOM]),
        "v(lo1)": flag(t, rail, [rising_at(low[0]), falling_at(low[1])]),
        "v(lo2)": flag(t, rail, [rising_at(high[0]), falling_at(high[1])]),
        "v(vout)": rail,
    }


def test_detector_known_thresholds():
    found = post("detector").figures(detector_record())
    assert found["rise_low_v"] == pytest.approx(0.380, abs=1e-6)
    assert found["fall_low_v"] == pytest.approx(0.370, abs=1e-6)
    assert found["rise_high_v"] == pytest.approx(0.472, abs=1e-6)
    assert found["fall_high_v"] == pytest.approx(0.458, abs=1e-6)
    assert found["hyst_low_mv"] == pytest.approx(10.0, abs=1e-3)
    assert found["hyst_high_mv"] == pytest.approx(14.0, abs=1e-3)


def test_detector_hysteresis_sign_follows_the_thresholds():
    found = post("detector").figures(detector_record(low=(0.370, 0.380), high=(0.466, 0.470)))
    assert found["rise_low_v"] == pytest.approx(0.370, abs=1e-6)
    assert found["fall_low_v"] == pytest.approx(0.380, abs=1e-6)
    assert found["hyst_low_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert found["hyst_high_mv"] == pytest.approx(-4.0, abs=1e-3)


def test_detector_main_prints_in_order(monkeypatch, capsys):
    lines, found = run_main("detector", detector_record(), monkeypatch, capsys)
    assert [line.split(" = ")[0] for line in lines] == [
        "rise_low_v", "rise_high_v", "fall_low_v", "fall_high_v", "hyst_low_mv", "hyst_high_mv"]
    assert found["hyst_high_mv"] == pytest.approx(14.0, abs=1e-3)


def test_detector_refuses_a_flag_that_switches_twice():
    record = detector_record()
    t, rail = record["time"], record["v(vout)"]
    record["v(lo1)"] = flag(t, rail, [rising_at(0.380), rising_at(0.385), rising_at(0.390), falling_at(0.370)])
    with pytest.raises(measure.MeasureError, match="expected one fall of the flag through 0.75 V, found 2"):
        post("detector").figures(record)


def test_detector_refuses_a_flag_that_never_switches():
    record = detector_record()
    record["v(lo2)"] = flag(record["time"], record["v(vout)"], [])
    with pytest.raises(measure.MeasureError, match="found 0"):
        post("detector").figures(record)


def test_detector_refuses_a_flag_low_at_the_start():
    record = detector_record()
    record["v(lo2)"] = np.where(record["time"] < 50e-6, 0.0, record["v(lo2)"])
    with pytest.raises(measure.MeasureError, match=r"v\(lo2\) is not high below both thresholds"):
        post("detector").figures(record)


def test_detector_refuses_a_ramp_without_a_turn():
    record = detector_record()
    keep = record["time"] < TURN
    with pytest.raises(measure.MeasureError, match="no turning point"):
        post("detector").figures({name: values[keep] for name, values in record.items()})
