import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

SWEEP = ([("4S", level) for level in (0.36, 0.38, 0.395)]
         + [("3S", level) for level in (0.36, 0.38, 0.40, 0.42, 0.44, 0.46, 0.48, 0.485)]
         + [("2S", level) for level in (0.445, 0.46, 0.48, 0.50, 0.52, 0.54, 0.56, 0.58, 0.60, 0.62, 0.64, 0.65)]
         + [("reset", 0.65)])
SELECTS = {"2S": "v(sel0)", "3S": "v(sel1)", "4S": "v(sel2)", "reset": "v(sel2)"}
POINT = 6e-6
RAIL = 1.5
AT_050 = SWEEP.index(("2S", 0.50))


def pulse(phase, start, stop, edge):
    """0 to 1 and back within each period, with linear edges centred on start and stop."""
    phase = phase % 1.0
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def clock_record(sweep=SWEEP, periods=None, vosc=None, overlap=0.5e-6, phi2_at=0.5, boost_lead=0.02, step=2e-9, rail=RAIL):
    """One point per 6 us with a whole number of clock periods, each point starting a quarter period in.

    phi1 is high from 0.05 to 0.45 of each period and phi2 from phi2_at + 0.05 on for 0.4; each boost
    sits inside its phase, boost_lead of a period from either edge.
    """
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
    record = {"time": t, "v(src)": src, "v(vin)": src - 0.01, "v(vout)": np.full_like(t, rail)}
    for line in set(SELECTS.values()):
        held = np.array([SELECTS[name] == line for name, _ in sweep])
        before = np.concatenate(([False], held[:-1]))
        record[line] = np.where(held[point] | (before[point] & (within < overlap)), rail, 0.0)

    for name, start in (("1", 0.05), ("2", 0.05 + phi2_at)):
        record[f"v(phi{name})"] = rail * pulse(phase, start, start + 0.4, 0.01)
        record[f"v(bst{name})"] = rail * pulse(phase, start + boost_lead, start + 0.4 - boost_lead, 0.01)
    record.update({
        "v(ck)": record["v(phi1)"],
        "v(xclk.vosc)": vosc[point],
        "i(vclk)": (1.0 + 0.1 * np.arange(count))[point] * 1e-7,
        "i(vout)": (2.0 + 0.2 * np.arange(count))[point] * 1e-6,
    })
    return record


def figures(*records):
    """Figures of one pass given three times, or of the passes given."""
    return dict(post("clock").figures(list(records) if len(records) > 1 else list(records) * 3))


def test_known_sweep():
    found = figures(clock_record())
    assert found["f_ratio"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_min_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert found["f_max_mhz"] == pytest.approx(29 / 6, rel=1e-4)
    assert found["f_reset_mhz"] == pytest.approx(29 / 6, rel=1e-4)
    assert found["f_2s_050_mhz"] == pytest.approx((6 + AT_050) / 6, rel=1e-4)
    ends = {"f_4s_lo_mhz": 6, "f_4s_hi_mhz": 8, "f_3s_lo_mhz": 9, "f_3s_hi_mhz": 16, "f_2s_lo_mhz": 17, "f_2s_hi_mhz": 28}
    for name, periods in ends.items():
        assert found[name] == pytest.approx(periods / 6, rel=1e-4), name
    assert found["vosc_spread_mv"] == pytest.approx(22.0, rel=1e-6)
    assert found["vosc_mv"] == pytest.approx(264.0, rel=1e-6)


def test_gap_and_margin_at_the_fastest_point():
    # at 29 periods in 6 us (the reset point) a period is 207 ns; taken at the far tenths, each edge of 0.01
    # period costs 0.008
    found = figures(clock_record(step=0.25e-9))
    assert found["gap_ns"] == pytest.approx(0.092 * 6e-6 / 29 * 1e9, abs=0.3)
    assert found["margin_ns"] == pytest.approx(0.012 * 6e-6 / 29 * 1e9, abs=0.3)


def test_overlapping_phases_give_a_negative_gap():
    found = figures(clock_record(phi2_at=0.38))
    assert found["gap_ns"] < 0


def test_boost_outside_its_phase_gives_a_negative_margin():
    found = figures(clock_record(boost_lead=-0.03))
    assert found["margin_ns"] < 0


def test_currents_and_power_at_the_050_point():
    found = figures(clock_record())
    assert found["i_vin_ua"] == pytest.approx(0.1 + 0.01 * AT_050, rel=1e-6)
    assert found["i_vout_ua"] == pytest.approx(2.0 + 0.2 * AT_050, rel=1e-6)
    assert found["p_vin_uw"] == pytest.approx((0.1 + 0.01 * AT_050) * 0.49, rel=1e-6)
    assert found["p_vout_uw"] == pytest.approx((2.0 + 0.2 * AT_050) * RAIL, rel=1e-6)


def test_ratio_and_spread_in_either_order():
    falling = np.append(np.arange(6, 29)[::-1], 10)
    found = figures(clock_record(periods=falling, vosc=np.append(0.25 + 1e-3 * np.arange(23)[::-1], 0.3)))
    assert found["f_ratio"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_max_mhz"] == pytest.approx(28 / 6, rel=1e-4)
    assert found["f_reset_mhz"] == pytest.approx(10 / 6, rel=1e-4)
    assert found["vosc_spread_mv"] == pytest.approx(22.0, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_rail_in_any_order(order):
    # the 0.8 V pass runs every point two periods faster than the others, and its 4S bottom two slower
    base = np.arange(8, 8 + len(SWEEP))
    low = base + 2
    low[0] = 6
    passes = [clock_record(periods=base), clock_record(periods=base, rail=1.0), clock_record(periods=low, rail=0.8)]
    found = figures(*[passes[k] for k in order])
    assert found["f_max_mhz"] == pytest.approx(33 / 6, rel=1e-3)
    assert found["f_reset_mhz"] == pytest.approx(33 / 6, rel=1e-3)
    assert found["f_2s_050_any_mhz"] == pytest.approx((10 + AT_050) / 6, rel=1e-3)
    # floors over the rails down to 1.0 V; the 0.8 V pass has its own figures
    assert found["f_4s_lo_mhz"] == pytest.approx(8 / 6, rel=1e-3)
    assert found["f_4s_lo_0v8_mhz"] == pytest.approx(6 / 6, rel=1e-3)
    assert found["f_2s_lo_mhz"] == pytest.approx(19 / 6, rel=1e-3)
    assert found["f_2s_lo_0v8_mhz"] == pytest.approx(21 / 6, rel=1e-3)
    assert found["f_2s_hi_mhz"] == pytest.approx(32 / 6, rel=1e-3)
    assert found["f_min_mhz"] == pytest.approx(6 / 6, rel=1e-3)
    assert found["f_ratio"] == pytest.approx(32 / 6, rel=1e-3)


def test_no_load_ceiling_comes_from_the_first_pass():
    faster = np.arange(8, 8 + len(SWEEP)) + 2
    found = figures(clock_record(rail=1.5), clock_record(periods=faster, rail=1.0), clock_record(rail=0.8))
    assert found["f_2s_050_mhz"] < found["f_2s_050_any_mhz"]


def test_currents_come_from_the_first_pass():
    found = figures(clock_record(rail=1.95), clock_record(rail=1.0), clock_record(rail=0.8))
    assert found["p_vout_uw"] == pytest.approx((2.0 + 0.2 * AT_050) * 1.95, rel=1e-6)


def test_refuses_a_pass_without_the_reset_point():
    with pytest.raises(measure.MeasureError, match="no point in the reset state"):
        figures(clock_record(), clock_record(sweep=SWEEP[:-1]), clock_record())


def test_main_prints_in_order(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    record = clock_record()
    wanted = {os.path.join("records", name) for name in ("clock.txt", "clock_1v0.txt", "clock_0v8.txt")}
    monkeypatch.setattr(measure, "load", lambda path: record if path in wanted else None)
    post("clock").main()
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert names[:3] == ["vosc_spread_mv", "vosc_mv", "f_ratio"]
    assert names[-1] == "p_vout_uw"


@pytest.mark.parametrize("dropped, message", [(("4S", 0.395), "4S runs"), (("3S", 0.42), "3S steps by more than 20 mV")])
def test_refuses_a_short_or_coarse_sweep(dropped, message):
    sweep = [point for point in SWEEP if point != dropped]
    with pytest.raises(measure.MeasureError, match=message):
        figures(clock_record(sweep=sweep))


def test_refuses_two_select_lines_held():
    with pytest.raises(measure.MeasureError, match="2 select lines high"):
        figures(clock_record(overlap=5.5e-6))


def test_stopped_clock_fails():
    record = clock_record()
    record["v(phi1)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError, match="fewer than three rising edges"):
        figures(record)


def test_missing_record_fails(tmp_path):
    result = run_post("clock", tmp_path)
    assert result.returncode != 0
    assert "clock.txt: cannot read" in result.stderr


def test_missing_low_rail_pass_fails(tmp_path):
    record = clock_record(step=20e-9)
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    for name in ("clock.txt", "clock_1v0.txt"):
        np.savetxt(tmp_path / name, rows, header=" ".join(names), comments="")
    result = run_post("clock", tmp_path)
    assert result.returncode != 0
    assert "clock_0v8.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "clock.txt").write_text("time v(vin) v(phi1)\n0 0.5 0\n1e-9 0.5 0.2.5\n2e-9 0.5 0.5\n")
    result = run_post("clock", tmp_path)
    assert result.returncode != 0
    assert "clock.txt:3: not a number" in result.stderr


def test_stopped_point_still_gives_vosc():
    record = clock_record()
    stopped = (record["time"] > 3 * POINT) & (record["time"] < 4 * POINT)
    record["v(phi1)"] = np.where(stopped, 0.0, record["v(phi1)"])
    found = {}
    with pytest.raises(measure.MeasureError, match="fewer than three rising edges"):
        for name, value in post("clock").figures([record] * 3):
            found[name] = value
    assert found["vosc_spread_mv"] == pytest.approx(22.0, rel=1e-6)
    assert "f_ratio" not in found
