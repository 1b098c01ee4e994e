import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

VIN, VOUT, VG = 0.5, 1.5, 1.6
LINES = ("p1", "p2", "b1", "b2", "u1", "u2", "l1", "l2")


def pulse(phase, start, stop, edge=0.004):
    phase = phase % 1.0
    return np.minimum(np.clip((phase - start) / edge + 0.5, 0, 1), np.clip((stop - phase) / edge + 0.5, 0, 1))


def pfet(cell, side):
    return f"@m.x{cell}.xmp{side}.msky130_fd_pr__pfet_01v8_lvt[id]"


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
        "i(vplain1)": 2 * (10e-6 + ripple - back),
        "i(vplain2)": 2 * (15e-6 + ripple - back),
        "v(xr1.bot1)": VIN * pulse(phase, 0.03, 0.45, 0.01),
        "v(xr1.gn1)": 1.0 + 1.2 * pulse(phase, 0.55, 0.95),
        "v(xr1.gp1)": 1.5 + 0.3 - 1.0 * pulse(phase, 0.05, 0.45),
        "i(vnlin)": np.full_like(t, -1e-6),
        "i(vnlvin)": np.full_like(t, -2e-6),
        "i(vnlvout)": np.full_like(t, -0.1e-6),
        "i(vplin)": np.full_like(t, -0.5e-6),
        "i(vplvin)": np.full_like(t, -0.5e-6),
        "i(vidle)": -2e-9 + 1e-9 * np.sin(2 * np.pi * phase),
        "v(xidle.bot1)": np.full_like(t, 0.001),
        "v(xidle.bot2)": 0.002 * pulse(phase, 0.3, 0.4),
    }
    for name in ("pa1", "pb1", "pn1"):
        record[f"v({name})"] = VOUT * pulse(phase, 0.0125, 0.4875)
    record["v(pc1)"] = VOUT * pulse(fast, 0.0125, 0.4875)
    record["v(ba1)"] = VOUT * pulse(phase, 0.05, 0.45)
    record["v(ba2)"] = VOUT * pulse(phase, 0.55, 0.95)
    for name in ("la1", "lb1", "ln1"):
        record[f"v({name})"] = VIN * pulse(phase, 0.0125, 0.4875)
    record["v(la2)"] = VIN * pulse(phase, 0.5125, 0.9875)
    record["v(lc1)"] = VIN * pulse(fast, 0.0125, 0.4875)
    # a driver draws 10 uA for 20 ns, and takes charge back later, which is not counted
    for line in LINES:
        record[f"i(v.xcn.v{line})"] = np.zeros_like(t)
    for line in ("p1", "u1", "l1"):
        record[f"i(v.xcn.v{line})"] = -10e-6 * pulse(phase, 0.01, 0.03) + 10e-6 * pulse(phase, 0.5, 0.52)
    # forward while its own phase half is high, reverse in its off half; plain and 3 MHz scaled apart
    for cell, clock, scale in (("q1", phase, 1), ("q3", fast, 3), ("plainq1", phase, 10), ("plainq3", fast, 30)):
        high = pulse(clock, 0.0125, 0.4875, 1e-4) > 0.5
        record[pfet(cell, 1)] = np.where(high, 5e-6, -4e-9 * scale)
        record[pfet(cell, 2)] = np.where(high, -1e-9 * scale, 5e-6)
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
    assert found["plain_ron_kohm"] == pytest.approx(5.0, rel=1e-3)
    # each pfet over its own off half: 4 nA for 0.525 of a period, 1 nA for 0.475
    assert found["reverse_1mhz_na"] == pytest.approx(4 * 0.525 + 1 * 0.475, rel=1e-2)
    assert found["reverse_3mhz_na"] == pytest.approx(3 * (4 * 0.525 + 1 * 0.475), rel=1e-2)
    assert found["plain_reverse_1mhz_na"] == pytest.approx(10 * (4 * 0.525 + 1 * 0.475), rel=1e-2)
    assert found["plain_reverse_3mhz_na"] == pytest.approx(30 * (4 * 0.525 + 1 * 0.475), rel=1e-2)


def test_energy_splits_input_and_output_shares():
    found = dict(post("pump_cell").figures(pump_record()))
    assert found["energy_vin_pj"] == pytest.approx(VIN * 3e-12 * 1e12, rel=1e-3)
    assert found["energy_vout_pj"] == pytest.approx((VOUT * (0.1e-12 + 0.2e-12) + VG * 0.2e-12) * 1e12, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(found["energy_vin_pj"] + found["energy_vout_pj"], rel=1e-9)
    assert found["plain_energy_pj"] == pytest.approx(VIN * (1e-12 + 0.2e-12) * 1e12, rel=1e-3)


def test_edge_charge_counts_only_charge_back_between_the_boosts():
    found = dict(post("pump_cell").figures(pump_record()))
    # 30 uA pulse against 10 uA forward, linear 4 ns edges: 373 fC a period, two edges
    assert found["edge_charge_fc"] == pytest.approx(373.3 / 2, rel=2e-2)
    assert found["plain_edge_charge_fc"] == pytest.approx(373.3, rel=2e-2)


def test_levels_inside_the_cell():
    found = dict(post("pump_cell").figures(pump_record()))
    assert found["plate_high_v"] == pytest.approx(VIN, rel=1e-6)
    assert found["plate_edge_ns"] == pytest.approx(21.5, abs=0.2)
    assert found["drive_n_v"] == pytest.approx(1.2, rel=1e-6)
    assert found["drive_p_v"] == pytest.approx(0.7, rel=1e-6)
    assert found["off_p_v"] == pytest.approx(0.3, rel=1e-6)
    assert found["idle_back_na"] == pytest.approx(2.0, rel=1e-3)
    assert found["idle_plate_v"] == pytest.approx(0.002, rel=1e-6)


def test_main_prints_boosted_before_plain(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "records")
    record = pump_record()
    monkeypatch.setattr(measure, "load", lambda path: record if path == os.path.join("records", "pump_cell.txt") else None)
    post("pump_cell").main()
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[0] == "ron_kohm"
    assert names.index("energy_pj") < names.index("plain_ron_kohm")
    assert names[-1] == "plain_edge_charge_fc"


def test_refuses_falling_output_current():
    record = pump_record()
    record["i(vplain1)"], record["i(vplain2)"] = record["i(vplain2)"], record["i(vplain1)"]
    found, refusal = collect(post("pump_cell").figures(record))
    assert refusal == "output current does not rise as the output falls"
    assert found["ron_kohm"] == pytest.approx(10.0, rel=1e-3)
    assert not any(name.startswith("plain") for name in found)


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
