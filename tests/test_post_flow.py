import json
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.429149e-06 4.379143e-09 3.532382e-10 1.433881e-06  44.8%
Total                2.589245e-06 6.103023e-07 1.087376e-09 3.200000e-06 100.0%
                            80.9%        19.1%         0.0%
"""


def write_run(folder, drc=0, antenna=0, slow=(227.4, 9.6), fast=(238.0, -0.12)):
    logs = folder / "logs/sky130hd/controller/base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                                     "detailedroute__antenna__violating__nets": antenna}))
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / f"report_{corner}.log").write_text(f"worst slack max {setup}\nworst slack min {hold}\n")
    (folder / "report_typical.log").write_text("worst slack max 237\nworst slack min 0.7\n" + POWER)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.split("\n") if " = " in line)}


def test_flow_known_run(tmp_path):
    write_run(tmp_path, drc=2, antenna=1)
    found = figures(run_post("flow", tmp_path))
    assert found["route_violations"] == 3
    assert found["setup_slack_slow_ns"] == pytest.approx(227.4)
    assert found["hold_slack_slow_ns"] == pytest.approx(9.6)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.12)
    assert found["energy_pj"] == pytest.approx(3.2e-6 * 833.3e-9 * 1e12, rel=1e-4)


def test_flow_keeps_setup_and_hold_apart_in_either_order(tmp_path):
    assert post("flow").slacks("worst slack min 1.5\nworst slack max 20\n", "report") == (20.0, 1.5)
    assert post("flow").slacks("worst slack max 20\nworst slack min 1.5\n", "report") == (20.0, 1.5)


def test_flow_refuses_a_report_without_hold(tmp_path):
    with pytest.raises(measure.MeasureError, match="0 worst min"):
        post("flow").slacks("worst slack max 20\n", "report")


def test_flow_refuses_a_garbled_slack(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a number"):
        post("flow").slacks("worst slack max INF?\nworst slack min 1\n", "report")


def test_flow_refuses_missing_routing_metrics(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs/sky130hd/controller/base/5_2_route.json").write_text("{}")
    assert run_post("flow", tmp_path).returncode != 0


def test_flow_refuses_a_missing_power_report(tmp_path):
    write_run(tmp_path)
    (tmp_path / "report_typical.log").write_text("worst slack max 237\n")
    result = run_post("flow", tmp_path)
    assert result.returncode != 0 and "total power" in result.stderr
