"""The model against the whole circuit, each configuration forced at its own input at 10 uA.

A command bench: block runs give the model its parameters at the corner, and the whole circuit
runs with the same netlists. Nothing is read from an earlier run.
"""
import concurrent.futures
import json
import os
import subprocess
import sys

sys.path.insert(0, "tools")
sys.path.insert(0, "model")
sys.path.insert(0, "benches/post")
import characterise  # noqa: E402
import measure  # noqa: E402
import whole  # noqa: E402
import yerlo  # noqa: E402

FORCED = ((0.37, 4), (0.42, 3), (0.55, 2))
# the whole input range for make model: each configuration at its band's ends and inside
SWEEP_POINTS = ((0.36, 4), (0.38, 4), (0.38, 3), (0.42, 3), (0.47, 3), (0.47, 2), (0.55, 2), (0.65, 2))
VCE_POINT = (0.40, 3)
LOAD = 10e-6


def edit(text, old, new):
    if text.count(old) != 1:
        raise measure.MeasureError(f"whole bench: expected one '{old}'")
    return text.replace(old, new)


def whole_deck(vin, stages):
    """benches/whole.sp with this corner's netlists, its input and its forced configuration."""
    with open("benches/whole.sp") as handle:
        text = handle.read()
    text = edit(text, ".param vin = vdd\n", f".param vin = {vin}\n")
    text = edit(text, ".param config = 0\n", f".param config = {stages}\n")
    text = edit(text, ".control\nset num_threads=1\n", ".control\nset num_threads=1\nset xtrtol=7\n")
    included = []
    for name in ("yerlo", "array", "clockgen", "detector", "controller"):
        path = f"$ROOT/circuits/{name}.spice"
        with open(path.replace("$ROOT/", "")) as handle:
            body = handle.read()
        # ngspice lowercases the controller's path, so the run folder holds a link under a lowercase name
        included.append(body.replace("$ROOT/build/rtl/controller_cosim.vvp", "./controller_cosim.vvp"))
        text = edit(text, f".include {path}\n", "")
    title, rest = text.split("\n", 1)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      *included, rest])


def run_whole(folder, vin, stages):
    os.makedirs(folder, exist_ok=True)
    link = os.path.join(folder, "controller_cosim.vvp")
    if not os.path.lexists(link):
        os.symlink(os.path.abspath("build/rtl/controller_cosim.vvp"), link)
    with open(os.path.join(folder, "whole.sp"), "w") as handle:
        handle.write(whole_deck(vin, stages))
    result = subprocess.run(["ngspice", "-b", "whole.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "whole.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"whole circuit at {vin} V, {stages}S: ngspice failed (see {folder}/whole.log)")
    data = measure.load(os.path.join(folder, "whole.txt"))
    return whole.figures(data)["vout"]


def error_pct(model_vout, transistor_vout):
    if not transistor_vout > 0:
        raise measure.MeasureError(f"transistor output {transistor_vout:.3g} V is no output")
    return 100 * abs(model_vout - transistor_vout) / transistor_vout


def write_sweep(rows, path):
    names = list(rows[0])
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join("" if row[n] is None else f"{row[n]:.6g}" for n in names) + "\n")


def sweep():
    """Block figures over the whole range, then the model's sweep at 10 uA and at no load."""
    folder = os.environ["SIGNOFF_DIR"]
    figures = characterise.characterise(list(SWEEP_POINTS), folder, whole.controller_energy())
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    corner = yerlo.Corner(figures)
    write_sweep(yerlo.sweep(corner, LOAD), os.path.join(folder, "sweep_load.csv"))
    write_sweep(yerlo.sweep(corner, 0.0), os.path.join(folder, "sweep_noload.csv"))
    measure.emit("vce_040_pct", yerlo.operating_point(corner, *VCE_POINT, LOAD)["vce_pct"])


def main():
    if os.environ.get("SIGNOFF_SWEEP") == "1":
        return sweep()
    folder = os.environ["SIGNOFF_DIR"]
    figures = characterise.characterise([*FORCED, VCE_POINT], folder, whole.controller_energy())
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    corner = yerlo.Corner(figures)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FORCED)) as pool:
        futures = {stages: pool.submit(run_whole, os.path.join(folder, f"whole_{stages}s"), vin, stages)
                   for vin, stages in FORCED}
        transistors = {stages: future.result() for stages, future in futures.items()}

    errors = []
    for vin, stages in FORCED:
        point = yerlo.operating_point(corner, vin, stages, LOAD)
        measure.emit(f"vout_model_{stages}s", point["vout"])
        measure.emit(f"vout_transistors_{stages}s", transistors[stages])
        errors.append(error_pct(point["vout"], transistors[stages]))
    measure.emit("vout_error_pct", max(errors))
    measure.emit("vce_040_pct", yerlo.operating_point(corner, *VCE_POINT, LOAD)["vce_pct"])


if __name__ == "__main__":
    measure.main(main)
