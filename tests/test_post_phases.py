import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

PERIOD = 800e-9


def ramp(t, start, stop, edge=10e-9):
    """1 between start and stop of each period, with linear edges."""
    phase = t % PERIOD
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def record(gap1=40e-9, gap2=60e-9, lead=(25e-9, 30e-9, 35e-9, 20e-9), rail=(1.0, 0.8), pullup=(3e-9, 3e-9, 5e-9, 5e-9)):
    """phi1 from 0 to 340 ns, phi2 from 340 ns + gap1 to 800 ns - gap2; boost leads in ns.

    lead holds bst1 rise, bst1 fall, bst2 rise and bst2 fall, each from its own phase edge.
    The rail steps from its first value to its second halfway through. pullup holds the lag of
    pua1, pua2, pub1 and pub2 behind their phases, on a gate rail 0.5 V above the output rail.
    """
    t = np.arange(0, 20e-6, 1e-9)
    vout = np.where(t < 10e-6, rail[0], rail[1])
    stop1, start2, stop2 = 340e-9, 340e-9 + gap1, PERIOD - gap2
    shapes = {
        "phi1": ramp(t, 0.0 + 50e-9, stop1),
        "bst1": ramp(t, 50e-9 + lead[0], stop1 - lead[1]),
        "phi2": ramp(t, start2, stop2),
        "bst2": ramp(t, start2 + lead[2], stop2 - lead[3]),
    }
    data = {"time": t, "v(vout)": vout, "v(ck)": vout * shapes["phi1"], "i(vout)": np.full_like(t, 1e-6)}
    data.update({f"v({name})": vout * shape for name, shape in shapes.items()})
    data["v(vg)"] = vout + 0.5
    for lag, name, start, stop in zip(pullup, ("pua1", "pua2", "pub1", "pub2"), (50e-9, start2) * 2, (stop1, stop2) * 2):
        data[f"v({name})"] = data["v(vg)"] * ramp(t, start + lag, stop + lag)
    return data


def test_known_gap_and_margin():
    # taken at the far tenths of the rail, each 10 ns edge costs 8 ns of gap or lead
    found = dict(post("phases").figures(record()))
    assert found["gap_ns"] == pytest.approx(32.0, abs=0.5)
    assert found["margin_ns"] == pytest.approx(12.0, abs=0.5)
    assert found["pullup_gap_ns"] == pytest.approx(27.0, abs=0.5)


@pytest.mark.parametrize("pullup, smallest", [((9e-9, 3e-9, 5e-9, 5e-9), 23.0), ((3e-9, 3e-9, 12e-9, 5e-9), 20.0)])
def test_pullup_gap_is_the_latest_copy_in_either_order(pullup, smallest):
    found = dict(post("phases").figures(record(pullup=pullup)))
    assert found["pullup_gap_ns"] == pytest.approx(smallest, abs=0.5)


@pytest.mark.parametrize("gap1, gap2, smallest", [(40e-9, 10e-9, 60.0), (70e-9, 5e-9, 55.0)])
def test_gap_is_the_smaller_of_both_in_either_order(gap1, gap2, smallest):
    # the gap after phi2 is gap2 plus the 50 ns before phi1 rises
    found = dict(post("phases").figures(record(gap1=gap1, gap2=gap2)))
    assert found["gap_ns"] == pytest.approx(min(gap1 * 1e9, smallest) - 8.0, abs=0.5)


@pytest.mark.parametrize("lead, smallest", [((25e-9, 30e-9, 35e-9, 20e-9), 12.0), ((10e-9, 30e-9, 35e-9, 45e-9), 2.0)])
def test_margin_is_the_smallest_lead_in_either_order(lead, smallest):
    found = dict(post("phases").figures(record(lead=lead)))
    assert found["margin_ns"] == pytest.approx(smallest, abs=0.5)


def test_overlap_gives_a_negative_gap():
    found = dict(post("phases").figures(record(gap1=-20e-9)))
    assert found["gap_ns"] == pytest.approx(-28.0, abs=0.5)


def test_boost_falling_after_its_phase_gives_a_negative_margin():
    found = dict(post("phases").figures(record(lead=(25e-9, -15e-9, 35e-9, 20e-9))))
    assert found["margin_ns"] == pytest.approx(-23.0, abs=0.5)


def test_lines_are_taken_against_the_rail_as_it_steps():
    # at 0.8 V of rail the lines still cross half the rail at the same times
    found = dict(post("phases").figures(record(rail=(1.0, 0.8))))
    same = dict(post("phases").figures(record(rail=(1.0, 1.0))))
    assert found["gap_ns"] == pytest.approx(same["gap_ns"], abs=0.1)


def test_stopped_boost_fails():
    data = record()
    data["v(bst2)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="no boost pulse"):
        dict(post("phases").figures(data))


def test_rail_down_fails():
    data = record()
    data["v(vout)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="rail is not up"):
        dict(post("phases").figures(data))


def test_missing_record_fails(tmp_path):
    result = run_post("phases", tmp_path)
    assert result.returncode != 0
    assert "phases.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "phases.txt").write_text("time v(vout) v(phi1)\n0 1.0 0\n1e-9 1.0 0.2.5\n2e-9 1.0 0.5\n")
    result = run_post("phases", tmp_path)
    assert result.returncode != 0
    assert "phases.txt:3: not a number" in result.stderr


def test_record_ending_inside_a_phase_is_not_a_lost_boost():
    # cut the record 5 ns after bst1 falls, before phi1 falls
    data = record()
    keep = data["time"] <= 19.2e-6 + 340e-9 - 30e-9 + 5e-9
    cut = {name: values[keep] for name, values in data.items()}
    found = dict(post("phases").figures(cut))
    assert found["margin_ns"] == pytest.approx(12.0, abs=0.5)
