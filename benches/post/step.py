import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

STEP_AT = 1e-6
SETTLED_OVER = 10e-6
SETTLED_DRIFT_PCT = 0.5
SNAPSHOT_AT = 10e-6
LOWEST_OUTPUT = 1.0
AFTER_RELEASE = 20e-6


RELEASE_FLOOR = 0.5


def release(t, rel, vout, start):
    """First time after start at which the starter's release line rises through half the output.

    The step itself kicks the release line while the output is still near 0 V, so a release
    counts only with the output above RELEASE_FLOOR.
    """
    above = (rel > vout / 2) & (vout > RELEASE_FLOOR)
    index = np.nonzero(~above[:-1] & above[1:] & (t[1:] > start))[0]
    return None if len(index) == 0 else float(t[index[0] + 1])


def lowest_clock(t, clock, level, start, stop):
    edges = measure.crossings(t, clock, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise measure.MeasureError(f"fewer than two clock edges between {start:g} and {stop:g}")
    return 1 / float(np.max(np.diff(edges)))


def figures(data):
    """Figures in print order; the settling time comes last, so the start-up figures print even when it fails."""
    t = data["time"]
    vout = data["v(vout)"]
    settled = measure.average(t, vout, t[-1] - SETTLED_OVER, t[-1])
    yield "vout_settled", settled
    if settled <= 0:
        raise measure.MeasureError(f"the output ends at {settled:.3f} V")
    before = measure.average(t, vout, t[-1] - 2 * SETTLED_OVER, t[-1] - SETTLED_OVER)
    drift = (settled - before) / settled * 100
    yield "vout_drift_pct", drift
    snapshot = STEP_AT + SNAPSHOT_AT
    vin = float(np.interp(snapshot, t, data["vpin"]))
    yield "vpin_10us", vin
    yield "iin_10us_ua", measure.average(t, data["iin"], snapshot - 1e-6, snapshot + 1e-6) * 1e6
    yield "vout_10us", float(np.interp(snapshot, t, vout))
    released = release(t, data["rel"], vout, STEP_AT)
    if released is None:
        raise measure.MeasureError("the starter never releases")
    yield "release_us", (released - STEP_AT) * 1e6
    yield "vout_release", float(np.interp(released, t, vout))
    if released + AFTER_RELEASE > t[-1]:
        raise measure.MeasureError("the record ends less than 20 us after the release")
    yield "vout_after_release", float(np.interp(released + AFTER_RELEASE, t, vout))
    first_edge = measure.crossings(t, data["ck"], vin / 2, "rise")
    first_edge = first_edge[first_edge > STEP_AT]
    if len(first_edge) == 0:
        raise measure.MeasureError("the clock never starts")
    yield "first_clock_us", (first_edge[0] - STEP_AT) * 1e6
    # a settling time means nothing for an output that settles below the specification's range
    if settled < LOWEST_OUTPUT:
        raise measure.MeasureError(f"the output settles at {settled:.3f} V, below {LOWEST_OUTPUT} V, so it has no settling time")
    # t90 read against an output still on its way is too short
    if abs(drift) > SETTLED_DRIFT_PCT:
        raise measure.MeasureError(f"the output still moves by {drift:+.2f}% over the last 10 us, so the record ends "
                                   f"before it settles")
    t90 = measure.settle_time(t, vout, 0.9, STEP_AT, t[-1] - SETTLED_OVER)
    yield "vosc_min_mv", float(np.min(data["vosc"][(t > first_edge[0]) & (t < STEP_AT + t90)])) * 1e3
    yield "fclk_min_mhz", lowest_clock(t, data["ck"], vin / 2, first_edge[0], STEP_AT + t90) / 1e6
    yield "t90_us", t90 * 1e6


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
