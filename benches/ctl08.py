"""The routed controller's longest register-to-register path as the kit's transistors at 0.8 V."""
import itertools
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, "tools")
sys.path.insert(0, "benches/post")
import ctl08  # noqa: E402
import measure  # noqa: E402

ROOT = os.getcwd()
# CTL08_RESULTS names another routed result, for trials of the flow settings
RESULTS = os.environ.get("CTL08_RESULTS", "build/flow/run/results/sky130hd/controller/base")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
CELLS = f"{KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SLOW_LIB = f"{KIT}/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"
MODELS = f"{KIT}/libs.tech/ngspice/sky130.lib.spice"

SUPPLY = float(os.environ.get("SIGNOFF_SUPPLY", "0.8"))
PERIOD = 1 / 3e6
# the path settles from the first edge for SETTLE, then is launched and captured one period apart
FIRST_EDGE = 2e-6
SETTLE = 60e-6
WATCH = 60e-6
# data edges of the setup probes ahead of their clock source's edge, in ns; the offsets at the pins are measured,
# and at 0.8 V the probe clock reaches the flops about 130 ns later than their data
PROBE_OFFSETS = (-120, -100, -80, -60, -40, -20, 0, 30, 60, 100, 150, 250)
PROBE_EDGE = (0.6e-6, 1.4e-6)
ASYNC_PINS = {"RESET_B": 1, "SET_B": 1}


class Liberty:
    """Pin directions, capacitances and functions of the cells that the netlist uses."""

    def __init__(self, path, wanted):
        self.pins = {}
        cell = pin = None
        try:
            handle = open(path)
        except OSError as error:
            raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
        with handle:
            for line in handle:
                found = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
                if found:
                    cell = found.group(1) if found.group(1) in wanted else None
                    pin = None
                    continue
                if cell is None:
                    continue
                found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
                if found:
                    pin = self.pins.setdefault(cell, {}).setdefault(found.group(1), {})
                    continue
                if pin is None:
                    continue
                found = re.match(r'\s*(direction|capacitance|function)\s*:\s*"?([^";]*)"?\s*;', line)
                if found and found.group(1) not in pin:
                    pin[found.group(1)] = found.group(2).strip()
        missing = set(wanted) - set(self.pins)
        if missing:
            raise measure.MeasureError(f"{path}: no Liberty cell for {', '.join(sorted(missing))}")

    def direction(self, cell, pin):
        return self.pins[cell][pin]["direction"]

    def capacitance(self, cell, pin):
        return float(self.pins[cell][pin].get("capacitance", 0)) * 1e-12

    def function(self, cell, pin):
        return self.pins[cell][pin].get("function")


def evaluate(function, values):
    """A Liberty boolean function (! ' & * | + ^, juxtaposition as and) at 0/1 pin values."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&*|+^()']|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise measure.MeasureError(f"function '{function}': unbalanced parentheses")
        elif token in ("0", "1"):
            value = int(token)
        elif re.match(r"[A-Za-z_]\w*$", token):
            if token not in values:
                raise measure.MeasureError(f"function '{function}': no value for {token}")
            value = values[token]
        else:
            raise measure.MeasureError(f"function '{function}': unexpected '{token}'")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() not in (None, ")", "|", "+", "^"):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = either()
    if position != len(tokens):
        raise measure.MeasureError(f"function '{function}': trailing '{tokens[position]}'")
    return result


def sensitise(function, pin, known, free, output_rise):
    """Free side-pin values under which the known pins' change moves the output as reported.

    known holds (before, after) for every pin whose net the path drives, the path pin among them."""
    for combination in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, combination))
        start = evaluate(function, {**values, **{name: pair[0] for name, pair in known.items()}})
        end = evaluate(function, {**values, **{name: pair[1] for name, pair in known.items()}})
        if (start, end) == (1 - output_rise, output_rise):
            return values
    raise measure.MeasureError(f"no side-pin values pass {pin} through '{function}' as the report has it")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_verilog(path):
    text = read_text(path)
    instances = {}
    for found in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        cell, name, body = found.group(1), found.group(2).strip().lstrip("\\"), found.group(3)
        pins = {pin: net.strip().lstrip("\\").strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances[name] = (cell, pins)
    if not instances:
        raise measure.MeasureError(f"{path}: no standard-cell instances")
    return instances


def read_spef(path):
    """Total routed capacitance of every net in F."""
    text = read_text(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    scale = {"PF": 1e-12, "FF": 1e-15}.get(unit.group(2).upper()) if unit else None
    if scale is None:
        raise measure.MeasureError(f"{path}: no capacitance unit")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*PORTS")[0].split("*D_NET")[0], re.MULTILINE))
    capacitance = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        capacitance[names.get(key, key).replace("\\", "")] = float(value) * scale
    if not capacitance:
        raise measure.MeasureError(f"{path}: no nets")
    return capacitance


def read_subckts(path, wanted):
    text = read_text(path)
    bodies, ports = {}, {}
    for found in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if found.group(1) in wanted:
            bodies[found.group(1)] = found.group(0)
            ports[found.group(1)] = found.group(2).split()
    missing = set(wanted) - set(bodies)
    if missing:
        raise measure.MeasureError(f"{path}: no subcircuit for {', '.join(sorted(missing))}")
    return bodies, ports


def find_path(work):
    """Run OpenSTA on the routed result and read its longest register-to-register path."""
    log = os.path.join(work, "path.log")
    env = {**os.environ, "RESULTS": os.path.abspath(RESULTS), "CORNER_LIB": SLOW_LIB}
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow/path.tcl")], cwd=work,
                                env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"OpenSTA failed (see {log})")
    with open(log) as handle:
        return ctl08.read_path(handle.read(), log)


def net_name(net):
    return "n_" + re.sub(r"[^\w]", "_", net)


def build_deck(path, instances, spef, liberty, ports):
    launch, capture = path["launch"], path["capture"]
    kept = list(dict.fromkeys([step["instance"] for step in path["launch_clock"] + path["capture_clock"]]
                              + [launch] + [step["instance"] for step in path["data"]] + [capture]))
    driven = {}
    for name in kept:
        cell, pins = instances[name]
        for pin, net in pins.items():
            if liberty.direction(cell, pin) == "output":
                driven[net] = name

    # side pins of each stage held at the levels that pass the reported transitions; a side pin on a net that
    # the path drives is held too, so that reconvergence cannot mask the topological path
    ties = {}
    for step in path["data"]:
        cell, pins = instances[step["instance"]]
        free = [pin for pin in pins if liberty.direction(cell, pin) == "input" and pin != step["input"]]
        known = {step["input"]: (1 - step["input_rise"], step["input_rise"])}
        values = sensitise(liberty.function(cell, step["output"]), step["input"], known, free, step["output_rise"])
        for pin, value in values.items():
            ties[(step["instance"], pin)] = value

    lines = []
    for name in kept:
        cell, pins = instances[name]
        nodes = []
        for port in ports[cell]:
            if port in ("VPWR", "VPB"):
                nodes.append("vdd")
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            elif port not in pins:
                raise measure.MeasureError(f"{name}: pin {port} of {cell} is not connected in the netlist")
            elif (name, port) in ties:
                nodes.append("vdd" if ties[(name, port)] else "0")
            elif liberty.direction(cell, port) == "output" or pins[port] in driven:
                nodes.append(net_name(pins[port]))
            elif pins[port] == path["clock_port"]:
                nodes.append("clock_port")
            elif name == launch and port == "D":
                nodes.append("launch_d")
            elif port in ASYNC_PINS:
                nodes.append("reset_b")
            else:
                raise measure.MeasureError(f"{name}: no value for its input {port}")
        lines.append(f"x{net_name(name)} {' '.join(nodes)} {cell}")

    # routed wire and the fanout that is not simulated
    lines.append(f"cclock_port clock_port 0 {spef.get(path['clock_port'], 0):.4g}")
    for net in driven:
        load = spef.get(net)
        if load is None:
            raise measure.MeasureError(f"net {net} is not in the SPEF")
        for name, (cell, pins) in instances.items():
            load += sum(liberty.capacitance(cell, pin) for pin, other in pins.items()
                        if other == net and liberty.direction(cell, pin) == "input"
                        and (name not in kept or (name, pin) in ties))
        lines.append(f"c{net_name(net)} {net_name(net)} 0 {load:.4g}")

    capture_cell, capture_pins = instances[capture]
    launch_cell, launch_pins = instances[launch]
    nodes = {"launch_clock": net_name(launch_pins["CLK"]), "capture_clock": net_name(capture_pins["CLK"]),
             "launch_q": net_name(launch_pins[path["launch_pin"]]), "capture_d": net_name(capture_pins["D"]),
             "capture_q": net_name(capture_pins[path["capture_output"]])}
    return lines, nodes, kept, capture_cell, (launch_cell, path["launch_rise"])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def edges(times, rise=1e-9):
    """A waveform that starts low and toggles at each time, for an inverting driver."""
    points, level = [(0, SUPPLY)], SUPPLY
    for time in times:
        points += [(time, level), (time + rise, SUPPLY - level)]
        level = SUPPLY - level
    return points


def probe_lines(cell, ports, rise):
    """Capture flops of the path's type, each with its data edge a listed offset before one clock edge."""
    lines = ["vprobe_clock probe_clock_in 0 " + pwl(edges([PROBE_EDGE[0], PROBE_EDGE[0] + PERIOD / 2,
                                                           PROBE_EDGE[1], PROBE_EDGE[1] + PERIOD / 2])),
             "xprobe_clock_driver probe_clock_in 0 0 vdd vdd probe_clock_buffered sky130_fd_sc_hd__inv_2",
             "xprobe_clock_tree probe_clock_buffered 0 0 vdd vdd probe_clock sky130_fd_sc_hd__clkbuf_16"]
    probes = []
    for direction in ["fall", "rise"][rise:rise + 1]:
        for index, offset in enumerate(PROBE_OFFSETS):
            tag = f"{direction}{index}"
            start = 0 if rise else 1
            data = [(0, SUPPLY * (1 - start))]
            edge = PROBE_EDGE[1] - offset * 1e-9
            data += [(edge - 0.5e-9, SUPPLY * (1 - start)), (edge + 0.5e-9, SUPPLY * start)]
            lines.append(f"vprobe_{tag} probe_{tag}_in 0 {pwl(data)}")
            lines.append(f"xprobe_{tag}_driver probe_{tag}_in 0 0 vdd vdd probe_{tag}_d sky130_fd_sc_hd__inv_1")
            nodes = []
            for port in ports:
                nodes.append({"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "CLK": "probe_clock",
                              "D": f"probe_{tag}_d", "RESET_B": "reset_b", "SET_B": "reset_b"}.get(port, f"probe_{tag}_{port.lower()}"))
            lines.append(f"xprobe_{tag} {' '.join(nodes)} {cell}")
            probes.append({"tag": tag, "rise": rise, "d": f"probe_{tag}_d", "q": f"probe_{tag}_q"})
    return lines, probes


def models(process, temperature, bodies):
    """The corner's header, unless a cell holds a long-channel hvt pfet, which fails its ss parameter check there."""
    long_pfet = any(re.search(r"pfet_01v8_hvt w=\S+ l=(\d+)u", body) and
                    max(float(length) for length in re.findall(r"pfet_01v8_hvt w=\S+ l=(\d+)u", body)) > 150000
                    for body in bodies)
    if not long_pfet or process != "ss":
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    print("ctl08: a long-channel hvt pfet fails the ss parameter check of the header's models; "
          "the kit's ngspice library is used at this corner", file=sys.stderr)
    return [f".lib {MODELS} {process}", f".temp {temperature:g}"]


def main():
    work = os.environ.get("SIGNOFF_DIR", "build/dev/ctl08/run")
    os.makedirs(work, exist_ok=True)
    process = os.environ.get("SIGNOFF_PROCESS", "ss")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "0"))

    path = find_path(work)
    instances = read_verilog(os.path.join(RESULTS, "6_final.v"))
    spef = read_spef(os.path.join(RESULTS, "6_final.spef"))
    cells = {cell for cell, _ in instances.values()} | {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
                                                        "sky130_fd_sc_hd__clkbuf_16"}
    liberty = Liberty(SLOW_LIB, cells)
    bodies, ports = read_subckts(CELLS, cells)
    lines, nodes, kept, capture_cell, (launch_cell, launch_rise) = build_deck(path, instances, spef, liberty, ports)
    probes, probe_list = probe_lines(capture_cell, ports[capture_cell], path["capture_rise"])

    # clock: a settling edge, then the launch and capture edges one period apart
    launch_edge = FIRST_EDGE + SETTLE
    capture_edge = launch_edge + PERIOD
    stop = capture_edge + WATCH
    clock = edges([FIRST_EDGE, FIRST_EDGE + PERIOD / 2, launch_edge, launch_edge + PERIOD / 2,
                   capture_edge, capture_edge + PERIOD / 2])
    # the launch flop takes the reported value's opposite at the first edge and the value at the launch edge
    toggle = (FIRST_EDGE + launch_edge) / 2
    before = SUPPLY * (1 - launch_rise)
    data = [(0, SUPPLY - before), (toggle, SUPPLY - before), (toggle + 1e-9, before)]
    reset = [(0, SUPPLY), (0.2e-6, SUPPLY), (0.2e-6 + 1e-9, 0)]

    used = sorted({instances[name][0] for name in kept} | {capture_cell, "sky130_fd_sc_hd__inv_1",
                                                           "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_16"})
    saved = sorted(set(nodes.values()) | {p["d"] for p in probe_list} | {p["q"] for p in probe_list} | {"probe_clock"})
    deck = [f"ctl08: longest routed register path at {SUPPLY} V, {process}, {temperature:g} C",
            *models(process, temperature, [bodies[cell] for cell in used]),
            *[bodies[cell] for cell in used],
            f"vdd vdd 0 {SUPPLY}",
            f"vclock clock_in 0 {pwl(clock)}",
            "xclock_driver clock_in 0 0 vdd vdd clock_port sky130_fd_sc_hd__inv_2",
            f"vlaunch launch_in 0 {pwl(data)}",
            "xlaunch_driver launch_in 0 0 vdd vdd launch_d sky130_fd_sc_hd__inv_1",
            f"vreset reset_in 0 {pwl(reset)}",
            "xreset_driver reset_in 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1",
            *lines, *probes,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.5n {stop:.6g} 0 10n",
            "if length(time) < 3", "  quit 1", "end",
            "wrdata path.txt " + " ".join(f"v({node})" for node in saved),
            "quit 0", ".endc", ".end"]
    with open(os.path.join(work, "path.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(os.path.join(work, "path.json"), "w") as handle:
        json.dump({"supply": SUPPLY, "period": PERIOD, "launch_edge": launch_edge, "capture_edge": capture_edge,
                   "probe_edge": PROBE_EDGE[1], "nodes": nodes, "probes": probe_list,
                   "capture_rise": path["capture_rise"], "launch": path["launch"], "capture": path["capture"],
                   "sta_arrival_ns": path["arrival_ns"], "stages": len(path["data"])}, handle, indent=1)

    result = subprocess.run(["ngspice", "-b", "path.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "path.log"), "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Fatal)", result.stdout + result.stderr, re.MULTILINE):
        raise measure.MeasureError(f"ngspice failed on the path (see {work}/path.log)")
    env = {**os.environ, "SIGNOFF_DIR": work}
    post = subprocess.run([sys.executable, "benches/post/ctl08.py"], env=env)
    sys.exit(post.returncode)


if __name__ == "__main__":
    measure.main(main)
