import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-6


def pulses(t, start, offset):
    """Half-period pulses of one line from start on, offset into each period, with 4 ns edges."""
    phase = (t - start) % PERIOD
    shape = np.minimum(np.clip((phase - offset) / 4e-9 + 0.5, 0, 1), np.clip((offset + 0.4 * PERIOD - phase) / 4e-9 + 0.5, 0, 1))
    return np.where(t >= start, shape, 0.0)


def record(start1=17e-6, start2=18e-6, ramp=(5e-6, 15e-6), top=0.9):
    """Rail ramps from 0 to top over ramp; phi and its boost run from start1, phi2 and its boost from start2."""
    t = np.arange(0, 30e-6, 1e-9)
    rail = np.interp(t, ramp, (0.0, top))
    data = {"time": t, "v(vout)": rail, "v(vin)": np.full_like(t, 0.45), "v(ck)": rail * pulses(t, start1, 0.0)}
    data["v(phi1)"] = rail * pulses(t, start1, 0.0)
    data["v(bst1)"] = rail * pulses(t, start1, 0.02 * PERIOD) * (pulses(t, start1, 0.0) > 0.99)
    data["v(phi2)"] = rail * pulses(t, start2, 0.5 * PERIOD)
    data["v(bst2)"] = rail * pulses(t, start2, 0.52 * PERIOD) * (pulses(t, start2, 0.5 * PERIOD) > 0.99)
    data["v(xclk.vosc)"] = np.full_like(t, 0.3)
    data["v(xclk.rob)"] = np.zeros_like(t)
    data["v(xclk.nwell)"] = np.full_like(t, 0.2)
    return data


def test_known_start():
    found = dict(post("clockgen_start").figures(record()))
    # ramp ends at 99% of 0.9 V, 0.1 us before 15 us; bst1 rises 20 ns into its first phase at 17 us
    assert found["boost_after_ramp_us"] == pytest.approx(17.02 - 14.9, abs=0.01)
    assert found["vout_first_boost_v"] == pytest.approx(0.9, abs=0.01)
    assert found["vosc_end_mv"] == pytest.approx(300.0, abs=0.1)
    assert found["nwell_end_mv"] == pytest.approx(200.0, abs=0.1)
    assert found["f_end_mhz"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("start1, start2, first", [(8e-6, 12e-6, 8.02), (12e-6, 9e-6, 9.52)])
def test_first_boost_is_the_earlier_line_during_the_ramp(start1, start2, first):
    found = dict(post("clockgen_start").figures(record(start1=start1, start2=start2)))
    assert found["boost_after_ramp_us"] == pytest.approx(first - 14.9, abs=0.01)
    assert found["vout_first_boost_v"] == pytest.approx(0.9 * (first - 5) / 10, abs=0.01)


def test_no_boost_fails():
    data = record()
    data["v(bst1)"] = np.zeros_like(data["time"])
    data["v(bst2)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="no boost pulse"):
        dict(post("clockgen_start").figures(data))


def test_rail_not_up_fails():
    with pytest.raises(measure.MeasureError, match="rail reaches only"):
        dict(post("clockgen_start").figures(record(top=0.3)))


def test_missing_record_fails(tmp_path):
    result = run_post("clockgen_start", tmp_path)
    assert result.returncode != 0
    assert "clockgen_start.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "clockgen_start.txt").write_text("time v(vout) v(bst1)\n0 0 0\n1e-9 0.1 nan\n2e-9 0.2 0\n")
    result = run_post("clockgen_start", tmp_path)
    assert result.returncode != 0
    assert "NaN" in result.stderr
