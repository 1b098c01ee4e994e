import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no vector names, or no time column first")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at each breakpoint; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, column] for column, name in enumerate(names)}


def _window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g} to {t1:g}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} lies outside the record {t[0]:g} to {t[-1]:g}")


def _clip(t, y, t0, t1):
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def integral(t, y, t0, t1):
    times, values = _clip(t, y, t0, t1)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def average(t, y, t0, t1):
    return integral(t, y, t0, t1) / (t1 - t0)


def peak_to_peak(t, y, t0, t1):
    _, values = _clip(t, y, t0, t1)
    return float(values.max() - values.min())


def crossings(t, y, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = y > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def whole_periods(t, clock, level, t0, t1):
    _window(t, t0, t1)
    edges = crossings(t, clock, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 2:
        raise MeasureError(f"fewer than two rising clock edges between {t0:g} and {t1:g}")
    return float(edges[0]), float(edges[-1])


def frequency(t, y, level, t0, t1):
    _window(t, t0, t1)
    edges = crossings(t, y, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than three rising edges between {t0:g} and {t1:g}")
    return (len(edges) - 1) / float(edges[-1] - edges[0])


def threshold(x, y, level, edge):
    found = crossings(x, y, level, edge) if np.all(np.diff(x) > 0) else None
    if found is None:
        # x need not be monotonic (a ramp up and down): interpolate on the sample index
        index = np.arange(len(x), dtype=float)
        at = crossings(index, y, level, edge)
        if len(at) == 0:
            raise MeasureError(f"no {edge} through {level:g}")
        return float(np.interp(at[0], index, x))
    if len(found) == 0:
        raise MeasureError(f"no {edge} through {level:g}")
    return float(found[0])


def settle_time(t, y, fraction, t_start, final_from):
    """Time from t_start until y first reaches fraction of its settled value.

    The settled value is the average of y from final_from to the end of the record.
    """
    final = average(t, y, final_from, t[-1])
    start = float(np.interp(t_start, t, y))
    if abs(final - start) < 1e-9 * max(1.0, abs(final)):
        raise MeasureError(f"no step to settle: starts and ends at {final:g}")
    target = start + fraction * (final - start)
    after = t >= t_start
    edge = "rise" if final > start else "fall"
    hits = crossings(t[after], y[after], target, edge)
    if len(hits) == 0:
        raise MeasureError(f"never reaches {fraction:g} of the settled {final:g}")
    return float(hits[0] - t_start)


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main(function):
    """Run a post script's body; a measurement error ends it non-zero with its reason."""
    try:
        function()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)


def ratio_highest_lowest(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("a ratio needs at least two values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a ratio needs positive finite values")
    return float(values.max() / values.min())


def dead_time(t, first, second, level, t0, t1):
    """Shortest gap, over both gaps, from one phase falling to the other rising.

    A phase that rises before the other has fallen gives a negative gap (overlap).
    """
    _window(t, t0, t1)
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        rises = crossings(t, rising, level, "rise")
        for fall in crossings(t, falling, level, "fall"):
            if not t0 <= fall <= t1:
                continue
            if np.interp(fall, t, rising) > level:
                earlier = rises[rises < fall]
                if len(earlier):
                    gaps.append(float(earlier[-1] - fall))
                continue
            later = rises[rises >= fall]
            if len(later):
                gaps.append(float(later[0] - fall))
    if not gaps:
        raise MeasureError(f"no phase edges between {t0:g} and {t1:g}")
    return min(gaps)
