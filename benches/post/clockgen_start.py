import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

RAMP_END_FRACTION = 0.99
TAIL = 8e-6


def first_boost(t, rail, boosts):
    """Time and rail of the first whole boost pulse on either line, each taken against the rail."""
    found = []
    for boost in boosts:
        level = boost / np.maximum(rail, 1e-3)
        live = rail > 0.1
        rises = measure.crossings(t[live], level[live], 0.5, "rise")
        falls = measure.crossings(t[live], level[live], 0.5, "fall")
        for rise in rises:
            if np.any(falls > rise):
                found.append(float(rise))
                break
    if not found:
        raise measure.MeasureError("no boost pulse")
    at = min(found)
    return at, float(np.interp(at, t, rail))


def figures(data):
    t = data["time"]
    rail = data["v(vout)"]
    top = float(np.max(rail))
    if top < 0.5:
        raise measure.MeasureError(f"the rail reaches only {top:g} V")
    ramp_end = float(measure.crossings(t, rail, RAMP_END_FRACTION * top, "rise")[0])
    at, level = first_boost(t, rail, (data["v(bst1)"], data["v(bst2)"]))
    yield "boost_after_ramp_us", (at - ramp_end) * 1e6
    yield "vout_first_boost_v", level
    yield "vosc_end_mv", measure.average(t, data["v(xclk.vosc)"], t[-1] - TAIL, t[-1]) * 1e3
    yield "nwell_end_mv", measure.average(t, data["v(xclk.nwell)"], t[-1] - TAIL, t[-1]) * 1e3
    yield "f_end_mhz", measure.frequency(t, data["v(phi1)"] / np.maximum(rail, 1e-3), 0.5, t[-1] - TAIL, t[-1]) / 1e6


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clockgen_start.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
