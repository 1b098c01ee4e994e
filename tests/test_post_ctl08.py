import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

REPORT = """Startpoint: a$_DFF_ (rising edge-triggered flip-flop clocked by pump_clock)
Endpoint: b$_DFF_ (rising edge-triggered flip-flop clocked by pump_clock)
Path Group: pump_clock

     Cap     Slew    Delay     Time   Description
                     0.000    0.000   clock pump_clock (rise edge)
   0.012    0.360    0.254    0.254 ^ clk (in)
            0.360    0.000    0.254 ^ root/A (sky130_fd_sc_hd__clkbuf_16)
   0.039    0.353    0.817    1.070 ^ root/X (sky130_fd_sc_hd__clkbuf_16)
            0.353    0.001    1.071 ^ a$_DFF_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.003    0.204    2.110    3.181 v a$_DFF_/Q (sky130_fd_sc_hd__dfrtp_1)
            0.204    0.000    3.181 v gate/A (sky130_fd_sc_hd__inv_1)
   0.002    0.211    0.746    3.927 ^ gate/Y (sky130_fd_sc_hd__inv_1)
            0.211    0.000    3.927 ^ b$_DFF_/D (sky130_fd_sc_hd__dfrtp_1)
                              3.927   data arrival time

                   300.000  300.000   clock pump_clock (rise edge)
   0.012    0.360    0.229  300.229 ^ clk (in)
            0.360    0.000  300.229 ^ root/A (sky130_fd_sc_hd__clkbuf_16)
   0.039    0.353    0.739  300.968 ^ root/X (sky130_fd_sc_hd__clkbuf_16)
            0.353    0.001  300.969 ^ b$_DFF_/CLK (sky130_fd_sc_hd__dfrtp_1)
                            300.600   data required time
"""

SUPPLY = 0.8
PERIOD = 1 / 3e6
LAUNCH = 10e-6
PROBE = 2e-6


def edge(t, at, rise, width=2e-9):
    ramp = np.clip((t - at) / width + 0.5, 0, 1)
    return SUPPLY * (ramp if rise else 1 - ramp)


def record(arrival=200e-9, new=1, probe_setups=(40e-9,)):
    """Clock edges at the flops, the data's arrival and setup probes with a known setup time."""
    t = np.linspace(0, LAUNCH + 4e-6, 400001)
    clock = edge(t, LAUNCH, True) - edge(t, LAUNCH + PERIOD / 2, True) + edge(t, LAUNCH + PERIOD, True) \
        - edge(t, LAUNCH + 1.5 * PERIOD, True) + edge(t, PROBE, True) - edge(t, PROBE + PERIOD / 2, True)
    d = edge(t, LAUNCH + arrival, new)
    captured = arrival + 40e-9 < PERIOD
    q_value = new if captured else 1 - new
    q = edge(t, LAUNCH + PERIOD + 50e-9, q_value) if q_value != 1 - new else SUPPLY * (1 - new) * np.ones_like(t)
    data = {"time": t, "v(clk)": clock, "v(d)": d, "v(q)": q, "v(probe_clock)": clock}
    probes = []
    for index, offset in enumerate((0, 10e-9, 20e-9, 30e-9, 40e-9, 60e-9, 100e-9)):
        data[f"v(pd{index})"] = edge(t, PROBE - offset, new)
        taken = offset >= probe_setups[0]
        data[f"v(pq{index})"] = edge(t, PROBE + 50e-9, new) if taken else SUPPLY * (1 - new) * np.ones_like(t)
        probes.append({"tag": f"p{index}", "rise": new, "d": f"pd{index}", "q": f"pq{index}"})
    setup = {"supply": SUPPLY, "period": PERIOD, "launch_edge": LAUNCH, "capture_edge": LAUNCH + PERIOD,
             "probe_edge": PROBE, "capture_rise": new, "probes": probes,
             "nodes": {"launch_clock": "clk", "capture_clock": "clk", "launch_q": "d", "capture_d": "d",
                       "capture_q": "q"}}
    return data, setup


def write_run(folder, data, setup):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(folder / "path.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows[::20], fmt="%.9g")
    (folder / "path.json").write_text(json.dumps(setup))


def test_ctl08_reads_the_reported_path():
    path = post("ctl08").read_path(REPORT, "report")
    assert path["launch"] == "a$_DFF_" and path["capture"] == "b$_DFF_"
    assert path["launch_rise"] == 0 and path["capture_rise"] == 1
    assert path["data"] == [{"instance": "gate", "input": "A", "input_rise": 0, "output": "Y", "output_rise": 1}]
    assert path["launch_clock"] == [{"instance": "root"}] and path["capture_clock"] == [{"instance": "root"}]
    assert path["arrival_ns"] == pytest.approx(3.927 - 1.071)


@pytest.mark.parametrize("new", (1, 0))
def test_ctl08_known_margin_in_either_data_direction(new):
    data, setup = record(arrival=200e-9, new=new)
    found = post("ctl08").figures(data, setup)
    assert found["setup_ns"] == pytest.approx(40, abs=0.5)
    assert found["arrival_ns"] == pytest.approx(200, abs=0.5)
    assert found["margin_ns"] == pytest.approx(PERIOD * 1e9 - 200 - 40, abs=1)
    assert found["captured"] == 1


def test_ctl08_late_data_gives_a_negative_margin():
    data, setup = record(arrival=500e-9)
    found = post("ctl08").figures(data, setup)
    assert found["captured"] == 0
    assert found["margin_ns"] == pytest.approx(PERIOD * 1e9 - 500 - 40, abs=1)


def test_ctl08_setup_takes_the_shortest_offset_of_an_unbroken_run():
    setup = post("ctl08").setup_time
    assert setup([0, 10e-9, 20e-9, 30e-9], [False, True, False, True], [1, 1, 1, 1]) == 30e-9
    assert setup([30e-9, 20e-9, 10e-9, 0], [True, True, True, False], [1, 1, 1, 1]) == 10e-9
    # push-out past the limit counts as a miss
    assert setup([0, 10e-9, 20e-9], [True, True, True], [2.0, 1.05, 1.0]) == 10e-9


def test_ctl08_refuses_probes_that_never_fail():
    with pytest.raises(measure.MeasureError, match="does not reach"):
        post("ctl08").setup_time([0, 10e-9], [True, True], [1, 1])


def test_ctl08_refuses_a_swapped_data_direction(tmp_path):
    data, setup = record(new=1)
    setup["capture_rise"] = 0
    with pytest.raises(measure.MeasureError):
        post("ctl08").figures(data, setup)


def test_ctl08_refuses_a_clock_that_never_reaches_the_flops():
    data, setup = record()
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="clock edge"):
        post("ctl08").figures(data, setup)


def test_ctl08_known_run_through_the_script(tmp_path):
    write_run(tmp_path, *record(arrival=150e-9))
    result = run_post("ctl08", tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(found["margin_ns"]) == pytest.approx(PERIOD * 1e9 - 150 - 40, abs=1)


def test_ctl08_refuses_a_missing_record(tmp_path):
    data, setup = record()
    (tmp_path / "path.json").write_text(json.dumps(setup))
    assert run_post("ctl08", tmp_path).returncode != 0


def test_ctl08_refuses_a_garbled_record(tmp_path):
    write_run(tmp_path, *record())
    (tmp_path / "path.txt").write_text("time v(d)\n0 0.1\n1e-9 x\n2e-9 0.2\n")
    assert run_post("ctl08", tmp_path).returncode != 0
