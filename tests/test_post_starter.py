import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402


def record(release_at=0.9, rearm_at=0.8, peaks=(1.2, 1.3)):
    """Output rising 25 mV/us from the step at 1 us, held after release, then sagging 10 mV/us."""
    t = np.linspace(0, 100e-6, 20001)
    rise = np.clip((t - 1e-6) * 25e3, 0, None)
    released = 1e-6 + release_at / 25e3
    vout = np.where(t < released, rise, release_at - (t - released) * 10e3)
    vout = np.clip(vout, 0.5, None) * (t >= released) + rise * (t < released)
    rearmed = released + (release_at - rearm_at) / 10e3
    rel = np.where((t >= released) & (t < rearmed), vout, 0.0)
    data = {"time": t, "v(vin)": np.full(len(t), 0.42), "v(vout)": vout, "i(vsense)": np.full(len(t), 30e-6),
            "v(xdut.rel)": rel}
    data["v(xdut.vh)"] = np.interp(t, [0, 5e-6, 100e-6], [0, 0.8, 0.8])
    data["v(xdut.o2s)"] = np.interp(t, [0, 50e-6, 100e-6], [0, peaks[0], 0])
    data["v(xdut.t2a)"] = np.interp(t, [0, 60e-6, 100e-6], [0, peaks[1], 0])
    return data


def run_main(data, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    monkeypatch.setattr(measure, "load", lambda path: data)
    post("starter").main()
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_known_release(monkeypatch, capsys):
    found = run_main(record(), monkeypatch, capsys)
    assert found["vout_10us_v"] == pytest.approx(0.25, abs=1e-3)
    assert found["iin_10us_ua"] == pytest.approx(30, rel=1e-6)
    assert found["vh_10us_v"] == pytest.approx(0.8, abs=1e-6)
    assert found["release_us"] == pytest.approx(36, abs=0.05)
    assert found["release_v"] == pytest.approx(0.9, abs=1e-3)
    assert found["rearm_v"] == pytest.approx(0.8, abs=2e-3)
    assert found["vout_after_v"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("peaks", [(1.2, 1.3), (1.3, 1.2)])
def test_node_max_is_the_highest_node_in_either_order(peaks, monkeypatch, capsys):
    assert run_main(record(peaks=peaks), monkeypatch, capsys)["node_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_never_released_prints_the_early_figures_then_fails(monkeypatch, capsys):
    data = record()
    data["v(xdut.rel)"] = np.zeros(len(data["time"]))
    with pytest.raises(measure.MeasureError, match="never releases"):
        run_main(data, monkeypatch, capsys)
    assert "vout_10us_v = 0.25" in capsys.readouterr().out


def test_release_below_half_a_volt_is_ignored():
    data = record()
    t = data["time"]
    data["v(xdut.rel)"] = np.where(t < 5e-6, data["v(vout)"], 0.0)
    with pytest.raises(measure.MeasureError, match="never releases"):
        post("starter").release_figures(t, data)


def test_missing_record_fails(tmp_path):
    result = run_post("starter", tmp_path)
    assert result.returncode != 0
    assert "starter.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "starter.txt").write_text("time v(vout) v(xdut.rel)\n0 0 0\n1e-7 0.1 --\n2e-7 0.2 0\n")
    result = run_post("starter", tmp_path)
    assert result.returncode != 0
    assert "starter.txt:3: not a number" in result.stderr


# released starter with the output held at its rail

def idle_record(iin=40e-9, iout=90e-9, released=True, peaks=(1.4, 1.2)):
    t = np.linspace(0, 200e-6, 2001)
    vout = np.interp(t, [0, 20e-6, 200e-6], [0, 1.5, 1.5])
    return {"time": t, "v(vin)": np.full(len(t), 0.5), "v(vout)": vout, "i(vsense)": np.full(len(t), iin),
            "i(vsout)": np.full(len(t), iout), "v(xdut.rel)": vout if released else np.zeros(len(t)),
            "v(xdut.vh)": np.interp(t, [0, 10e-6, 200e-6], [0, peaks[0], 0.4]),
            "v(xdut.o2s)": np.interp(t, [0, 30e-6, 200e-6], [0, peaks[1], 0.4])}


def test_idle_known_currents_and_power():
    found = post("starter_idle").figures(idle_record())
    assert found["iin_na"] == pytest.approx(40, rel=1e-6)
    assert found["iout_na"] == pytest.approx(90, rel=1e-6)
    assert found["power_uw"] == pytest.approx(0.5 * 0.04 + 1.5 * 0.09, rel=1e-6)


@pytest.mark.parametrize("peaks", [(1.6, 1.9), (1.9, 1.6)])
def test_idle_node_max_is_the_highest_node_in_either_order(peaks):
    assert post("starter_idle").figures(idle_record(peaks=peaks))["node_max_v"] == pytest.approx(1.9, abs=1e-6)


def test_idle_current_back_into_the_input_counts_against_power():
    found = post("starter_idle").figures(idle_record(iin=-40e-9))
    assert found["iin_na"] == pytest.approx(-40, rel=1e-6)
    assert found["power_uw"] == pytest.approx(1.5 * 0.09 - 0.5 * 0.04, rel=1e-6)


def test_idle_refuses_a_starter_still_running():
    with pytest.raises(measure.MeasureError, match="not released"):
        post("starter_idle").figures(idle_record(released=False))


def test_idle_missing_record_fails(tmp_path):
    result = run_post("starter_idle", tmp_path)
    assert result.returncode != 0
    assert "starter_idle.txt: cannot read" in result.stderr


def test_idle_garbled_record_fails(tmp_path):
    (tmp_path / "starter_idle.txt").write_text("time v(vin) v(vout)\n0 0 0\n1e-7 0.5\n2e-7 0.5 1.5\n")
    result = run_post("starter_idle", tmp_path)
    assert result.returncode != 0
    assert "starter_idle.txt:3: 2 fields, expected 3" in result.stderr
