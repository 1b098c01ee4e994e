import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

LINES = ("phi1", "phi2", "bst1", "bst2")
SETTLE = 2e-6

# edges are taken where a line leaves or reaches the far tenth of its rail
LOW = 0.1
HIGH = 0.9


def edges(t, y, level, t0, t1):
    rises = measure.crossings(t, y, level, "rise")
    falls = measure.crossings(t, y, level, "fall")
    return rises[(rises >= t0) & (rises <= t1)], falls[(falls >= t0) & (falls <= t1)]


def boost_margin(t, phase, boost, t0, t1, high=HIGH, low=LOW):
    """Shortest margin of the boost inside its phase over boost edges between t0 and t1.

    The margin runs from the phase reaching high to the boost leaving low on the rise, and from the
    boost back at low to the phase leaving high on the fall. A boost edge outside its phase gives a
    negative margin. One inside its phase whose phase edge lies beyond the record is left out.
    """
    phase_rises = measure.crossings(t, phase, high, "rise")
    phase_falls = measure.crossings(t, phase, high, "fall")
    boost_rises, boost_falls = edges(t, boost, low, t0, t1)
    if len(boost_rises) == 0 or len(boost_falls) == 0:
        raise measure.MeasureError(f"no boost pulse between {t0:g} and {t1:g}")
    margins = []
    for rise in boost_rises:
        earlier = phase_rises[phase_rises <= rise]
        if np.interp(rise, t, phase) > high:
            # a phase already high where the record starts has no rise to lead from
            if len(earlier):
                margins.append(float(rise - earlier[-1]))
        else:
            later = phase_rises[phase_rises > rise]
            margins.append(float(rise - later[0]) if len(later) else -float(t1 - t0))
    for fall in boost_falls:
        later = phase_falls[phase_falls >= fall]
        if np.interp(fall, t, phase) > high:
            # the record can end before the phase falls
            if len(later):
                margins.append(float(later[0] - fall))
        else:
            earlier = phase_falls[phase_falls < fall]
            margins.append(float(earlier[-1] - fall) if len(earlier) else -float(t1 - t0))
    return min(margins)


def gap(t, lines, t0, t1):
    """Shortest time from one phase falling through low to the other rising through low."""
    return measure.dead_time(t, lines["phi1"], lines["phi2"], LOW, t0, t1)


def margin(t, lines, t0, t1):
    return min(boost_margin(t, lines["phi1"], lines["bst1"], t0, t1),
               boost_margin(t, lines["phi2"], lines["bst2"], t0, t1))


def figures(data):
    """Worst gaps and boost margin over the run, each line taken as a fraction of its rail."""
    t = data["time"]
    rail = data["v(vout)"]
    gate_rail = data["v(vg)"]
    if np.min(rail) <= 0 or np.min(gate_rail) <= 0:
        raise measure.MeasureError("the output rail or the gate rail is not up")
    t0, t1 = t[0] + SETTLE, t[-1]
    lines = {name: data[f"v({name})"] / rail for name in LINES}
    yield "gap_ns", gap(t, lines, t0, t1) * 1e9
    yield "margin_ns", margin(t, lines, t0, t1) * 1e9

    # each pull-up copy must be off before the other phase pulls its plate down
    pullup = []
    for group in ("pua", "pub"):
        for copy, other in ((1, 2), (2, 1)):
            own = data[f"v({group}{copy})"] / gate_rail
            pullup.append(measure.dead_time(t, own, lines[f"phi{other}"], LOW, t0, t1))
    yield "pullup_gap_ns", min(pullup) * 1e9
    yield "i_vout_ua", measure.average(t, data["i(vout)"], t0, t1) * 1e6


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phases.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
