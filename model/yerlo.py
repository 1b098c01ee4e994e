"""Error-budget model of the Yerlo charge pump.

Each configuration puts the twelve cells in P = 12 / N paths of N stages. The output is the
open-circuit level less the output current times the output resistance, which combines the
slow- and fast-switching limits. Parameters come from block simulations at one corner and are
read from a JSON file written by model/characterise.py.
"""
import argparse
import json
import math
import sys

CELLS = 12
LOAD_CAPACITANCE = 100e-12
CONTROLLER_VOLTS = 1.8

# the detector's nominal bands, rising: 4S below 0.38 V, 3S below 0.47 V, 2S above
BANDS = ((0.38, 4), (0.47, 3), (math.inf, 2))


def interpolate(points, x):
    """Piecewise-linear in x over sorted (x, y) points, held flat beyond the ends."""
    points = sorted(points)
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


class Corner:
    """Block figures of one corner, each a table over the input voltage and the output rail."""

    def __init__(self, figures):
        self.figures = figures
        self.capacitance = figures["flying_capacitance_f"]

    def table(self, name, stages, vin, vout):
        """A figure interpolated over vout at each characterised input, then over the input."""
        rows = [row for row in self.figures["points"] if row["stages"] == stages]
        if not rows:
            raise KeyError(f"no block figures for {stages} stages")
        by_input = {}
        for row in rows:
            by_input.setdefault(row["vin"], []).append((row["vout"], row[name]))
        return interpolate([(level, interpolate(pairs, vout)) for level, pairs in by_input.items()], vin)


def configuration(vin):
    for top, stages in BANDS:
        if vin < top:
            return stages
    raise ValueError(vin)


def operating_point(corner, vin, stages, load, iterations=60):
    """Output, input power and losses of one configuration at one input and load current."""
    paths = CELLS // stages
    vout = vin * (stages + 1)
    for _ in range(iterations):
        frequency = corner.table("frequency_hz", stages, vin, vout)
        gain = corner.table("stage_gain", stages, vin, vout)
        r_fast = corner.table("fast_resistance_ohm", stages, vin, vout)

        # output resistance: slow-switching limit N / (2 f C P), fast-switching limit from the switches
        r_slow = stages / (2 * frequency * corner.capacitance * paths)
        r_fsl = stages * r_fast / paths
        r_out = math.hypot(r_slow, r_fsl)

        # currents that the output rail carries besides the load
        gate_current = CELLS * corner.table("gate_energy_j", stages, vin, vout) * frequency / vout
        chain_current = corner.table("chain_output_a", stages, vin, vout)
        domain_current = corner.figures["domain_current_a"]
        output_current = load + gate_current + chain_current + domain_current

        open_circuit = vin * (1 + stages * gain)
        new = max(open_circuit - output_current * r_out, 0.0)
        if abs(new - vout) < 1e-7:
            vout = new
            break
        vout = 0.5 * (vout + new)

    # input power: N + 1 charges a transfer, bottom plates and drivers, the clock's input side
    transfer = vin * (stages + 1) * output_current
    bottom_plate = CELLS * corner.table("plate_energy_j", stages, vin, vout) * frequency
    chain_input = vin * corner.table("chain_input_a", stages, vin, vout)
    controller = corner.figures["controller_energy_j"] * frequency * (vout / CONTROLLER_VOLTS) ** 2
    power_in = transfer + bottom_plate + chain_input + controller
    return {
        "vin": vin, "stages": stages, "vout": vout, "frequency_mhz": frequency / 1e6,
        "r_slow_kohm": r_slow / 1e3, "r_fast_kohm": r_fsl / 1e3, "r_out_kohm": r_out / 1e3,
        "pin_uw": power_in * 1e6, "bottom_plate_uw": bottom_plate * 1e6,
        "gate_uw": gate_current * vout * 1e6, "overhead_uw": (chain_current + domain_current) * vout * 1e6
        + chain_input * 1e6 + controller * 1e6,
        "pce_pct": 100 * vout * load / power_in if load > 0 else None,
        "vce_pct": 100 * vout / (vin * (stages + 1)),
        "ripple_mv": 1e3 * output_current / (2 * frequency * LOAD_CAPACITANCE),
    }


def sweep(corner, load):
    """The input range in 10 mV steps, in the configuration the detector picks on a rising input."""
    steps = round((0.65 - 0.36) / 0.01)
    return [operating_point(corner, round(0.36 + 0.01 * k, 3), configuration(0.36 + 0.01 * k), load)
            for k in range(steps + 1)]


def main():
    parser = argparse.ArgumentParser(description="Yerlo error-budget model")
    parser.add_argument("figures", help="block figures of one corner (JSON from model/characterise.py)")
    parser.add_argument("--load", type=float, default=10e-6, help="load current in A")
    parser.add_argument("--csv", help="write the sweep here")
    options = parser.parse_args()
    with open(options.figures) as handle:
        corner = Corner(json.load(handle))
    rows = sweep(corner, options.load)
    names = list(rows[0])
    lines = [",".join(names)] + [",".join("" if row[n] is None else f"{row[n]:.6g}" for n in names) for row in rows]
    if options.csv:
        with open(options.csv, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    else:
        print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
