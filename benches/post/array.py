import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402


def figures(data):
    t = data["time"]
    vin = data["v(vin)"]
    level = float(np.median(vin)) / 2

    # last four whole periods
    edges = measure.crossings(t, data["v(phi1)"], level, "rise")
    if len(edges) < 6:
        raise measure.MeasureError("fewer than six clock periods")
    t0, t1 = float(edges[-5]), float(edges[-1])

    vout = measure.average(t, data["v(vout)"], t0, t1)
    power = measure.average(t, -vin * data["i(vsrc)"], t0, t1)
    return {
        "vout": vout,
        "vout_drift_mv": (measure.average(t, data["v(vout)"], float(edges[-2]), t1)
                          - measure.average(t, data["v(vout)"], t0, float(edges[-4]))) * 1e3,
        "run": measure.average(t, data["v(run)"], t0, t1),
        "pin_uw": power * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "array.txt"))
    for name, value in figures(data).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
