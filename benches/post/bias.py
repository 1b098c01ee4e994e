import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

# the deck's schedule: slow rise to 0.8 V by 500 us, held to 600 us, then 1.95 V from 700 us
BOTTOM_REACHED = 500e-6
BOTTOM = (580e-6, 600e-6)
TOP = (780e-6, 800e-6)
TAILS = 10


def start_time(t, current, settled, t0):
    """Time from t0 until the core current first reaches 90% of its settled value."""
    after = t >= t0
    hits = measure.crossings(t[after], current[after], 0.9 * settled, "rise")
    if len(hits) == 0:
        if current[after][0] >= 0.9 * settled:
            return 0.0
        raise measure.MeasureError("the core never reaches 90% of its settled current")
    return float(hits[0] - t0)


def figures(data):
    t, vout = data["time"], data["v(vout)"]
    core, tails = data["i(vbias)"], data["i(vsink)"]
    for window, level in ((BOTTOM, 0.8), (TOP, 1.95)):
        if abs(measure.average(t, vout, *window) - level) > 0.02:
            raise measure.MeasureError(f"the rail is not held at {level:g} V")
    found = {}
    found["core_na"] = measure.average(t, core, *BOTTOM) * 1e9
    found["core_top_na"] = measure.average(t, core, *TOP) * 1e9
    found["tail_na"] = measure.average(t, tails, *BOTTOM) / TAILS * 1e9
    found["tail_top_na"] = measure.average(t, tails, *TOP) / TAILS * 1e9
    if found["core_na"] < 1:
        raise measure.MeasureError("no core current at 0.8 V")
    found["start_us"] = start_time(t, core, found["core_na"] * 1e-9, BOTTOM_REACHED) * 1e6
    found["source_gate_v"] = measure.average(t, vout - data["v(vbp)"], *BOTTOM)
    return found


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bias.txt"))
    found = figures(data)
    for name in ("core_na", "core_top_na", "tail_na", "tail_top_na", "start_us", "source_gate_v"):
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
