import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure

# the deck's schedule: rail held from 20 to 60 us, slow ramp up and down, then one fast edge each way
HOLD = (50e-6, 60e-6)
SLOW_END = 325e-6


def single(times, what):
    if len(times) != 1:
        raise measure.MeasureError(f"expected one {what}, found {len(times)}")
    return float(times[0])


def trip_points(t, vout, skip, t0, t1):
    """Output voltage at the one rising and the one falling edge of skip between t0 and t1."""
    inside = (t >= t0) & (t <= t1)
    t, vout, skip = t[inside], vout[inside], skip[inside]
    half = skip - vout / 2
    rise = single(measure.crossings(t, half, 0.0, "rise"), "rising edge of skip on the slow ramp")
    fall = single(measure.crossings(t, half, 0.0, "fall"), "falling edge of skip on the slow ramp")
    if fall < rise:
        raise measure.MeasureError("skip falls before it rises on the slow ramp")
    return float(np.interp(rise, t, vout)), float(np.interp(fall, t, vout))


def edge_delay(t, vout, skip, level, edge, t0):
    """Time from the output crossing level to skip crossing half the output, first edge after t0."""
    after = t >= t0
    t, vout, skip = t[after], vout[after], skip[after]
    crossed = measure.crossings(t, vout, level, edge)
    switched = measure.crossings(t, skip - vout / 2, 0.0, edge)
    if len(crossed) == 0:
        raise measure.MeasureError(f"the output never crosses {level:g} V on the fast {edge}")
    later = switched[switched >= crossed[0]]
    if len(later) == 0:
        raise measure.MeasureError(f"skip does not follow the fast {edge}")
    return float(later[0] - crossed[0])


def figures(data):
    t, vout, skip = data["time"], data["v(vout)"], data["v(skip)"]
    if t[-1] < SLOW_END + 20e-6:
        raise measure.MeasureError("the record ends before the fast edges")
    found = {}

    # skip must stay low from the held rail until the slow ramp
    window = (t >= HOLD[0]) & (t <= HOLD[1])
    if not np.any(window) or np.max(skip[window] / vout[window]) > 0.2:
        raise measure.MeasureError("skip is not low at the held rail")

    rise_v, fall_v = trip_points(t, vout, skip, HOLD[1], SLOW_END)
    found["trip_rise_v"] = rise_v
    found["trip_fall_v"] = fall_v
    found["hyst_mv"] = (rise_v - fall_v) * 1e3
    found["delay_rise_us"] = edge_delay(t, vout, skip, rise_v, "rise", SLOW_END) * 1e6
    found["delay_fall_us"] = edge_delay(t, vout, skip, fall_v, "fall", SLOW_END) * 1e6

    # power from the rail at the corner's level, block and bias cell apart
    rail = measure.average(t, vout, *HOLD)
    found["power_uw"] = rail * measure.average(t, data["i(vskip)"], *HOLD) * 1e6
    found["bias_power_uw"] = rail * measure.average(t, data["i(vbias)"], *HOLD) * 1e6
    return found


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ovskip.txt"))
    found = figures(data)
    for name in ("trip_rise_v", "trip_fall_v", "hyst_mv", "delay_rise_us", "delay_fall_us", "power_uw",
                 "bias_power_uw"):
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
