"""Block simulations that give the model its parameters at one corner.

Run under `signoff sim` (a command bench), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. The clock chain with its line loads gives the frequency and the chain's currents,
pump cells driven at that frequency give the stage gain, resistance and energies, and the
output-domain blocks give their standing current.
"""
import concurrent.futures
import math
import os
import subprocess
import sys


sys.path.insert(0, "tools")
import measure  # noqa: E402

ROOT = os.getcwd()
SELECT = {4: (0, 0, 1), 3: (0, 1, 0), 2: (1, 0, 0)}
STEP = 0.1  # fraction of the input between the two held outputs of a cell
LEVELS = (1.1, 1.7)
WORKERS = 4


def run(deck_text, name, folder):
    """One ngspice run in its own folder; the deck writes data.txt there."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "deck.sp"), "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True)
    with open(os.path.join(place, "deck.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice failed (see {place}/deck.log)")
    return measure.load(os.path.join(place, "data.txt"))


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/circuits/clockgen.spice\n")


def clock_deck(point):
    """One point a run: unsynchronised rings in one run would share every time step."""
    lines = ["model: clock chain", header()]
    saves = []
    for k, (vin, stages, vout) in enumerate([point]):
        s0, s1, s2 = (vout * bit for bit in SELECT[stages])
        lines += [
            f"vsrc{k} src{k} 0 {vin}", f"rsrc{k} src{k} vin{k} 1k", f"cpin{k} vin{k} 0 550p",
            f"vcin{k} vin{k} cvin{k} 0", f"vrail{k} rail{k} 0 {vout}", f"vcout{k} rail{k} cvout{k} 0",
            f"vref{k} ref{k} 0 0.3", f"rref{k} ref{k} vref{k} 10k",
            f"vs0{k} s0{k} 0 {s0}", f"vs1{k} s1{k} 0 {s1}", f"vs2{k} s2{k} 0 {s2}",
            f"xclk{k} cvin{k} cvout{k} vref{k} s0{k} s1{k} s2{k} 0 phi1{k} phi2{k} bst1{k} bst2{k} ck{k} 0 clockgen",
            # the array's lines: pull-up drivers and the vg doubler on the phases, cell gates on every line
            f"vdrv{k} rail{k} drail{k} 0", f"vvgin{k} vin{k} vgin{k} 0",
            f"xvg{k} phi1{k} vgin{k} drail{k} vg{k} 0 vgrail",
            f"xpua{k} phi1{k} phi2{k} drail{k} pua1{k} pua2{k} vg{k} drail{k} 0 pudrv",
            f"xpub{k} phi1{k} phi2{k} drail{k} pub1{k} pub2{k} vg{k} drail{k} 0 pudrv",
        ]
        for line in ("phi1", "phi2"):
            lines.append(f"xg{line}{k} 0 {line}{k} 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 "
                         f"pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12")
            lines.append(f"cw{line}{k} {line}{k} 0 0.2p")
        for line in ("bst1", "bst2"):
            lines.append(f"xp{line}{k} rail{k} {line}{k} rail{k} rail{k} sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 "
                         f"ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12")
            lines.append(f"xn{line}{k} 0 {line}{k} 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 "
                         f"ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12")
            lines.append(f"cw{line}{k} {line}{k} 0 0.2p")
        lines.append(f".ic v(xclk{k}.xring.s1)=0 v(vg{k})={vin + min(vout, 1.1)}")
        saves += [f"v(ck{k})", f"i(vcin{k})", f"i(vcout{k})", f"i(vdrv{k})", f"i(vvgin{k})", f"v(vin{k})"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), "tran 2n 16u uic",
              "set wr_singlescale", "set wr_vecnames", "wrdata data.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_figures(data, point):
    t = data["time"]
    vin, stages, vout = point
    level = vout / 2
    t0, t1 = measure.whole_periods(t, data["v(ck0)"], level, t[-1] - 8e-6, t[-1])
    return {
        "frequency_hz": measure.frequency(t, data["v(ck0)"], level, t0, t1),
        # a source's current is positive flowing from its + node into the block
        "chain_output_a": measure.average(t, data["i(vcout0)"] + data["i(vdrv0)"], t0, t1),
        "chain_input_a": measure.average(t, data["i(vcin0)"] + data["i(vvgin0)"], t0, t1),
    }


def cell_levels(vin, stages, vout):
    """Input and the two held outputs of a cell in the middle of a path that ends at vout."""
    rise = (vout - vin) / stages
    centre = vout - rise * (stages - 1) / 2
    return centre - rise, centre + STEP * vin / 2, centre - STEP * vin / 2


def cell_deck(point, clock):
    """Two cells with outputs held one step apart, and one cell at no load."""
    lines = ["model: pump cells at the point's clock", header()]
    saves = []
    for k, ((vin, stages, vout), clock) in enumerate([(point, clock)]):
        period = 1 / clock["frequency_hz"]
        vg = vin + min(vout, 1.1)
        width = period / 2 - 15e-9
        middle, high, low = cell_levels(vin, stages, vout)
        lines += [
            f"vvin{k} vin{k} 0 {vin}", f"vvout{k} vout{k} 0 {vout}", f"vinstage{k} in{k} 0 {middle}",
            f"vp1{k} p1{k} 0 pulse(0 {vout} 0 5n 5n {width} {period})",
            f"vp2{k} p2{k} 0 pulse(0 {vout} {period / 2} 5n 5n {width} {period})",
            f"vb1{k} b1{k} 0 pulse(0 {vout} 40n 5n 5n {width - 50e-9} {period})",
            f"vb2{k} b2{k} 0 pulse(0 {vout} {period / 2 + 40e-9} 5n 5n {width - 50e-9} {period})",
            f"vu1{k} u1{k} 0 pulse(0 {vg} 5n 5n 5n {width - 5e-9} {period})",
            f"vu2{k} u2{k} 0 pulse(0 {vg} {period / 2 + 5e-9} 5n 5n {width - 5e-9} {period})",
            f"vhi{k} hi{k} 0 {high}", f"vlo{k} lo{k} 0 {low}",
            f"xhi{k} in{k} hi{k} p1{k} p2{k} b1{k} b2{k} u1{k} u2{k} vout{k} vin{k} vout{k} 0 pump_cell",
            f"xlo{k} in{k} lo{k} p1{k} p2{k} b1{k} b2{k} u1{k} u2{k} vout{k} vin{k} vout{k} 0 pump_cell",
            # no-load cell with its own supplies, for the energy a period
            f"vnin{k} nin{k} 0 {vin}", f"vnvin{k} nvin{k} 0 {vin}", f"vnvout{k} nvout{k} 0 {vout}",
            f"cnl{k} nout{k} 0 5p",
            f"xnl{k} nin{k} nout{k} p1{k} p2{k} b1{k} b2{k} u1{k} u2{k} nvout{k} nvin{k} nvout{k} 0 pump_cell",
            f".ic v(xhi{k}.top1)={middle} v(xhi{k}.top2)={middle} v(xlo{k}.top1)={middle} v(xlo{k}.top2)={middle}"
            f" v(xnl{k}.top1)={vin} v(xnl{k}.top2)={vin} v(nout{k})={1.95 * vin}",
        ]
        saves += [f"v(p1{k})", f"i(vhi{k})", f"i(vlo{k})", f"i(vnin{k})", f"i(vnvin{k})", f"i(vnvout{k})"]
    stop = 8 / clock["frequency_hz"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), f"tran 0.5n {stop:.4g} uic",
              "set wr_singlescale", "set wr_vecnames", "wrdata data.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_figures(data, point):
    t = data["time"]
    found = []
    for k, (vin, stages, vout) in enumerate([point]):
        edges = measure.crossings(t, data[f"v(p1{k})"], vout / 2, "rise")
        if len(edges) < 5:
            raise measure.MeasureError(f"point {k}: fewer than five cell clock periods")
        t0, t1, count = float(edges[-5]), float(edges[-1]), 4
        high = measure.average(t, data[f"i(vhi{k})"], t0, t1)
        low = measure.average(t, data[f"i(vlo{k})"], t0, t1)
        if not low > high:
            raise measure.MeasureError(f"point {k}: the lower held output takes no more current")
        resistance = STEP * vin / (low - high)
        middle, held, _ = cell_levels(vin, stages, vout)
        gain = (held + high * resistance - middle) / vin
        plate = vin * measure.integral(t, -(data[f"i(vnin{k})"] + data[f"i(vnvin{k})"]), t0, t1) / count
        gate = vout * measure.integral(t, -data[f"i(vnvout{k})"], t0, t1) / count
        found.append({"stage_gain": gain, "cell_resistance_ohm": resistance,
                      "plate_energy_j": plate, "gate_energy_j": gate})
    return found[0]


def domain_deck(vin, vout):
    """Standing current of the output-domain blocks that the model does not count elsewhere."""
    return "\n".join([
        "model: output-domain blocks", header(), f".include {ROOT}/circuits/detector.spice",
        f"vvin vin 0 {vin}", f"vvout rail 0 {vout}", "vsense rail vout 0", "vref ref 0 0.3", "rref ref vref 10k",
        "xbias vbp vbn vout 0 bias", "xstarter vin vout vref vbp 0 starter", "xskip vout vref skip vbp 0 ovskip",
        "xdet vin vref lo1 lo2 vbp vout 0 detector",
        ".control", "set num_threads=1", "save i(vsense)", "tran 5n 20u",
        "set wr_singlescale", "set wr_vecnames", "wrdata data.txt i(vsense)", ".endc", ".end",
    ]) + "\n"


def flying_capacitance(folder):
    """One flying capacitor of the netlist's pump cell, from an AC run of it alone."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read().lower()
    body = text.split(".subckt pump_cell", 1)[1].split(".ends", 1)[0]
    top = [line for line in body.splitlines() if "cap_mim_m3_1" in line and " top1 " in f" {line} "
           and " bot1 " in f" {line} "]
    if not top:
        raise measure.MeasureError("no flying capacitor between top1 and bot1 in the pump cell")
    devices = "\n".join(f"x{k} top 0 " + " ".join(line.split()[3:]) for k, line in enumerate(top))
    deck = "\n".join(["model: flying capacitor", header(), "vac top 0 dc 0 ac 1", devices,
                      ".control", "ac lin 1 1meg 1meg", "let c = -imag(i(vac)) / (2 * pi * 1e6)",
                      "echo flying_capacitance_f = $&c", ".endc", ".end"]) + "\n"
    path = os.path.join(folder, "capacitor.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "capacitor.sp"], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("flying_capacitance_f = "):
            value = float(line.split("=")[1])
            if value > 0:
                return value
    raise measure.MeasureError("the capacitor run printed no capacitance")


def characterise(points, folder, controller_energy):
    """Block figures over points of (vin, stages), each at every output level of LEVELS."""
    grid = [(vin, stages, level) for vin, stages in points for level in LEVELS]

    def block(index):
        point = grid[index]
        clock = clock_figures(run(clock_deck(point), f"clock{index}", folder), point)
        return clock, cell_figures(run(cell_deck(point, clock), f"cells{index}", folder), point)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(block, range(len(grid))))
    clocks = [clock for clock, _ in results]
    cells = [cell for _, cell in results]
    capacitance = flying_capacitance(folder)
    rows = []
    for (vin, stages, level), clock, cell in zip(grid, clocks, cells):
        r_slow = 1 / (2 * clock["frequency_hz"] * capacitance)
        # a cell measured below its slow-switching limit has no fast-switching part left; the row keeps
        # the measured resistance, so the clamp shows in the JSON rather than being hidden
        r_fast = math.sqrt(max(cell["cell_resistance_ohm"] ** 2 - r_slow ** 2, 0.0))
        rows.append({"vin": vin, "stages": stages, "vout": level, **clock, **cell, "fast_resistance_ohm": r_fast})
    domain = run(domain_deck(points[0][0], 1.4), "domain", folder)
    t = domain["time"]
    current = measure.average(t, domain["i(vsense)"], t[-1] - 5e-6, t[-1])
    return {"flying_capacitance_f": capacitance, "domain_current_a": current,
            "controller_energy_j": controller_energy, "points": rows}
