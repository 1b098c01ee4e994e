import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

STEPS = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10)
FIRST_STEP = 12e-6
STEP_TIME = 8e-6


def held_level(t, plate, half, t0, t1):
    """Time average of a plate while it is above half the input, the level it holds while transferring."""
    high = (plate > half).astype(float)
    width = measure.integral(t, high, t0, t1)
    if not width > 0:
        raise measure.MeasureError("a plate never rises above half the input")
    return measure.integral(t, plate * high, t0, t1) / width


def stepped(data):
    """Delivered current, current drawn from the output, plate high level, vg and run over the last 2 us of each step.

    The current drawn from the output flows at the phase edges, into the cells' boost logic and through any
    switch still conducting backwards, and is already netted out of the delivered current.
    """
    t = data["time"]
    for number, level in enumerate(STEPS):
        t1 = FIRST_STEP + number * STEP_TIME
        t0 = t1 - 2e-6
        held = measure.average(t, data["v(vout)"], t0, t1)
        if abs(held - level) > 0.02:
            raise measure.MeasureError(f"output at {held:.3f} V, not held at {level} V")
        tag = f"{round(level * 100):03d}"
        current = data["i(vstep)"]
        yield f"iout_{tag}_ua", measure.average(t, current, t0, t1) * 1e6
        yield f"idraw_{tag}_ua", -measure.average(t, np.minimum(current, 0), t0, t1) * 1e6
        inside = (t >= t0) & (t <= t1)
        half = measure.average(t, data["v(vin)"], t0, t1) / 2
        for cell in ("1", "12"):
            plate = data[f"v(xarray.xcell{cell}.bot1)"]
            yield f"plate{cell}_high_{tag}_v", float(np.max(plate[inside]))
            yield f"plate{cell}_held_{tag}_v", held_level(t, plate, half, t0, t1)
        yield f"vg_{tag}_v", measure.average(t, data["v(xarray.vg)"], t0, t1)
        yield f"run_{tag}_v", measure.average(t, data["v(run)"], t0, t1)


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
