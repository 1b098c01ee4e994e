import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

STEP = 0.1e-6


def schedule(t):
    """The deck's rail: held at 1.5 V, slow ramp 1.75 to 2.0 V and back, then fast edges."""
    points = [(0, 0), (20e-6, 1.5), (60e-6, 1.5), (65e-6, 1.75), (190e-6, 2.0), (315e-6, 1.75),
              (335e-6, 1.75), (336e-6, 2.0), (356e-6, 2.0), (357e-6, 1.75), (377e-6, 1.75)]
    return np.interp(t, *zip(*points))


def record(up=1.93, down=1.86, delay=1e-6):
    t = np.arange(0, 377e-6 + STEP / 2, STEP)
    vout = schedule(t)
    seen = schedule(t - delay)
    state = np.zeros(len(t))
    high = False
    for index, level in enumerate(seen):
        high = level > up if not high else level > down
        state[index] = high
    return {"time": t, "v(vout)": vout, "v(skip)": state * vout,
            "i(vskip)": np.full(len(t), 50e-9), "i(vbias)": np.full(len(t), 30e-9)}


def run_main(found_record, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    monkeypatch.setattr(measure, "load", lambda path: found_record)
    post("ovskip").main()
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_known_trips_and_delay():
    found = post("ovskip").figures(record())
    # the slow ramp adds 2 mV for each microsecond of delay
    assert found["trip_rise_v"] == pytest.approx(1.932, abs=0.001)
    assert found["trip_fall_v"] == pytest.approx(1.858, abs=0.001)
    assert found["hyst_mv"] == pytest.approx(74, abs=1)
    # skip jumps within one 0.1 us sample, which reads half a sample late
    assert found["delay_rise_us"] == pytest.approx(1.03, abs=0.05)
    assert found["delay_fall_us"] == pytest.approx(1.03, abs=0.05)
    assert found["power_uw"] == pytest.approx(0.075, rel=1e-3)
    assert found["bias_power_uw"] == pytest.approx(0.045, rel=1e-3)


def test_longer_delay_reads_longer():
    short = post("ovskip").figures(record(delay=0.5e-6))
    long = post("ovskip").figures(record(delay=2e-6))
    assert short["delay_rise_us"] == pytest.approx(0.53, abs=0.05)
    assert long["delay_rise_us"] == pytest.approx(2.03, abs=0.05)


def test_main_prints_every_figure(monkeypatch, capsys):
    found = run_main(record(), monkeypatch, capsys)
    assert list(found) == ["trip_rise_v", "trip_fall_v", "hyst_mv", "delay_rise_us", "delay_fall_us",
                           "power_uw", "bias_power_uw"]


def test_refuses_skip_that_never_rises():
    data = record(up=2.1)
    with pytest.raises(measure.MeasureError, match="rising edge of skip"):
        post("ovskip").figures(data)


def test_refuses_skip_high_at_the_held_rail():
    data = record(up=1.4, down=1.3)
    with pytest.raises(measure.MeasureError, match="not low at the held rail"):
        post("ovskip").figures(data)


def test_missing_record_fails(tmp_path):
    result = run_post("ovskip", tmp_path)
    assert result.returncode != 0
    assert "ovskip.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "ovskip.txt").write_text("time v(vout) v(skip)\n0 0 0\n1e-7 0.1 x\n2e-7 0.2 0\n")
    result = run_post("ovskip", tmp_path)
    assert result.returncode != 0
    assert "ovskip.txt:3: not a number" in result.stderr
