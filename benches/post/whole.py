import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

# measured over the last whole clock periods of the run
WINDOW = 8e-6

# the routed controller's energy a pump clock at 1.8 V, from the stock flow (benches/flow.sh)
CONTROLLER_ENERGY = "flow/controller_energy.txt"
CONTROLLER_VOLTS = 1.8


def controller_energy(path=CONTROLLER_ENERGY):
    try:
        with open(path) as handle:
            values = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        (value,) = values
        energy = float(value) * 1e-12
    except ValueError:
        raise measure.MeasureError(f"{path}: expected one energy in pJ") from None
    if not energy > 0:
        raise measure.MeasureError(f"{path}: energy {value} pJ is not positive")
    return energy


def controller_power(energy, frequency, vout):
    """The controller's estimate at the pump clock, its dynamic energy scaled to the output rail."""
    return energy * frequency * (vout / CONTROLLER_VOLTS) ** 2


def figures(data, energy=None):
    t = data["time"]
    vin = measure.average(t, data["vpin"], t[-1] - WINDOW, t[-1])
    start, stop = measure.whole_periods(t, data["ck"], vin / 2, t[-1] - WINDOW, t[-1])
    vout = measure.average(t, data["v(vout)"], start, stop)
    p_in = measure.average(t, data["vpin"] * data["iin"], start, stop)
    p_out = measure.average(t, data["v(vout)"] * data["iout"], start, stop)
    frequency = measure.frequency(t, data["ck"], vin / 2, start, stop)
    p_controller = controller_power(controller_energy() if energy is None else energy, frequency, vout)
    # charge flowing back into the source is no input power, and no efficiency can be read from it
    if p_in <= 0:
        raise measure.MeasureError(f"input power {p_in * 1e6:.3g} uW is not positive: not settled")
    middle = (start + stop) / 2
    drift = measure.average(t, data["v(vout)"], middle, stop) - measure.average(t, data["v(vout)"], start, middle)
    result = {
        "vout": vout,
        "vin_pin": vin,
        "pin_uw": (p_in + p_controller) * 1e6,
        "controller_uw": p_controller * 1e6,
        "pout_uw": p_out * 1e6,
        "ripple_mv": measure.peak_to_peak(t, data["v(vout)"], start, stop) * 1e3,
        "fclk_mhz": frequency / 1e6,
        "vout_drift_mv": drift * 1e3,
    }
    if p_out > 0:
        pce = 100 * p_out / (p_in + p_controller)
        # stored charge still leaving the circuit can push the ratio past 100%, which is no efficiency
        if pce > 100:
            raise measure.MeasureError(f"output power {p_out * 1e6:.3g} uW exceeds the input power: not settled")
        result["pce_pct"] = pce
    return result


def peaks(data, gates, settle=1e-6):
    """Highest and lowest output, and highest gate-source voltage on the last cell's boosted switches, after settle.

    The last cell sits at the top of its path, so its nfet (source on its input) and pfet (source on
    the output) see the largest boosted gate voltages.
    """
    t = data["time"]
    after = t >= settle
    if not np.any(after):
        raise measure.MeasureError(f"the record ends before {settle:g} s")
    g = gates["time"] >= settle
    nfet = gates["v(xdut.xarray.xcell12.gn1)"][g] - gates["v(xdut.xarray.n11)"][g]
    pfet = gates["v(vout)"][g] - gates["v(xdut.xarray.xcell12.gp1)"][g]
    return {"vout_peak": float(np.max(data["v(vout)"][after])), "vout_low": float(np.min(data["v(vout)"][after])),
            "vgs_boost_max": float(max(np.max(nfet), np.max(pfet)))}


def switch_drops(data, nodes, start, stop):
    """Mean drop across the boundary-9 link and the boundary-8 input switch (both on in 4S)."""
    t = nodes["time"]
    pin = np.interp(t, data["time"], data["vpin"])
    return {
        "drop_link9_mv": measure.average(t, nodes["v(xdut.xarray.o9)"] - nodes["v(xdut.xarray.i10)"], start, stop) * 1e3,
        "drop_in8_mv": measure.average(t, pin - nodes["v(xdut.xarray.i9)"], start, stop) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "whole.txt"))
    result = figures(data)
    nodes = measure.load(os.path.join(folder, "nodes.txt"))
    t = data["time"]
    result.update(switch_drops(data, nodes, t[-1] - WINDOW, t[-1]))
    result.update(peaks(data, measure.load(os.path.join(folder, "gates.txt"))))
    for name, value in result.items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
