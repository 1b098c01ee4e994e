import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402


def body():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "array.txt"))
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
    measure.emit("vout", vout)
    measure.emit("vout_drift_mv", (measure.average(t, data["v(vout)"], float(edges[-2]), t1)
                                   - measure.average(t, data["v(vout)"], t0, float(edges[-4]))) * 1e3)
    measure.emit("run", measure.average(t, data["v(run)"], t0, t1))
    measure.emit("pin_uw", power * 1e6)


if __name__ == "__main__":
    measure.main(body)
