import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

VARIANTS = ("plain", "fbb")


def figures(data):
    """Yields each figure as it is found, so that those ahead of a refusal are still printed."""
    t = data["time"]
    vdd = float(np.median(data["v(vin)"]))
    dv = float(np.median(data["v(r1_plain)"] - data["v(r2_plain)"]))
    phase = data["v(phi1)"]

    # last four whole periods
    edges = measure.crossings(t, phase, vdd / 2, "rise")
    if len(edges) < 6:
        raise measure.MeasureError("fewer than six clock periods")
    t0, t1 = float(edges[-5]), float(edges[-1])
    periods = 4

    for name in VARIANTS:
        near = measure.average(t, data[f"i(vr1_{name})"], t0, t1)
        far = measure.average(t, data[f"i(vr2_{name})"], t0, t1)
        if not far > near:
            raise measure.MeasureError(f"{name}: output current does not rise as the output falls")
        yield f"{name}_ron_kohm", dv / (far - near) / 1e3

        reverse = -measure.average(t, data[f"i(vstop_{name})"], t0, t1)
        yield f"{name}_reverse_na", reverse * 1e9

        drawn = -(data[f"i(vnlin_{name})"] + data[f"i(vnlvin_{name})"]) * vdd
        yield f"{name}_energy_pj", measure.integral(t, drawn, t0, t1) / periods * 1e12

        # charge from the output back into the cell while both bottom plates are low
        inside = (t >= t0) & (t <= t1)
        gap = (data[f"v(xnl_{name}.bot1)"] < vdd / 2) & (data[f"v(xnl_{name}.bot2)"] < vdd / 2) & inside
        back = np.where(gap, np.clip(data[f"i(vq_{name})"], 0, None), 0.0)
        yield f"{name}_gap_charge_fc", measure.integral(t, back, t0, t1) / periods * 1e15


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "pump_cell.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
