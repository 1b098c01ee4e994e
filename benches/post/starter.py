import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

# the deck steps the source at 1 us; the release logic is trusted only above 0.5 V
STEP = 1e-6
TRUSTED = 0.5
EARLY = 10e-6
AFTER = 20e-6


def first_edge(t, signal, reference, edge, after):
    """First time after `after`, with the reference above TRUSTED, that signal crosses half of it."""
    keep = t >= after
    times = measure.crossings(t[keep], signal[keep] - reference[keep] / 2, 0.0, edge)
    times = [time for time in times if np.interp(time, t, reference) > TRUSTED]
    return float(times[0]) if times else None


def early_figures(t, data):
    at = STEP + EARLY
    if t[-1] < at + 1e-6:
        raise measure.MeasureError("the record ends before 10 us after the step")
    return {"vout_10us_v": float(np.interp(at, t, data["v(vout)"])),
            "vh_10us_v": measure.average(t, data["v(xdut.vh)"], at - 1e-6, at + 1e-6),
            "iin_10us_ua": measure.average(t, data["i(vsense)"], at - 1e-6, at + 1e-6) * 1e6,
            "vout_end_v": float(data["v(vout)"][-1])}


def release_figures(t, data):
    vout, release = data["v(vout)"], data["v(xdut.rel)"]
    found = {}
    rise = first_edge(t, release, vout, "rise", STEP)
    if rise is None:
        raise measure.MeasureError("the starter never releases")
    found["release_us"] = (rise - STEP) * 1e6
    found["release_v"] = float(np.interp(rise, t, vout))
    if t[-1] < rise + AFTER:
        raise measure.MeasureError("the record ends less than 20 us after release")
    found["vout_after_v"] = float(np.interp(rise + AFTER, t, vout))
    fall = first_edge(t, release, vout, "fall", rise)
    found["rearm_v"] = float(np.interp(fall, t, vout)) if fall is not None else found["vout_after_v"]
    return found


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "starter.txt"))
    t = data["time"]
    found = early_figures(t, data)
    found["node_max_v"] = max(float(np.max(data[name])) for name in data if name.startswith("v(xdut."))
    for name in ("vout_10us_v", "vh_10us_v", "iin_10us_ua", "vout_end_v", "node_max_v"):
        measure.emit(name, found[name])
    found = release_figures(t, data)
    for name in ("release_us", "release_v", "vout_after_v", "rearm_v"):
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
