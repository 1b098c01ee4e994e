import os
import sys

sys.path.insert(0, "tools")
import measure

# the output reaches its rail at 20 us; the currents are read once everything has settled
WINDOW = (150e-6, 200e-6)


def figures(data):
    t = data["time"]
    vin = measure.average(t, data["v(vin)"], *WINDOW)
    vout = measure.average(t, data["v(vout)"], *WINDOW)
    if measure.average(t, data["v(xdut.rel)"], *WINDOW) < 0.9 * vout:
        raise measure.MeasureError("the starter is not released with the output at its rail")
    iin = measure.average(t, data["i(vsense)"], *WINDOW)
    iout = measure.average(t, data["i(vsout)"], *WINDOW)
    inner = [name for name in data if name.startswith("v(xdut.")]
    node_max = max(float(max(data[name])) for name in inner)
    return {"iin_na": iin * 1e9, "iout_na": iout * 1e9, "power_uw": (vin * iin + vout * iout) * 1e6,
            "node_max_v": node_max}


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "starter_idle.txt"))
    found = figures(data)
    for name in ("iin_na", "iout_na", "power_uw", "node_max_v"):
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
