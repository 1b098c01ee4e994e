import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure


def switching_input(t, vin, flag, level, edge):
    """Input voltage at the one edge of flag through level, or an error if there is not exactly one."""
    times = measure.crossings(t, flag, level, edge)
    if len(times) != 1:
        raise measure.MeasureError(f"expected one {edge} of the flag through {level:g} V, found {len(times)}")
    return float(np.interp(times[0], t, vin))


def figures(data):
    t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    top = int(np.argmax(vin))
    if top in (0, len(t) - 1):
        raise measure.MeasureError("the input ramp has no turning point")
    begin = int(np.argmax(vin > vin[0] + 0.002))
    rising, falling = slice(begin, top + 1), slice(top, None)
    level = float(np.median(vout[rising])) / 2

    # both flags must read "below" late in the flat start of the ramp, or start-up failed
    late = np.arange(begin * 3 // 4, begin)
    for name in ("v(lo1)", "v(lo2)"):
        if len(late) == 0 or data[name][late].min() < 1.8 * level:
            raise measure.MeasureError(f"{name} is not high below both thresholds")

    found = {}
    for flag, tag in (("v(lo1)", "low"), ("v(lo2)", "high")):
        up = switching_input(t[rising], vin[rising], data[flag][rising], level, "fall")
        down = switching_input(t[falling], vin[falling], data[flag][falling], level, "rise")
        found[f"rise_{tag}_v"] = up
        found[f"fall_{tag}_v"] = down
        found[f"hyst_{tag}_mv"] = (up - down) * 1e3
    return found


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "detector.txt"))
    found = figures(data)
    for name in ("rise_low_v", "rise_high_v", "fall_low_v", "fall_high_v", "hyst_low_mv", "hyst_high_mv"):
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
