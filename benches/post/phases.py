import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

LINES = ("phi1", "phi2", "bst1", "bst2")
SETTLE = 2e-6


def edges(t, y, level, t0, t1):
    rises = measure.crossings(t, y, level, "rise")
    falls = measure.crossings(t, y, level, "fall")
    return rises[(rises >= t0) & (rises <= t1)], falls[(falls >= t0) & (falls <= t1)]


def boost_margin(t, phase, boost, level, t0, t1):
    """Shortest lead of the boost inside its phase over boost edges between t0 and t1.

    The lead is phase rise to boost rise, and boost fall to phase fall. A boost edge while its phase
    is low, or one with no phase edge to match, gives a negative margin.
    """
    phase_rises = measure.crossings(t, phase, level, "rise")
    phase_falls = measure.crossings(t, phase, level, "fall")
    boost_rises, boost_falls = edges(t, boost, level, t0, t1)
    if len(boost_rises) == 0 or len(boost_falls) == 0:
        raise measure.MeasureError(f"no boost pulse between {t0:g} and {t1:g}")
    margins = []
    for rise in boost_rises:
        earlier = phase_rises[phase_rises <= rise]
        inside = np.interp(rise, t, phase) > level and len(earlier)
        if inside:
            margins.append(float(rise - earlier[-1]))
        else:
            later = phase_rises[phase_rises > rise]
            margins.append(float(rise - later[0]) if len(later) else -float(t1 - t0))
    for fall in boost_falls:
        later = phase_falls[phase_falls >= fall]
        inside = np.interp(fall, t, phase) > level and len(later)
        if inside:
            margins.append(float(later[0] - fall))
        else:
            earlier = phase_falls[phase_falls < fall]
            margins.append(float(earlier[-1] - fall) if len(earlier) else -float(t1 - t0))
    return min(margins)


def figures(data):
    """Worst gap and boost margin over the run, each line taken as a fraction of the rail."""
    t = data["time"]
    rail = data["v(vout)"]
    if np.min(rail) <= 0:
        raise measure.MeasureError("the output rail is not up")
    t0, t1 = t[0] + SETTLE, t[-1]
    lines = {name: data[f"v({name})"] / rail for name in LINES}
    yield "gap_ns", measure.dead_time(t, lines["phi1"], lines["phi2"], 0.5, t0, t1) * 1e9
    yield "margin_ns", min(boost_margin(t, lines["phi1"], lines["bst1"], 0.5, t0, t1),
                           boost_margin(t, lines["phi2"], lines["bst2"], 0.5, t0, t1)) * 1e9


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phases.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
