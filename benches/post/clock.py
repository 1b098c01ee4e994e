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
        spans.append((held[0], round(float(source[stop - 1]), 4), t0, t1))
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


def figures(data):
    """Yields each figure as it is found, so that those ahead of a refusal are still printed."""
    t = data["time"]
    pin = data["v(vin)"]
    rail = float(np.max(data["v(vout)"]))
    selects = {name: data[f"v({name})"] for name in ("sel0", "sel1", "sel2")}

    spans = plateaus(t, data["v(src)"], selects, rail)
    check_sweep([(band, level) for band, level, _, _ in spans])

    # vosc first: it reads even where the clock has stopped
    windows = [(band, level, t1 - SETTLED_FRACTION * (t1 - t0), t1) for band, level, t0, t1 in spans]
    vosc = [measure.average(t, data["v(xclk.vosc)"], start, stop) for _, _, start, stop in windows]
    yield "vosc_spread_mv", (max(vosc) - min(vosc)) * 1e3
    nearest = min((k for k, window in enumerate(windows) if window[0] == "2S"), key=lambda k: abs(windows[k][1] - POWER_POINT))
    print(f"vosc and currents at the 2S point {windows[nearest][1]:.3f} V")
    yield "vosc_mv", vosc[nearest] * 1e3

    frequencies = []
    for (band, level, start, stop), held in zip(windows, vosc):
        frequency = measure.frequency(t, data["v(phi1)"], rail / 2, start, stop)
        print(f"point {band} {level:.3f} V: {frequency / 1e6:.3f} MHz, vosc {held * 1e3:.1f} mV")
        frequencies.append(frequency)
    yield "f_ratio", measure.ratio_highest_lowest(frequencies)
    yield "f_min_mhz", min(frequencies) / 1e6
    yield "f_max_mhz", max(frequencies) / 1e6
    yield "f_2s_050_mhz", frequencies[nearest] / 1e6
    for band, (_, low, high) in BANDS.items():
        for end, level in (("lo", low), ("hi", high)):
            found = [f for (name, at, _, _), f in zip(windows, frequencies) if name == band and abs(at - level) < 1e-3]
            yield f"f_{band.lower()}_{end}_mhz", found[0] / 1e6

    # phase order over every point, at the far tenths of the rail
    lines = {name: data[f"v({name})"] / rail for name in phases.LINES}
    gaps = [phases.gap(t, lines, start, stop) for _, _, start, stop in windows]
    margins = [phases.margin(t, lines, start, stop) for _, _, start, stop in windows]
    yield "gap_ns", min(gaps) * 1e9
    yield "margin_ns", min(margins) * 1e9

    _, _, start, stop = windows[nearest]
    input_current = measure.average(t, data["i(vclk)"], start, stop)
    rail_current = measure.average(t, data["i(vout)"], start, stop)
    yield "i_vin_ua", input_current * 1e6
    yield "i_vout_ua", rail_current * 1e6
    yield "p_vin_uw", input_current * measure.average(t, pin, start, stop) * 1e6
    yield "p_vout_uw", rail_current * rail * 1e6


def main():
    data = measure.load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clock.txt"))
    for name, value in figures(data):
        measure.emit(name, value)


if __name__ == "__main__":
    measure.main(main)
