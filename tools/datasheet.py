"""Writes doc/datasheet.md and its plots from a sign-off run and the model's sweeps."""
import argparse
import csv
import os
import subprocess
import sys

CORNERS = ("tt", "ss", "ff")
CORNER_WORDS = {"tt": "typical, 27 C", "ss": "slow, 0 C", "ff": "fast, 70 C"}

# benches whose runs hold the drawn core as extracted
EXTRACTED_BENCHES = ("whole", "step", "pump_cell", "model")


class DatasheetError(Exception):
    pass


def read_values(path):
    """Sign-off figures: row, where, value, unit and netlist, one line each."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or set(rows[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a sign-off values table")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {row['row']} at {row['where']} has no number") from None
    return rows


def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or "vin" not in rows[0] or "vout" not in rows[0]:
        raise DatasheetError(f"{path}: not a model sweep")
    return [{name: (float(value) if value not in ("", None) else None) for name, value in row.items()} for row in rows]


def where_parts(where):
    """'ss config=2 vin=0.445' as its corner and its parameters."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"'{where}' names no corner")
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        if word.startswith("sample"):
            continue
        if not value:
            raise DatasheetError(f"'{where}': '{word}' is not a setting")
        settings[name] = value
    return words[0], settings


def tag(row, figures):
    """model, schematic or extracted, from the bench that made the row's figure."""
    bench = figures.get(row["row"], "").split(".")[0]
    if bench == "model":
        return "model and extracted"
    return "extracted" if bench in EXTRACTED_BENCHES else "schematic"


def bench_of_rows(config_text):
    """Each row's figure (BENCH.NAME) from the limits and configuration files."""
    figures, name = {}, None
    for line in config_text.splitlines():
        line = line.strip()
        if line.startswith("name = "):
            name = line.split("=", 1)[1].strip().strip('"')
        elif line.startswith("figure = ") and name:
            figures[name] = line.split("=", 1)[1].strip().strip('"')
    return figures


def plot(sweeps, values, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    written = []

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, sweep in sweeps.items():
        rows = sweep["load"]
        top.plot([r["vin"] for r in rows], [r["vout"] for r in rows], color=colours[corner], label=f"{corner} model")
        bottom.plot([r["vin"] for r in rows], [r["pce_pct"] for r in rows], color=colours[corner])
    for row in values:
        corner, settings = where_parts(row["where"])
        if row["row"] in ("vout_range", "function_corners", "function_typical") and "config" not in settings:
            vin = float(settings.get("vin", {"tt": 0.5, "ss": 0.36, "ff": 0.65}[corner]))
            top.plot(vin, row["value"], "o", color=colours[corner])
        if row["row"] in ("pce_corners",):
            bottom.plot(float(settings["vin"]), row["value"], "o", color=colours[corner])
    top.axhspan(1.0, 1.95, color="0.92", zorder=0)
    top.set_ylabel("VOUT at 10 uA (V)")
    bottom.set_ylabel("PCE (%)")
    bottom.set_xlabel("input at the pin (V)")
    top.legend(fontsize=8)
    top.set_title("lines: model; dots: whole circuit, extracted core", fontsize=9)
    figure.tight_layout()
    written.append(os.path.join(folder, "datasheet_vout_pce.png"))
    figure.savefig(written[-1], dpi=90)
    plt.close(figure)

    def sweep_plot(kind, column, label, name, points=(), limit=None):
        figure, axis = plt.subplots(figsize=(6, 3.2))
        for corner, sweep in sweeps.items():
            rows = sweep[kind]
            axis.plot([r["vin"] for r in rows], [r[column] for r in rows], color=colours[corner], label=f"{corner} model")
        for corner, vin, value in points:
            axis.plot(vin, value, "o", color=colours[corner], label=f"{corner} whole circuit")
        if limit is not None:
            axis.axhline(limit, color="0.5", linestyle="--", linewidth=1)
        axis.set_xlabel("input at the pin (V)")
        axis.set_ylabel(label)
        axis.legend(fontsize=8)
        figure.tight_layout()
        written.append(os.path.join(folder, name))
        figure.savefig(written[-1], dpi=90)
        plt.close(figure)

    sweep_plot("load", "frequency_mhz", "pump clock (MHz)", "datasheet_clock.png")
    no_load = [(where_parts(row["where"])[0], float(where_parts(row["where"])[1]["vin"]), row["value"])
               for row in values if row["row"] == "noload_power"]
    sweep_plot("noload", "pin_uw", "no-load input power (uW)", "datasheet_noload.png", no_load, limit=8)
    return written


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write(values, figures_of, sweeps, run_name, model_run, pending, folder):
    rows = []
    for row in values:
        corner, settings = where_parts(row["where"])
        setting = ", ".join(f"{k} {v}" for k, v in settings.items()) or "corner input"
        rows.append((row["row"], corner, setting, f"{row['value']:.4g}", row["unit"], tag(row, figures_of)))
    model_rows = []
    for corner, sweep in sweeps.items():
        for row in sweep["load"]:
            if round(row["vin"] * 100) in (36, 40, 45, 50, 55, 65):
                model_rows.append((corner, f"{row['vin']:.2f}", f"{int(row['stages'])}S", f"{row['vout']:.3f}",
                                   f"{row['pce_pct']:.1f}", f"{row['frequency_mhz']:.2f}", f"{row['ripple_mv']:.1f}"))
    text = f"""# Yerlo datasheet

Yerlo is a step-up charge pump on SKY130 for a batteryless sensor chip. It takes 0.36 to 0.65 V from a harvester behind 1 kOhm and delivers 10 uA at 1.0 to 1.95 V. Twelve boosted cross-coupled cells regroup as four, three or two stages, chosen by an input detector and a controller that steps one configuration at a time.

This file is generated by `make datasheet` (tools/datasheet.py) from {run_name} and from the model's sweeps of {model_run}. Each figure is tagged: extracted (a run with the drawn pump core extracted and every other block as schematic transistors), schematic (a block bench on schematic transistors), or model.

## Sign-off figures

{table(rows, ("row", "corner", "setting", "value", "unit", "tag"))}

## Model

The model gives the output at 10 uA in the configuration that the detector picks on a rising input, from block simulations at each corner (tag: model).

{table(model_rows, ("corner", "input (V)", "configuration", "VOUT (V)", "PCE (%)", "clock (MHz)", "ripple (mV)"))}

![VOUT and PCE against the input](datasheet_vout_pce.png)

![Pump clock against the input](datasheet_clock.png)

![No-load input power](datasheet_noload.png)

![Drawn pump cell](pump_cell_layout.png)

## Not met and not run

Every figure of the specification that is not met, and every part not yet run, is listed in signoff/pending, copied here:

```
{pending.strip()}
```

Noise is not given.
"""
    path = os.path.join(folder, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    parser = argparse.ArgumentParser(description="write the datasheet")
    parser.add_argument("--values", default="build/signoff/yerlo/spec/values.csv")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    values = read_values(options.values)
    sweeps = {corner: {kind: read_sweep(os.path.join(options.model, f"{corner}_{kind}.csv"))
                       for kind in ("load", "noload")} for corner in CORNERS}
    config = ""
    for path in ("signoff/yerlo.limits.toml", "signoff/yerlo.toml"):
        with open(path) as handle:
            config += handle.read() + "\n"
    with open("signoff/pending") as handle:
        pending = handle.read()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    run_name = f"the sign-off run `signoff run signoff/yerlo.toml` on commit {commit or 'unknown'}"
    model_run = f"`make model` on commit {commit or 'unknown'}"
    plot(sweeps, values, options.out)
    print(write(values, bench_of_rows(config), sweeps, run_name, model_run, pending, options.out))


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
