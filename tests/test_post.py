import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402


def clock(t, frequency, high):
    return np.where((t * frequency) % 1.0 < 0.5, high, 0.0)


# whole circuit

def whole_record(vin=0.5, iin=30e-6, vout=1.45, iout=10e-6, frequency=1.0e6, ripple=0.02):
    t = np.arange(0, 20e-6, 2e-9)
    return {
        "time": t,
        "vpin": np.full_like(t, vin),
        "iin": np.full_like(t, iin),
        "v(vout)": vout + ripple / 2 * np.sin(2 * math.pi * frequency * t),
        "iout": np.full_like(t, iout),
        "ck": clock(t, frequency, vin),
    }


# an energy that gives the controller 0.5 uW at 1 MHz with the output at 1.45 V
ENERGY = 0.5e-6 / 1e6 / (1.45 / 1.8) ** 2


def whole_figures(record):
    return post("whole").figures(record, energy=ENERGY)


def test_whole_known_record():
    found = whole_figures(whole_record())
    assert found["vout"] == pytest.approx(1.45, abs=1e-4)
    assert found["pin_uw"] == pytest.approx(15.5, rel=1e-3)
    assert found["pce_pct"] == pytest.approx(100 * 14.5 / 15.5, rel=1e-3)
    assert found["fclk_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert found["ripple_mv"] == pytest.approx(20, rel=0.01)


def gates_record(nfet=1.2, pfet=0.9):
    t = np.arange(0, 20e-6, 2e-9)
    wave = 0.5 + 0.5 * np.sin(2 * math.pi * 1e6 * t)
    return {"time": t, "v(vout)": np.full_like(t, 1.5), "v(xdut.xarray.n11)": np.full_like(t, 1.0),
            "v(xdut.xarray.xcell12.gn1)": 1.0 + nfet * wave, "v(xdut.xarray.xcell12.gp1)": 1.5 - pfet * wave}


def test_whole_peaks_pick_the_larger_gate_drive_in_either_order():
    record = whole_record()
    record["v(vout)"] = record["v(vout)"] + np.where(record["time"] > 10e-6, 0.3, 0.0)
    assert post("whole").peaks(record, gates_record(1.2, 0.9))["vgs_boost_max"] == pytest.approx(1.2, rel=1e-3)
    assert post("whole").peaks(record, gates_record(0.9, 1.2))["vgs_boost_max"] == pytest.approx(1.2, rel=1e-3)
    assert post("whole").peaks(record, gates_record())["vout_peak"] == pytest.approx(1.76, abs=1e-3)


def test_whole_low_is_the_dip_after_settling():
    record = whole_record()
    record["v(vout)"] = record["v(vout)"] - np.where((record["time"] > 8e-6) & (record["time"] < 9e-6), 0.6, 0.0)
    record["v(vout)"][:100] = 0.1
    assert post("whole").peaks(record, gates_record())["vout_low"] == pytest.approx(0.84, abs=2e-3)


def test_whole_pce_follows_input_current():
    low = whole_figures(whole_record(iin=30e-6))["pce_pct"]
    high = whole_figures(whole_record(iin=60e-6))["pce_pct"]
    assert high == pytest.approx(100 * 14.5 / 30.5, rel=1e-3)
    assert low > 1.9 * high


def test_whole_refuses_more_power_out_than_in():
    with pytest.raises(measure.MeasureError, match="not settled"):
        whole_figures(whole_record(iin=20e-6, iout=10e-6))


def test_whole_controller_power_scales_with_clock_and_output_squared():
    controller = post("whole").controller_power
    assert controller(2e-12, 1e6, 1.8) == pytest.approx(2e-6)
    assert controller(2e-12, 2e6, 1.8) == pytest.approx(4e-6)
    assert controller(2e-12, 1e6, 0.9) == pytest.approx(0.5e-6)
    assert whole_figures(whole_record(frequency=2e6))["controller_uw"] == pytest.approx(1.0, rel=1e-3)


def test_whole_reads_the_flow_energy(tmp_path):
    path = tmp_path / "energy.txt"
    path.write_text("# written by benches/flow.sh\n2.5\n")
    assert post("whole").controller_energy(str(path)) == pytest.approx(2.5e-12)


def test_whole_refuses_a_missing_or_garbled_flow_energy(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        post("whole").controller_energy(str(tmp_path / "none.txt"))
    path = tmp_path / "energy.txt"
    path.write_text("2.5\n3.1\n")
    with pytest.raises(measure.MeasureError, match="one energy"):
        post("whole").controller_energy(str(path))
    path.write_text("-1\n")
    with pytest.raises(measure.MeasureError, match="not positive"):
        post("whole").controller_energy(str(path))


def test_whole_refuses_power_flowing_back_into_the_source():
    with pytest.raises(measure.MeasureError, match="not positive"):
        whole_figures(whole_record(iin=-1.4e-3))


def test_whole_no_load_gives_no_pce():
    found = whole_figures(whole_record(iout=0.0))
    assert "pce_pct" not in found
    assert found["pin_uw"] == pytest.approx(15.5, rel=1e-3)


def test_whole_without_clock_fails():
    record = whole_record()
    record["ck"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError):
        post("whole").figures(record)


def test_whole_missing_record_fails(tmp_path):
    result = run_post("whole", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_whole_garbled_record_fails(tmp_path):
    (tmp_path / "whole.txt").write_text("time vpin iin\n0 0.5 1e-6\n1e-6 0.5 x\n2e-6 0.5 1e-6\n")
    result = run_post("whole", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


# start-up step

def step_record(tau=8e-6, final=1.2, delay=2e-6, frequency=1.0e6):
    t = np.arange(0, 80e-6, 5e-9)
    rise = np.clip(t - 1e-6 - delay, 0, None)
    vout = final * (1 - np.exp(-rise / tau))
    running = t > 1e-6 + 0.5e-6
    return {
        "time": t,
        "vpin": np.where(t > 1e-6, 0.45, 0.0),
        "iin": np.full_like(t, 20e-6),
        "v(vout)": vout,
        "ck": np.where(running, clock(t, frequency, 0.45), 0.0),
        "vosc": np.where(running, 0.25, 0.0),
        "run": vout,
        # released once the output passes 0.9 V
        "rel": np.where(vout > 0.9, vout, 0.0),
    }


def test_step_t90_of_known_exponential():
    found = dict(post("step").figures(step_record(tau=8e-6, delay=2e-6)))
    assert found["t90_us"] == pytest.approx(2 + 8 * math.log(10), rel=0.01)
    assert found["vout_settled"] == pytest.approx(1.2, rel=1e-3)
    assert found["first_clock_us"] == pytest.approx(1.0, abs=0.02)


def test_step_release_at_known_level():
    found = dict(post("step").figures(step_record(tau=8e-6, final=1.2, delay=2e-6)))
    # 1.2 (1 - exp(-x / 8 us)) reaches 0.9 V at x = 8 us ln 4
    assert found["release_us"] == pytest.approx(2 + 8 * math.log(4), abs=0.02)
    assert found["vout_release"] == pytest.approx(0.9, abs=0.002)
    assert found["vout_after_release"] == pytest.approx(1.2 * (1 - math.exp(-(8 * math.log(4) + 20) / 8)), rel=1e-3)


def test_step_ignores_a_release_kick_near_0_v():
    record = step_record(tau=8e-6, final=1.2, delay=2e-6)
    kick = (record["time"] > 1e-6) & (record["time"] < 1.2e-6)
    record["rel"] = np.where(kick, 0.2, record["rel"])
    found = dict(post("step").figures(record))
    assert found["release_us"] == pytest.approx(2 + 8 * math.log(4), abs=0.02)


def test_step_refuses_a_starter_that_never_releases():
    record = step_record()
    record["rel"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError, match="never releases"):
        dict(post("step").figures(record))


def test_step_t90_scales_with_time_constant():
    slow = dict(post("step").figures(step_record(tau=8e-6, delay=0.0)))["t90_us"]
    fast = dict(post("step").figures(step_record(tau=4e-6, delay=0.0)))["t90_us"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_step_without_clock_fails():
    record = step_record()
    record["ck"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError):
        dict(post("step").figures(record))


def ramped_end(record, drift_pct):
    """Step record whose last 20 us are a line on which the last 10 us mean moves by drift_pct of itself."""
    t = record["time"]
    start = t[-1] - 20e-6
    level = record["v(vout)"][-1]
    # the window means sit at start + 5 us and start + 15 us
    fraction = drift_pct / 100
    slope = fraction * level / (10e-6 - 15e-6 * fraction)
    record["v(vout)"] = np.where(t > start, level + slope * (t - start), record["v(vout)"])
    return record


def test_step_reports_drift_of_a_settled_record():
    found = dict(post("step").figures(step_record(tau=8e-6, final=1.2, delay=2e-6)))

    # mean of 1.2 (1 - exp(-(t - 3 us) / 8 us)) over a window, in us from the rise
    def mean(start, stop):
        return 1.2 * (1 - 8 / (stop - start) * (math.exp(-start / 8) - math.exp(-stop / 8)))

    last = mean(67, 77)
    assert found["vout_drift_pct"] == pytest.approx((last - mean(57, 67)) / last * 100, rel=0.02)


def test_step_refuses_a_record_that_ends_still_rising():
    found = {}
    # tau of 30 us: over the last 10 us of an 80 us record the mean still rises by about 2.5%
    with pytest.raises(measure.MeasureError, match="still moves"):
        for name, value in post("step").figures(step_record(tau=30e-6, delay=0.0)):
            found[name] = value
    assert found["vout_drift_pct"] > 2
    assert "t90_us" not in found


@pytest.mark.parametrize("drift_pct", [0.3, -0.3])
def test_step_accepts_a_drift_under_half_a_percent(drift_pct):
    found = dict(post("step").figures(ramped_end(step_record(tau=8e-6), drift_pct)))
    assert found["vout_drift_pct"] == pytest.approx(drift_pct, rel=0.02)
    assert "t90_us" in found


@pytest.mark.parametrize("drift_pct", [0.6, -0.6])
def test_step_refuses_a_drift_over_half_a_percent(drift_pct):
    found = {}
    with pytest.raises(measure.MeasureError, match="still moves"):
        for name, value in post("step").figures(ramped_end(step_record(tau=8e-6), drift_pct)):
            found[name] = value
    assert found["vout_drift_pct"] == pytest.approx(drift_pct, rel=0.02)


def test_step_refuses_a_record_shorter_than_two_windows():
    record = step_record()
    short = record["time"] < 15e-6
    with pytest.raises(measure.MeasureError, match="outside the record"):
        dict(post("step").figures({name: values[short] for name, values in record.items()}))


def test_step_refuses_settling_below_the_output_range():
    found = {}
    record = step_record(final=0.15)
    # the output reaches 0.95 V, the starter releases, and then the output collapses to 0.15 V
    t = record["time"]
    record["v(vout)"] = np.where(t < 20e-6, 0.95 * np.clip((t - 1e-6) / 10e-6, 0, 1),
                                 0.15 + 0.8 * np.exp(-(t - 20e-6) / 3e-6))
    record["rel"] = np.where(t > 12e-6, 1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="below 1.0 V"):
        for name, value in post("step").figures(record):
            found[name] = value
    assert found["vout_settled"] == pytest.approx(0.15, rel=1e-3)
    assert "t90_us" not in found


def test_switch_drops_have_their_sign_and_size():
    record = whole_record(vin=0.36)
    t = record["time"]
    nodes = {
        "time": t,
        "v(xdut.xarray.o9)": np.full_like(t, 1.10),
        "v(xdut.xarray.i10)": np.full_like(t, 1.07),
        "v(xdut.xarray.i9)": np.full_like(t, 0.35),
    }
    found = post("whole").switch_drops(record, nodes, 10e-6, 18e-6)
    assert found["drop_link9_mv"] == pytest.approx(30, rel=1e-3)
    assert found["drop_in8_mv"] == pytest.approx(10, rel=1e-3)
