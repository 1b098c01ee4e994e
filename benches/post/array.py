import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

STEPS = (0.75, 0.85, 0.95, 1.05)
STEP_TIME = 8e-6


def stepped(data):
    """Delivered current and plate high level over the last 2 us of each output step."""
    t = data["time"]
    for number, level in enumerate(STEPS):
        t1 = (number + 1) * STEP_TIME
        t0 = t1 - 2e-6
        held = measure.average(t, data["v(vout)"], t0, t1)
        if abs(held - level) > 0.02:
            raise measure.MeasureError(f"output at {held:.3f} V, not held at {level} V")
        tag = f"{round(level * 100):03d}"
        yield f"iout_{tag}_ua", measure.average(t, data["i(vstep)"], t0, t1) * 1e6
        inside = (t >= t0) & (t <= t1)
        for cell in ("1", "12"):
            yield f"plate{cell}_high_{tag}_v", float(np.max(data[f"v(xarray.xcell{cell}.bot1)"][inside]))
        yield f"vg_{tag}_v", measure.average(t, data["v(xarray.vg)"], t0, t1)


def loaded(data):
    t = data["time"]
    vin = data["v(vin)"]
    level = float(np.median(data["v(vout)"])) / 2

    # last four whole periods
    edges = measure.crossings(t, data["v(phi1)"], level, "rise")
    if len(edges) < 6:
        raise measure.MeasureError("fewer than six clock periods")
    t0, t1 = float(edges[-5]), float(edges[-1])

    vout = measure.average(t, data["v(vout)"], t0, t1)
    power = measure.average(t, -vin * data["i(vsrc)"], t0, t1)
    yield "vout", vout
    yield "vout_drift_mv", (measure.average(t, data["v(vout)"], float(edges[-2]), t1)
                            - measure.average(t, data["v(vout)"], t0, float(edges[-4]))) * 1e3
    yield "run", measure.average(t, data["v(run)"], t0, t1)
    yield "vg", measure.average(t, data["v(xarray.vg)"], t0, t1)
    yield "pin_uw", power * 1e6
    yield "lines_ua", measure.average(t, data["i(vline)"], t0, t1) * 1e6
    load = float(np.median(data["v(demand)"])) * 1e-6
    if load > 0:
        yield "pce_pct", 100 * vout * load / power


def figures(data):
    flag = float(np.median(data["v(flag)"]))
    if flag not in (0.0, 1.0):
        raise measure.MeasureError(f"stepped flag reads {flag:g}")
    return stepped(data) if flag else loaded(data)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "array.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
