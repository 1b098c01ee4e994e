import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import yerlo  # noqa: E402


def corner(frequency=1e6, gain=1.0, r_fast=0.0, gate=0.0, plate=0.0, chain_out=0.0, chain_in=0.0, domain=0.0,
           controller=0.0, capacitance=20e-12):
    points = [{"vin": vin, "stages": stages, "vout": vout, "frequency_hz": frequency, "stage_gain": gain,
               "fast_resistance_ohm": r_fast, "gate_energy_j": gate, "plate_energy_j": plate,
               "chain_output_a": chain_out, "chain_input_a": chain_in}
              for vin in (0.36, 0.65) for stages in (2, 3, 4) for vout in (1.0, 1.8)]
    return yerlo.Corner({"flying_capacitance_f": capacitance, "domain_current_a": domain,
                         "controller_energy_j": controller, "points": points})


def test_slow_switching_limit():
    # 4S, 3 paths: N / (2 f C P) = 4 / (2 * 1e6 * 20e-12 * 3) = 33.3 kOhm
    point = yerlo.operating_point(corner(), 0.4, 4, 10e-6)
    assert point["r_out_kohm"] == pytest.approx(33.33, rel=1e-3)
    assert point["vout"] == pytest.approx(0.4 * 5 - 10e-6 * 33.33e3, rel=1e-4)


def test_fast_switching_limit_adds_in_quadrature():
    point = yerlo.operating_point(corner(r_fast=30e3), 0.5, 2, 10e-6)
    r_slow = 2 / (2 * 1e6 * 20e-12 * 6)
    assert point["r_out_kohm"] == pytest.approx(math.hypot(r_slow, 2 * 30e3 / 6) / 1e3, rel=1e-4)


def test_input_power_counts_every_transfer():
    point = yerlo.operating_point(corner(), 0.5, 2, 10e-6)
    assert point["pin_uw"] == pytest.approx(0.5 * 3 * 10, rel=1e-6)
    assert point["pce_pct"] == pytest.approx(100 * point["vout"] * 10e-6 / 15e-6, rel=1e-6)


def test_overheads_lower_the_output_and_raise_the_input_power():
    plain = yerlo.operating_point(corner(), 0.5, 2, 10e-6)
    loaded = yerlo.operating_point(corner(chain_out=2e-6, plate=0.1e-12), 0.5, 2, 10e-6)
    assert loaded["vout"] < plain["vout"]
    assert loaded["bottom_plate_uw"] == pytest.approx(12 * 0.1e-12 * 1e6 * 1e6, rel=1e-6)
    assert loaded["pin_uw"] > plain["pin_uw"] + loaded["bottom_plate_uw"] - 1e-9


def test_stage_gain_scales_the_open_circuit_level():
    point = yerlo.operating_point(corner(gain=0.9), 0.5, 3, 0.0)
    assert point["vout"] == pytest.approx(0.5 * (1 + 3 * 0.9), rel=1e-6)
    assert point["pce_pct"] is None


def test_configuration_follows_the_rising_thresholds():
    assert [yerlo.configuration(v) for v in (0.36, 0.379, 0.38, 0.469, 0.47, 0.65)] == [4, 4, 3, 3, 2, 2]


def test_interpolation_in_either_order_and_held_beyond_the_ends():
    assert yerlo.interpolate([(1.0, 10.0), (2.0, 20.0)], 1.5) == pytest.approx(15.0)
    assert yerlo.interpolate([(2.0, 20.0), (1.0, 10.0)], 1.25) == pytest.approx(12.5)
    assert yerlo.interpolate([(1.0, 10.0), (2.0, 20.0)], 3.0) == 20.0


def test_missing_configuration_fails():
    figures = corner().figures
    figures["points"] = [p for p in figures["points"] if p["stages"] != 3]
    with pytest.raises(KeyError):
        yerlo.operating_point(yerlo.Corner(figures), 0.42, 3, 10e-6)


def test_sweep_covers_the_input_range_in_10_mv_steps():
    rows = yerlo.sweep(corner(), 10e-6)
    assert [row["vin"] for row in rows][:3] == [0.36, 0.37, 0.38] and rows[-1]["vin"] == 0.65
    assert len(rows) == 30
