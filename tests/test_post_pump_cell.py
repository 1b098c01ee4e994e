import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

VIN, VOUT, VG = 0.5, 1.5, 1.6
LINES = ("p1", "p2", "b1", "b2", "u1", "u2")


def pulse(phase, start, stop, edge=0.004):
    phase = phase % 1.0
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def pump_record(running=True):
    t = np.arange(0, 12e-6, 1e-9)
    phase = t / 1e-6 if running else np.zeros_like(t)
    fast = 3 * phase
    ripple = 3e-6 * np.sin(2 * np.pi * phase)
    # current back from out in the gap between the boosts, and a spike inside a boost that is not counted
    back = 30e-6 * (pulse(phase, 0.49, 0.51) + pulse(phase, 0.20, 0.22))
    record = {
        "time": t,
        "v(vin)": np.full_like(t, VIN),
        "v(vout)": np.full_like(t, VOUT),
        "v(r1)": np.full_like(t, 1.5),
        "v(r2)": np.full_like(t, 1.45),
        "v(instage)": np.full_like(t, 1.0),
        "v(un1)": VG * pulse(phase, 0.0175, 0.4875),
        "i(vr1)": 10e-6 + ripple - back,
        "i(vr2)": 15e-6 + ripple - back,
        "v(xr1.bot1)": VIN * pulse(phase, 0.03, 0.45, 0.01),
        "v(xr1.gn1)": 1.0 + 1.2 * pulse(phase, 0.55, 0.95),
        "v(xr1.gp1)": 1.5 + 0.3 - 1.0 * pulse(phase, 0.05, 0.45),
        "i(vnlin)": np.full_like(t, -1e-6),
        "i(vnlvin)": np.full_like(t, -2e-6),
        "i(vnlvout)": np.full_like(t, -0.1e-6),
        "i(vidle)": -2e-9 + 1e-9 * np.sin(2 * np.pi * phase),
        "v(xidle.bot1)": np.full_like(t, 0.001),
        "v(xidle.bot2)": 0.002 * pulse(phase, 0.3, 0.4),
    }
    for name in ("pa1", "pb1", "pn1"):
        record[f"v({name})"] = VOUT * pulse(phase, 0.0125, 0.4875)
    record["v(pc1)"] = VOUT * pulse(fast, 0.0125, 0.4875)
    for name, clock in (("a", phase), ("b", phase), ("c", fast)):
        record[f"v(b{name}1)"] = VOUT * pulse(clock, 0.05, 0.45)
        record[f"v(b{name}2)"] = VOUT * pulse(clock, 0.55, 0.95)
    # a driver draws 10 uA for 20 ns, and takes charge back later, which is not counted
    for line in LINES:
        record[f"i(v.xcn.v{line})"] = np.zeros_like(t)
    for line in ("p1", "u1"):
        record[f"i(v.xcn.v{line})"] = -10e-6 * pulse(phase, 0.01, 0.03) + 10e-6 * pulse(phase, 0.5, 0.52)
    # forward inside each boost, 4 nA back between the boosts, and a 3 MHz cell that leaks 3 times as much
    for cell, clock, scale in (("q1", phase, 1), ("q3", fast, 3)):
        boosted = (pulse(clock, 0.05, 0.45, 1e-4) > 0.5) | (pulse(clock, 0.55, 0.95, 1e-4) > 0.5)
        record[f"i(v{cell})"] = np.where(boosted, 5e-6, -4e-9 * scale)
    return record


def collect(figures):
    found = {}
    with pytest.raises(measure.MeasureError) as refusal:
        for name, value in figures:
            found[name] = value
    return found, str(refusal.value)


def test_known_record():
    found = dict(post("pump_cell").figures(pump_record()))
    assert found["ron_kohm"] == pytest.approx(10.0, rel=1e-3)
    # only the windows between the boosts count, so the forward 5 uA inside them is left out
    assert found["reverse_1mhz_na"] == pytest.approx(4.0, rel=2e-2)
    assert found["reverse_3mhz_na"] == pytest.approx(12.0, rel=2e-2)


def test_forward_current_between_the_boosts_reads_negative():
    record = pump_record()
    record["i(vq1)"] = -record["i(vq1)"]
    found = dict(post("pump_cell").figures(record))
    assert found["reverse_1mhz_na"] == pytest.approx(-4.0, rel=2e-2)


def test_edge_charge_that_returns_within_a_window_cancels():
    record = pump_record()
    phase = record["time"] / 1e-6
    # 1 uA out for 10 ns and 1 uA back for 10 ns inside the window after boost 1
    record["i(vq1)"] = record["i(vq1)"] - 1e-6 * pulse(phase, 0.46, 0.47, 1e-4) + 1e-6 * pulse(phase, 0.52, 0.53, 1e-4)
    found = dict(post("pump_cell").figures(record))
    assert found["reverse_1mhz_na"] == pytest.approx(4.0, rel=2e-2)


def test_energy_splits_input_and_output_shares():
    found = dict(post("pump_cell").figures(pump_record()))
    assert found["energy_vin_pj"] == pytest.approx(VIN * 3e-12 * 1e12, rel=1e-3)
    assert found["energy_vout_pj"] == pytest.approx((VOUT * (0.1e-12 + 0.2e-12) + VG * 0.2e-12) * 1e12, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(found["energy_vin_pj"] + found["energy_vout_pj"], rel=1e-9)


def test_edge_charge_counts_only_charge_back_between_the_boosts():
    found = dict(post("pump_cell").figures(pump_record()))
    # 30 uA pulse against 10 uA forward, linear 4 ns edges: 373 fC a period, two edges
    assert found["edge_charge_fc"] == pytest.approx(373.3 / 2, rel=2e-2)


def test_levels_inside_the_cell():
    found = dict(post("pump_cell").figures(pump_record()))
    assert found["plate_high_v"] == pytest.approx(VIN, rel=1e-6)
    assert found["plate_edge_ns"] == pytest.approx(21.5, abs=0.2)
    assert found["drive_n_v"] == pytest.approx(1.2, rel=1e-6)
    assert found["drive_p_v"] == pytest.approx(0.7, rel=1e-6)
    assert found["off_p_v"] == pytest.approx(0.3, rel=1e-6)
    assert found["idle_back_na"] == pytest.approx(2.0, rel=1e-3)
    assert found["idle_plate_v"] == pytest.approx(0.002, rel=1e-6)


def test_idle_plate_takes_the_higher_plate_in_either_order():
    record = pump_record()
    record["v(xidle.bot1)"], record["v(xidle.bot2)"] = record["v(xidle.bot2)"], record["v(xidle.bot1)"]
    found = dict(post("pump_cell").figures(record))
    assert found["idle_plate_v"] == pytest.approx(0.002, rel=1e-6)


def test_main_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    record = pump_record()
    monkeypatch.setattr(measure, "load", lambda path: record if path == os.path.join("records", "pump_cell.txt") else None)
    post("pump_cell").main()
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["ron_kohm", "reverse_1mhz_na", "reverse_3mhz_na", "energy_vin_pj", "energy_vout_pj", "energy_pj",
                     "edge_charge_fc", "plate_high_v", "plate_edge_ns", "drive_n_v", "drive_p_v", "off_p_v",
                     "idle_back_na", "idle_plate_v"]


def test_refuses_falling_output_current():
    record = pump_record()
    record["i(vr1)"], record["i(vr2)"] = record["i(vr2)"], record["i(vr1)"]
    found, refusal = collect(post("pump_cell").figures(record))
    assert refusal == "output current does not rise as the output falls"
    assert found == {}


def test_refuses_boost_lines_that_never_fall():
    record = pump_record()
    record["v(bb1)"] = np.full_like(record["time"], VOUT)
    found, refusal = collect(post("pump_cell").figures(record))
    assert refusal == "no window with both boost lines low"
    assert list(found) == ["ron_kohm"]


def test_refuses_a_stopped_clock():
    found, refusal = collect(post("pump_cell").figures(pump_record(running=False)))
    assert refusal == "fewer than 6 clock periods"
    assert found == {}


def test_refuses_a_plate_that_never_rises():
    record = pump_record()
    record["v(xr1.bot1)"] = np.zeros_like(record["time"])
    found, refusal = collect(post("pump_cell").figures(record))
    assert refusal == "a plate does not rise after its phase"
    assert "edge_charge_fc" in found


def test_missing_record_fails(tmp_path):
    result = run_post("pump_cell", tmp_path)
    assert result.returncode != 0
    assert "pump_cell.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "pump_cell.txt").write_text("time v(vin) v(pa1)\n0 0.5 0\n1e-9 0.5 0.2.5\n2e-9 0.5 0.5\n")
    result = run_post("pump_cell", tmp_path)
    assert result.returncode != 0
    assert "pump_cell.txt:3: not a number" in result.stderr
