import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402


def pulse(phase, start, stop, edge=0.01):
    phase = phase % 1.0
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def loaded_record(slope=1e3, running=True, demand=10.0):
    t = np.arange(0, 32e-6 + 1e-9, 2e-9)
    phase = t / 1e-6 if running else np.zeros_like(t)
    wave = np.sin(2 * np.pi * phase)
    return {
        "time": t,
        "v(vin)": 0.5 + 0.05 * wave,
        "v(vout)": 1.2 + slope * (t - 8e-6) + 0.02 * np.cos(2 * np.pi * phase),
        "i(vsrc)": -(40e-6 + 20e-6 * wave),
        "v(phi1)": 1.2 * pulse(phase, 0.025, 0.475),
        "v(run)": np.where(t > 3e-6, 1.2, 0.0),
        "v(flag)": np.zeros_like(t),
        "v(demand)": np.full_like(t, demand),
        "v(xarray.vg)": np.full_like(t, 1.6),
        "i(vline)": 2e-6 * (1 + np.sin(2 * np.pi * phase)),
    }


LEVELS = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10)


def stepped_record(currents=(14e-6, 12e-6, 11e-6, 9e-6, 8e-6, 6e-6, 4e-6, 1e-6, 0.5e-6),
                   plates=(0.28, 0.30, 0.32, 0.34, 0.35, 0.36, 0.36, 0.36, 0.36), back=0.0):
    t = np.arange(0, 76e-6 + 1e-9, 2e-9)
    step = np.clip(((t - 4e-6 - 1e-9) // 8e-6).astype(int), 0, 8)
    phase = t / 1e-6
    record = {
        "time": t,
        "v(vin)": np.full_like(t, 0.36),
        "v(vout)": np.array(LEVELS)[step],
        "i(vstep)": np.array(currents)[step] * (1 + 0.5 * np.sin(2 * np.pi * phase)),
        "v(flag)": np.ones_like(t),
        "v(xarray.vg)": np.array(LEVELS)[step] + 0.2,
        "v(run)": np.where(np.array(LEVELS)[step] > 0.72, np.array(LEVELS)[step], 0.0),
    }
    if back:
        window = pulse(phase, 0.5, 0.6, edge=1e-6)
        record["i(vstep)"] = np.array(currents)[step] * (1 - window) - back * window
    for cell, drop in (("1", 0.0), ("12", 0.01)):
        record[f"v(xarray.xcell{cell}.bot1)"] = (np.array(plates)[step] - drop) * pulse(phase, 0.025, 0.475)
    return record


def test_loaded_known_record():
    found = dict(post("array").figures(loaded_record()))
    assert found["vout"] == pytest.approx(1.2 + 1e3 * 21.025e-6, abs=1e-5)
    assert found["vout_drift_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["run"] == pytest.approx(1.2, rel=1e-9)
    assert found["vg"] == pytest.approx(1.6, rel=1e-9)
    assert found["pin_uw"] == pytest.approx(20.5, rel=1e-3)
    assert found["lines_ua"] == pytest.approx(2.0, rel=1e-3)
    assert found["pce_pct"] == pytest.approx(100 * found["vout"] * 10e-6 / 20.5e-6, rel=1e-3)


def test_loaded_drift_sign_follows_the_output():
    found = dict(post("array").figures(loaded_record(slope=-1e3)))
    assert found["vout_drift_mv"] == pytest.approx(-3.0, abs=0.01)


def test_no_load_gives_no_efficiency():
    found = dict(post("array").figures(loaded_record(demand=0.0)))
    assert "pce_pct" not in found
    assert found["pin_uw"] == pytest.approx(20.5, rel=1e-3)


def test_stepped_known_record():
    found = dict(post("array").figures(stepped_record()))
    for tag, current in (("070", 14), ("075", 12), ("085", 9), ("095", 6), ("105", 1), ("110", 0.5)):
        assert found[f"iout_{tag}_ua"] == pytest.approx(current, rel=1e-3)
    assert found["idraw_085_ua"] == pytest.approx(0.0, abs=1e-9)
    assert found["plate1_high_070_v"] == pytest.approx(0.28, abs=1e-6)
    assert found["plate12_high_075_v"] == pytest.approx(0.29, abs=1e-6)
    assert found["plate1_high_105_v"] == pytest.approx(0.36, abs=1e-6)
    assert found["plate1_held_075_v"] == pytest.approx(0.30, abs=0.005)
    assert found["plate12_held_075_v"] == pytest.approx(0.29, abs=0.005)
    assert found["vg_095_v"] == pytest.approx(1.15, rel=1e-9)
    assert found["run_070_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["run_075_v"] == pytest.approx(0.75, rel=1e-9)


def test_stepped_keeps_each_step_apart():
    found = dict(post("array").figures(stepped_record(currents=tuple(reversed(
        (14e-6, 12e-6, 11e-6, 9e-6, 8e-6, 6e-6, 4e-6, 1e-6, 0.5e-6))))))
    assert found["iout_070_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["iout_075_ua"] == pytest.approx(1, rel=1e-3)
    assert found["iout_110_ua"] == pytest.approx(14, rel=1e-3)


def test_stepped_drawn_current_is_counted_apart():
    found = dict(post("array").figures(stepped_record(back=20e-6)))
    # 20 uA drawn for a tenth of each period
    assert found["idraw_085_ua"] == pytest.approx(2.0, rel=0.02)
    assert found["iout_085_ua"] == pytest.approx(0.9 * 9 - 2.0, rel=0.02)


def test_stepped_held_level_follows_a_sagging_plate():
    record = stepped_record()
    phase = record["time"] / 1e-6 % 1.0
    sag = np.where(phase < 0.5, 0.1 * phase, 0.0)
    record["v(xarray.xcell1.bot1)"] = record["v(xarray.xcell1.bot1)"] - sag * (record["v(xarray.xcell1.bot1)"] > 0.1)
    found = dict(post("array").figures(record))
    assert found["plate1_high_075_v"] == pytest.approx(0.30, abs=0.005)
    assert found["plate1_held_075_v"] == pytest.approx(0.30 - 0.025, abs=0.005)


def test_stepped_refuses_a_plate_that_never_rises():
    record = stepped_record()
    record["v(xarray.xcell12.bot1)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError, match="never rises"):
        dict(post("array").figures(record))


def test_stepped_refuses_an_output_off_its_step():
    record = stepped_record()
    record["v(vout)"] = record["v(vout)"] + 0.05
    with pytest.raises(measure.MeasureError, match="not held at 0.7 V"):
        dict(post("array").figures(record))


def test_refuses_a_stopped_clock():
    with pytest.raises(measure.MeasureError, match="fewer than six clock periods"):
        dict(post("array").figures(loaded_record(running=False)))


def test_refuses_a_garbled_flag():
    record = loaded_record()
    record["v(flag)"] = np.full_like(record["time"], 0.5)
    with pytest.raises(measure.MeasureError, match="stepped flag"):
        dict(post("array").figures(record))


def test_missing_record_fails(tmp_path):
    result = run_post("array", tmp_path)
    assert result.returncode != 0
    assert "array.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "array.txt").write_text("time v(vin) v(phi1)\n0 0.5 0\n1e-9 0.5 0.2.5\n2e-9 0.5 0.5\n")
    result = run_post("array", tmp_path)
    assert result.returncode != 0
    assert "array.txt:3: not a number" in result.stderr
