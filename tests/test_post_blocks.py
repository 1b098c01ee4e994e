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
