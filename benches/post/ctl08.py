import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, "tools")
import measure  # noqa: E402

# a probe counts as captured while its clock-to-output delay stays within this of the slowest offset's
PUSH_OUT = 1.1


def read_path(text, where):
    """The first path of an OpenSTA full_clock_expanded report with input pins."""
    start = text.find("Startpoint:")
    if start < 0:
        raise measure.MeasureError(f"{where}: no path in the report")
    text = text[start:]
    arrival = text.find("data arrival time")
    required = text.find("data required time", arrival)
    if arrival < 0 or required < 0:
        raise measure.MeasureError(f"{where}: no arrival or required time")
    pattern = r"^\s*(?:[-\d.]+\s+)*?([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$"

    def entries(section):
        found = []
        for delay, time, edge, point, cell in re.findall(pattern, section, re.MULTILINE):
            instance, _, pin = point.rpartition("/")
            found.append({"instance": instance or point, "pin": pin if instance else None, "cell": cell,
                          "rise": int(edge == "^"), "time": float(time)})
        return found

    launch_section = entries(text[:arrival])
    capture_section = entries(text[arrival:required])
    if len(launch_section) < 4 or len(capture_section) < 2:
        raise measure.MeasureError(f"{where}: too few points on the path")
    port = launch_section[0]
    if port["cell"] != "in" or capture_section[0]["cell"] != "in":
        raise measure.MeasureError(f"{where}: the clock paths do not start at an input port")

    pairs, index = [], 1
    while index + 1 < len(launch_section) and launch_section[index]["instance"] == launch_section[index + 1]["instance"]:
        pairs.append((launch_section[index], launch_section[index + 1]))
        index += 2
    if index != len(launch_section) - 1:
        raise measure.MeasureError(f"{where}: the data path does not end at one capture pin")
    clock_pairs = [pair for pair in pairs if pair[0]["pin"] != "CLK"]
    flops = [number for number, pair in enumerate(pairs) if pair[0]["pin"] == "CLK"]
    if len(flops) != 1:
        raise measure.MeasureError(f"{where}: {len(flops)} launch flops on the path, expected one")
    launch_in, launch_out = pairs[flops[0]]
    end = launch_section[-1]
    capture_clock = capture_section[1:-1]
    if capture_section[-1]["pin"] != "CLK" or capture_section[-1]["instance"] != end["instance"]:
        raise measure.MeasureError(f"{where}: the capture clock does not reach the capture flop")
    return {
        "clock_port": port["instance"],
        "launch_clock": [{"instance": a["instance"]} for a, _ in clock_pairs[:flops[0]]],
        "capture_clock": [{"instance": entry["instance"]} for entry in capture_clock[::2]],
        "launch": launch_in["instance"], "launch_pin": launch_out["pin"], "launch_rise": launch_out["rise"],
        "data": [{"instance": a["instance"], "input": a["pin"], "input_rise": a["rise"], "output": b["pin"],
                  "output_rise": b["rise"]} for a, b in pairs[flops[0] + 1:]],
        "capture": end["instance"], "capture_rise": end["rise"], "capture_output": "Q",
        "arrival_ns": end["time"] - launch_in["time"],
    }


def crossing(t, y, level, rise, after, last=False):
    """First (or last) crossing in one direction after a time, or None."""
    times = measure.crossings(t, y, level, "rise" if rise else "fall")
    times = [time for time in times if time > after]
    if not times:
        return None
    return times[-1] if last else times[0]


def value_at(t, y, time, supply):
    level = float(np.interp(time, t, y))
    if level > 0.8 * supply:
        return 1
    if level < 0.2 * supply:
        return 0
    raise measure.MeasureError(f"level {level:.3g} V at {time * 1e9:.1f} ns is neither 0 nor 1")


def setup_time(offsets, captured, delays):
    """Shortest listed data-to-clock offset from which every longer one captures without push-out."""
    order = np.argsort(offsets)
    offsets, captured, delays = np.asarray(offsets)[order], np.asarray(captured)[order], np.asarray(delays)[order]
    if not captured[-1]:
        raise measure.MeasureError(f"the probe {offsets[-1] * 1e9:.1f} ns ahead of the clock does not capture")
    reference = delays[-1]
    good = captured & (delays <= PUSH_OUT * reference)
    index = len(offsets) - 1
    while index > 0 and good[index - 1]:
        index -= 1
    if index == 0 and good[0]:
        raise measure.MeasureError("every probe captures: the offset list does not reach the setup time")
    return float(offsets[index])


def figures(data, setup):
    supply, half = setup["supply"], setup["supply"] / 2
    nodes, new = setup["nodes"], setup["capture_rise"]
    t = data["time"]

    def wave(node):
        name = f"v({node})"
        if name not in data:
            raise measure.MeasureError(f"no vector {name} in the record")
        return data[name]

    # setup probes of the capture flop's type
    clock = wave("probe_clock")
    probe_edge = crossing(t, clock, half, True, setup["probe_edge"] - setup["period"] / 4)
    if probe_edge is None:
        raise measure.MeasureError("no probe clock edge")
    offsets, captured, delays = [], [], []
    for probe in setup["probes"]:
        if probe["rise"] != new:
            continue
        d_edge = crossing(t, wave(probe["d"]), half, new, 0, last=True)
        if d_edge is None:
            raise measure.MeasureError(f"probe {probe['tag']}: no data edge")
        q_edge = crossing(t, wave(probe["q"]), half, new, probe_edge)
        offsets.append(probe_edge - d_edge)
        captured.append(q_edge is not None)
        delays.append((q_edge - probe_edge) if q_edge is not None else np.inf)
    if len(offsets) < 3:
        raise measure.MeasureError("fewer than three setup probes in the path's data direction")
    setup_s = setup_time(offsets, captured, delays)

    # launch, arrival and capture on the path
    launch_clock = crossing(t, wave(nodes["launch_clock"]), half, True, setup["launch_edge"] - setup["period"] / 4)
    capture_clock = crossing(t, wave(nodes["capture_clock"]), half, True, setup["capture_edge"] - setup["period"] / 4)
    if launch_clock is None or capture_clock is None or capture_clock < launch_clock:
        raise measure.MeasureError("no launch or capture clock edge at the flops: the clock tree loses the pulses")
    d = wave(nodes["capture_d"])
    if value_at(t, d, launch_clock, supply) != 1 - new:
        raise measure.MeasureError("the capture flop's data had not settled to its old value by the launch edge")
    if value_at(t, d, t[-1], supply) != new:
        raise measure.MeasureError("the launched value never reached the capture flop's data pin")
    arrival = crossing(t, d, half, new, launch_clock, last=True)
    if arrival is None:
        raise measure.MeasureError("no data edge at the capture flop after the launch edge")
    q = wave(nodes["capture_q"])
    if value_at(t, q, capture_clock - 1e-9, supply) != 1 - new:
        raise measure.MeasureError("the capture flop changed before the capture edge "
                                   "(a hold race through the launch edge)")
    taken = value_at(t, q, t[-1], supply) == new
    margin = capture_clock - arrival - setup_s
    if margin > 0 and not taken:
        raise measure.MeasureError(f"the capture failed with {margin * 1e9:.1f} ns in hand")
    return {
        "margin_ns": margin * 1e9,
        "arrival_ns": (arrival - launch_clock) * 1e9,
        "setup_ns": setup_s * 1e9,
        "skew_ns": (capture_clock - launch_clock - setup["period"]) * 1e9,
        "captured": int(taken),
    }


def main():
    work = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.path.join(work, "path.json")) as handle:
            setup = json.load(handle)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"path.json: cannot read ({error})") from None
    data = measure.load(os.path.join(work, "path.txt"))
    for name, value in figures(data, setup).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.main(main)
