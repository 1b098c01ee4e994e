import json
import os
import re
import sys

sys.path.insert(0, "tools")
import measure  # noqa: E402

# the typical power is reported at this pump clock period
POWER_PERIOD_S = 833.3e-9


def route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: cannot read the routing metrics ({error})") from None
    try:
        return int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError):
        raise measure.MeasureError(f"{path}: no DRC or antenna count after detailed routing") from None


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None


def slacks(text, where):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"{where}: {len(values)} worst {kind} slacks, expected one")
        try:
            found[kind] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{where}: worst {kind} slack '{values[0]}' is not a number") from None
    return found["max"], found["min"]


def total_power(text, where):
    rows = [line.split() for line in text.splitlines() if line.startswith("Total")]
    rows = [row for row in rows if len(row) >= 5]
    if len(rows) != 1:
        raise measure.MeasureError(f"{where}: {len(rows)} total power rows, expected one")
    try:
        power = float(rows[0][4])
    except ValueError:
        raise measure.MeasureError(f"{where}: total power '{rows[0][4]}' is not a number") from None
    if not power > 0:
        raise measure.MeasureError(f"{where}: total power {power} W is not positive")
    return power


def main():
    work = os.environ["SIGNOFF_DIR"]
    figures = {"route_violations": route_violations(os.path.join(work, "logs/sky130hd/controller/base/5_2_route.json"))}
    for corner in ("slow", "fast"):
        setup, hold = slacks(read_text(os.path.join(work, f"report_{corner}.log")), f"{corner} report")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    power = total_power(read_text(os.path.join(work, "report_typical.log")), "typical report")
    figures["energy_pj"] = power * POWER_PERIOD_S * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
