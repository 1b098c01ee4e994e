import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402


def record(start=520e-6, core=(27e-9, 35e-9), tails=(140e-9, 190e-9)):
    t = np.linspace(0, 800e-6, 4001)
    vout = np.interp(t, [0, 500e-6, 600e-6, 700e-6, 800e-6], [0, 0.8, 0.8, 1.95, 1.95])
    on = t >= start
    low = t < 650e-6
    current = np.where(on, np.where(low, core[0], core[1]), 1e-12)
    sinks = np.where(on, np.where(low, tails[0], tails[1]), 1e-11)
    return {"time": t, "v(vout)": vout, "v(vbp)": vout - 0.5, "v(vbn)": np.full(len(t), 0.43),
            "i(vbias)": current, "i(vsink)": sinks}


def test_known_currents_and_start():
    found = post("bias").figures(record())
    assert found["core_na"] == pytest.approx(27, rel=1e-3)
    assert found["core_top_na"] == pytest.approx(35, rel=1e-3)
    assert found["tail_na"] == pytest.approx(14, rel=1e-3)
    assert found["tail_top_na"] == pytest.approx(19, rel=1e-3)
    assert found["start_us"] == pytest.approx(20, abs=0.3)
    assert found["source_gate_v"] == pytest.approx(0.5, abs=1e-6)


def test_core_already_on_at_the_bottom_starts_at_zero():
    assert post("bias").figures(record(start=300e-6))["start_us"] == 0


def test_refuses_a_core_that_never_starts():
    with pytest.raises(measure.MeasureError, match="no core current"):
        post("bias").figures(record(start=900e-6))


def test_refuses_a_core_that_starts_only_at_the_top():
    with pytest.raises(measure.MeasureError, match="no core current"):
        post("bias").figures(record(start=650e-6))


def test_refuses_a_rail_not_at_the_bottom():
    data = record()
    data["v(vout)"] = data["v(vout)"] * 1.2
    with pytest.raises(measure.MeasureError, match="not held at 0.8 V"):
        post("bias").figures(data)


def test_missing_record_fails(tmp_path):
    result = run_post("bias", tmp_path)
    assert result.returncode != 0
    assert "bias.txt: cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "bias.txt").write_text("time v(vout) v(vbp)\n0 0 0\n1e-7 0.1 nan0\n2e-7 0.2 0\n")
    result = run_post("bias", tmp_path)
    assert result.returncode != 0
    assert "bias.txt:3: not a number" in result.stderr
