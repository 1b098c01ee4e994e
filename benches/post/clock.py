import os
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
import phases

# band ends of each configuration, with the select line that holds it
BANDS = {"4S": ("sel2", 0.36, 0.395), "3S": ("sel1", 0.36, 0.485), "2S": ("sel0", 0.445, 0.65)}
LARGEST_STEP = 0.020
SETTLED_FRACTION = 0.5
SHORTEST_POINT = 5e-6
POWER_POINT = 0.5

# one pass at the corner's output rail, then at 1.0 V and at the 0.8 V reset level
RECORDS = ("clock.txt", "clock_1v0.txt", "clock_0v8.txt")

# the controller's reset holds the 4S path at any input, so 4S above its band is the reset state
RESET = "reset"


def plateaus(t, source, selects, rail):
    """Spans of constant source level and select state, each with its band."""
    state = np.round(source, 4) * 10 + sum((selects[name] > rail / 2) * 2 ** k for k, name in enumerate(("sel0", "sel1", "sel2")))
    bounds = np.concatenate(([0], np.nonzero(np.diff(state) != 0)[0] + 1, [len(t)]))
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        t0, t1 = t[start], t[stop - 1]
        if t1 - t0 < SHORTEST_POINT:
            continue
        held = [band for band, (line, _, _) in BANDS.items() if selects[line][start] > rail / 2]
        if len(held) != 1:
            raise measure.MeasureError(f"{len(held)} select lines high from {t0:g} s")
        level = round(float(source[stop - 1]), 4)
        band = RESET if held[0] == "4S" and level > BANDS["4S"][2] + 1e-3 else held[0]
        spans.append((band, level, t0, t1))
    return spans


def check_sweep(points):
    for band, (_, low, high) in BANDS.items():
        levels = sorted(level for name, level in points if name == band)
        if not levels:
            raise measure.MeasureError(f"no {band} point")
        if abs(levels[0] - low) > 1e-3 or abs(levels[-1] - high) > 1e-3:
            raise measure.MeasureError(f"{band} runs {levels[0]:g} to {levels[-1]:g} V, not {low:g} to {high:g} V")
        if np.max(np.diff(levels), initial=0) > LARGEST_STEP + 1e-6:
            raise measure.MeasureError(f"{band} steps by more than {LARGEST_STEP * 1e3:g} mV")
    if not any(name == RESET for name, _ in points):
        raise measure.MeasureError("no point in the reset state")


def rail_of(data):
    rail = float(np.max(data["v(vout)"]))
    if rail <= 0:
        raise measure.MeasureError("the output rail is not up")
    return rail


def sweep(data):
    """Points of one pass as (band, level, start, stop, vosc), settled windows only."""
    t = data["time"]
    rail = rail_of(data)
    selects = {name: data[f"v({name})"] for name in ("sel0", "sel1", "sel2")}
    spans = plateaus(t, data["v(src)"], selects, rail)
    check_sweep([(band, level) for band, level, _, _ in spans])
    points = []
    for band, level, t0, t1 in spans:
        start = t1 - SETTLED_FRACTION * (t1 - t0)
        points.append((band, level, start, t1, measure.average(t, data["v(xclk.vosc)"], start, t1)))
    return points


def nearest_power_point(points):
    return min((k for k, point in enumerate(points) if point[0] == "2S"), key=lambda k: abs(points[k][1] - POWER_POINT))


def figures(records):
    """Yields each figure as it is found, so that those ahead of a refusal are still printed.

    records holds one pass for each output rail, the corner's own first.
    """
    passes = [(data, rail_of(data), sweep(data)) for data in records]

    # vosc first: it reads even where the clock has stopped
    spreads = []
    for _, _, points in passes:
        held = [vosc for band, _, _, _, vosc in points if band != RESET]
        spreads.append(max(held) - min(held))
    yield "vosc_spread_mv", max(spreads) * 1e3
    data, rail, points = passes[0]
    nearest = nearest_power_point(points)
    print(f"vosc and currents at the 2S point {points[nearest][1]:.3f} V and {rail:.2f} V")
    yield "vosc_mv", points[nearest][4] * 1e3

    ratios, everywhere, at_power, ends = [], [], [], {}
    for data, rail, points in passes:
        t = data["time"]
        frequencies = []
        for band, level, start, stop, vosc in points:
            frequency = measure.frequency(t, data["v(phi1)"] / rail, 0.5, start, stop)
            print(f"rail {rail:.2f} V, point {band} {level:.3f} V: {frequency / 1e6:.3f} MHz, vosc {vosc * 1e3:.1f} mV")
            frequencies.append(frequency)
        banded = [f for point, f in zip(points, frequencies) if point[0] != RESET]
        ratios.append(measure.ratio_highest_lowest(banded))
        everywhere.extend(frequencies)
        at_power.append(frequencies[nearest_power_point(points)])
        for band, (_, low, high) in BANDS.items():
            for end, level in (("lo", low), ("hi", high)):
                found = [f for point, f in zip(points, frequencies) if point[0] == band and abs(point[1] - level) < 1e-3]
                ends.setdefault((band, end), []).append(found[0])
        ends.setdefault((RESET, ""), []).append(max(f for point, f in zip(points, frequencies) if point[0] == RESET))
        print(f"rail {rail:.2f} V: highest {max(frequencies) / 1e6:.3f} MHz, ratio {ratios[-1]:.3f}")

    yield "f_ratio", max(ratios)
    yield "f_min_mhz", min(f for (band, _), found in ends.items() if band != RESET for f in found) / 1e6
    yield "f_max_mhz", max(everywhere) / 1e6
    # the no-load ceiling is set at the corner's own rail, where the output sits at 0.5 V in 2S
    yield "f_2s_050_mhz", at_power[0] / 1e6
    yield "f_2s_050_any_mhz", max(at_power) / 1e6
    # a band's bottom is a floor and its top a ceiling, each at the worst of the rails down to 1.0 V;
    # the 0.8 V pass, the reset level, is printed on its own
    operating = [k for k, (_, rail, _) in enumerate(passes) if rail > 0.9]
    for band in BANDS:
        yield f"f_{band.lower()}_lo_mhz", min(ends[(band, "lo")][k] for k in operating) / 1e6
        yield f"f_{band.lower()}_hi_mhz", max(ends[(band, "hi")]) / 1e6
    for k, (_, rail, _) in enumerate(passes):
        if k not in operating:
            for band in BANDS:
                yield f"f_{band.lower()}_lo_0v8_mhz", ends[(band, "lo")][k] / 1e6
    yield "f_reset_mhz", max(ends[(RESET, "")]) / 1e6

    # phase order over every point, at the far tenths of the rail
    gaps, margins = [], []
    for data, rail, points in passes:
        t = data["time"]
        lines = {name: data[f"v({name})"] / rail for name in phases.LINES}
        gaps.extend(phases.gap(t, lines, start, stop) for _, _, start, stop, _ in points)
        margins.extend(phases.margin(t, lines, start, stop) for _, _, start, stop, _ in points)
    yield "gap_ns", min(gaps) * 1e9
    yield "margin_ns", min(margins) * 1e9

    for k, (data, rail, points) in enumerate(passes):
        t = data["time"]
        _, _, start, stop, _ = points[nearest_power_point(points)]
        input_current = measure.average(t, data["i(vclk)"], start, stop)
        rail_current = measure.average(t, data["i(vout)"], start, stop)
        if k == 0:
            yield "i_vin_ua", input_current * 1e6
            yield "i_vout_ua", rail_current * 1e6
            yield "p_vin_uw", input_current * measure.average(t, data["v(vin)"], start, stop) * 1e6
            yield "p_vout_uw", rail_current * rail * 1e6
        else:
            print(f"rail {rail:.2f} V: {rail_current * 1e6:.3f} uA from the rail at the 2S point")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    records = [measure.load(os.path.join(folder, name)) for name in RECORDS]
    for name, value in figures(records):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
