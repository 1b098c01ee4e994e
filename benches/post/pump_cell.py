import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402


def last_periods(t, clock, level, count=4):
    edges = measure.crossings(t, clock, level, "rise")
    if len(edges) < count + 2:
        raise measure.MeasureError(f"fewer than {count + 2} clock periods")
    return float(edges[-count - 1]), float(edges[-1]), count


def windowed(t, y, mask, t0, t1):
    """Integral of y over the samples where mask holds, between t0 and t1."""
    inside = (t >= t0) & (t <= t1)
    return measure.integral(t, np.where(mask & inside, y, 0.0), t0, t1)


def ron(t, near, far, step, t0, t1):
    near = measure.average(t, near, t0, t1)
    far = measure.average(t, far, t0, t1)
    if not far > near:
        raise measure.MeasureError("output current does not rise as the output falls")
    return step / (far - near)


def reverse_current(t, current, first, second, level, t0, t1):
    """Average current from the held output back into the cell while neither boost line is high.

    No switch should conduct forward then, so the net current back is the off switches' reverse
    current. It is read at the port because the extraction renames the devices. The charge that the
    plate edges pull back through the junctions on out returns within the same window and cancels. A
    switch still conducting forward as its boost falls reads as negative reverse current.
    """
    gap = (first < level) & (second < level) & (t >= t0) & (t <= t1)
    width = measure.integral(t, gap.astype(float), t0, t1)
    if not width > 0:
        raise measure.MeasureError("no window with both boost lines low")
    return -windowed(t, current, gap, t0, t1) / width


def edge_charge(t, current, first, second, level, t0, t1, periods):
    """Charge from out back into the cell while neither side conducts, per plate edge."""
    gap = (first < level) & (second < level)
    return windowed(t, np.clip(-current, 0, None), gap, t0, t1) / (2 * periods)


def plate_edge(t, phase, plate, vout, vin, t0, t1):
    """Longest delay from a phase line's rise to its plate reaching 90% of vin."""
    delays = []
    ups = measure.crossings(t, plate, 0.9 * vin, "rise")
    for start in measure.crossings(t, phase, vout / 2, "rise"):
        if t0 <= start < t1:
            later = ups[ups > start]
            if not len(later):
                raise measure.MeasureError("a plate does not rise after its phase")
            delays.append(float(later[0] - start))
    if not delays:
        raise measure.MeasureError("no phase edge in the window")
    return max(delays)


def drawn(t, current, t0, t1):
    """Charge a driver delivers into its line, counting only what it draws from its supply."""
    return measure.integral(t, np.clip(-current, 0, None), t0, t1)


def figures(data):
    """Yields each figure as it is found, so that those ahead of a refusal are still printed."""
    t = data["time"]
    vin = float(np.median(data["v(vin)"]))
    vout = float(np.median(data["v(vout)"]))
    step = float(np.median(data["v(r1)"] - data["v(r2)"]))
    if not step > 0:
        raise measure.MeasureError("no output step between the two held outputs")

    a0, a1, count = last_periods(t, data["v(pa1)"], vout / 2)
    b0, b1, _ = last_periods(t, data["v(pb1)"], vout / 2)
    c0, c1, _ = last_periods(t, data["v(pc1)"], vout / 2)
    n0, n1, _ = last_periods(t, data["v(pn1)"], vout / 2)

    yield "ron_kohm", ron(t, data["i(vr1)"], data["i(vr2)"], step, a0, a1) / 1e3
    for name, cell, lines, t0, t1 in (("1mhz", "q1", "bb", b0, b1), ("3mhz", "q3", "bc", c0, c1)):
        first, second = data[f"v({lines}1)"], data[f"v({lines}2)"]
        yield f"reverse_{name}_na", reverse_current(t, data[f"i(v{cell})"], first, second, vout / 2, t0, t1) * 1e9

    vg = float(np.max(data["v(un1)"][(t >= n0) & (t <= n1)]))
    supply = vin * measure.integral(t, -(data["i(vnlin)"] + data["i(vnlvin)"]), n0, n1)
    rail = vout * measure.integral(t, -data["i(vnlvout)"], n0, n1)
    lines = vout * sum(drawn(t, data[f"i(v.xcn.v{line})"], n0, n1) for line in ("p1", "p2", "b1", "b2"))
    lines += vg * sum(drawn(t, data[f"i(v.xcn.v{line})"], n0, n1) for line in ("u1", "u2"))
    yield "energy_vin_pj", supply / count * 1e12
    yield "energy_vout_pj", (rail + lines) / count * 1e12
    yield "energy_pj", (supply + rail + lines) / count * 1e12
    yield "edge_charge_fc", edge_charge(t, data["i(vr1)"], data["v(ba1)"], data["v(ba2)"], vout / 2,
                                        a0, a1, count) * 1e15

    # levels inside the cell, over the resistance run
    inside = (t >= a0) & (t <= a1)
    instage = float(np.median(data["v(instage)"]))
    hold = float(np.median(data["v(r1)"]))
    yield "plate_high_v", float(np.max(data["v(xr1.bot1)"][inside]))
    yield "plate_edge_ns", plate_edge(t, data["v(pa1)"], data["v(xr1.bot1)"], vout, vin, a0, a1) * 1e9
    yield "drive_n_v", float(np.max(data["v(xr1.gn1)"][inside])) - instage
    yield "drive_p_v", hold - float(np.min(data["v(xr1.gp1)"][inside]))
    yield "off_p_v", float(np.max(data["v(xr1.gp1)"][inside])) - hold

    # idle cell: no back path from its output, plates held low
    yield "idle_back_na", -measure.average(t, data["i(vidle)"], a0, a1) * 1e9
    yield "idle_plate_v", float(max(np.max(data["v(xidle.bot1)"][inside]), np.max(data["v(xidle.bot2)"][inside])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.load(os.path.join(folder, "pump_cell.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
