# Yerlo

Yerlo is a fully integrated step-up charge pump on SKY130 for a batteryless sensor chip. It takes 0.36 to 0.65 V from a small photovoltaic or thermoelectric harvester and delivers 10 uA at 1.0 to 1.95 V. Twelve cross-coupled pump cells are regrouped by transmission-gate switches into four stages in three paths below 0.38 V, three stages in four paths up to 0.47 V, and two stages in six paths above, so the output stays within the rating of the 1.8 V devices. The pump clock comes from a dynamic source-fed ring oscillator. The ring runs from a source (ovc) that falls back as the input climbs and tracks process, which bounds its frequency.

The cells' gate drive comes from the output. A level shifter lifts the ring's clock to VOUT, the non-overlap generator (noc) makes the bottom-plate phases and the boost phases on VOUT, and each cell boosts its charge-transfer switches through small MIM capacitors, with each pfet's off level made in the cell above its own output. The bottom-plate drivers stay on the input rail, so the flying capacitors still swing exactly 0 to VIN; their pull-ups and the input switches take their gates from VG, about VIN + min(VOUT, 1.1 V), made by a small doubler (vgrail). A starter with its own ring and gate rail lifts VOUT from rest, and an over-voltage skip (ovskip) stops the phases above about 1.91 V.

```
 harvester     VIN (pin)
 --1k--+------+---------------+-----------------------------+------------------+
       |      |               |                             |                  |
      cin    ovc --vosc-- ring --ro--> lvlshift --ck--> noc --phi, bst--> array ---> VOUT
    (decap)   ^ sel[2:0]     (VREF wells)   (on VOUT)  (on VOUT)  ^        ^ ^ split[3:0]
              |                                |  ^ skip          |        | |
              |                                |  +--- ovskip <---|--------+ |
              |                              clk                  vgrail   | |
 VREF ----> detector --lo1,lo2--> controller --sel,split--> swdrv/swgdrv --+ |
            (on VOUT)  ^          (on VOUT)                                  |
                       bias (one PTAT core on VOUT)            starter ------+
                                                        (own ring, gate rail, on VIN)
```

<img src="doc/pump_cell_layout.png" alt="pump_cell layout" width="240" align="right">

The drawn pump cell (right, 102 x 391 um, both 24 pF flying capacitors as mirrored arrays of MIM units) and the three switches are drawn by the Magic scripts in layout/. Its schematic is in doc/pump_cell_schematic.svg. The input detector (a res_xhigh_po divider and two hysteretic comparators against VREF = 0.30 V) and the SystemVerilog controller run from VOUT. The controller debounces the detector for 8 pump clocks, steps one configuration at a time, and is held in reset (two stages, strongest oscillator source path) while RST_N is low or while VOUT is too low for the switch drivers.

## Results

The whole-circuit figures below (function, vout_range, held configurations, PCE, the step, the clock chain, the phases and the boosted gate-source voltage) come from `.ci/run` in a clean clone of commit a9be0b2 (HOME empty, the shared folder beside it), which runs `signoff run signoff/yerlo.toml` whole; that run had not finished when this table was written (the controller, flow, model and fault checks were still running), and the rows of blocks that the clock change does not touch (detector, pump cell, ovskip, flow, logic, model) keep the figures of the earlier sign-off run and clean-clone run of commit 5e331e7 (exit 0, SIGNOFF OPEN, 25 of 34 rows met, three faults caught). `signoff run signoff/array.toml` gave SIGNOFF PASS on the redrawn cell in that run (DRC in Magic and KLayout, LVS, extraction, cell_ron_drawn 16.1 kOhm at tt, its layout fault caught). In every whole-circuit run the drawn core (pump_cell, sw_link, sw_out, sw_in) is its capacitance extraction and every other block its schematic ("extracted core"); the sign-off's table calls such a row "met on the schematic" because not every block is drawn. The corners are tt at 27 C with a 0.50 V input, ss at 0 C with 0.36 V and low R and C, and ff at 70 C with 0.65 V and high R and C.

| row | condition | limit | tt | ss | ff | netlist | status |
|---|---|---|---|---|---|---|---|
| function_typical | whole circuit, 10 uA | 1.0 to 1.95 V | 1.394 V | | | extracted core | met |
| function_corners | 10 uA at each corner's input | 1.0 to 1.95 V | 1.394 V | 0.947 V | 1.806 V | extracted core | pending (ss) |
| vout_range | 10 uA at 0.36, 0.375, 0.465, 0.475, 0.65 V | 1.0 to 1.95 V | 1.360, 1.367, 1.295, 1.289, 1.832 V | 0.947, 0.906, 1.608, 1.296, 1.824 V | 1.289, 1.327, 1.453, 1.534, 1.806 V | extracted core | pending (ss at 0.36 and 0.375 V) |
| vout_held_3s | 3S forced at 0.36 V, 10 uA | 1.0 to 1.95 V | 0.924 V | 0.863 V | no figure (clock stops) | extracted core | pending |
| vout_held_2s | 2S forced at 0.445 V, 10 uA | 1.0 to 1.95 V | 1.227 V | 1.197 V | 1.202 V | extracted core | met |
| pce_extracted | 0.5 V, 10 uA, with the routed controller's power | 40% at least | 40.1% | | | extracted core | met |
| pce_corners | 0.5 V, 10 uA | 25% at least | 40.1% | 31.1% | 26.4% | extracted core | met |
| clock_ratio | highest over lowest clock over every band, rails down to 0.8 V | 4 at most | 1.376 | 1.98 | 1.77 | schematic | met |
| threshold_low | rising, 30 mismatch samples | 0.365 to 0.395 V | | | | schematic | met, 0.374 to 0.388 V over all corners |
| threshold_high | rising, 30 mismatch samples | 0.455 to 0.485 V | | | | schematic | met, 0.461 to 0.476 V over all corners |
| step_settle | 0.45 V source step from rest and reset, 150 kOhm | 50 us at most | 43.9 us (settles at 1.379 V) | releases at 71.7 us, still rising at 120 us (1.204 V), no figure | no release, ends at 0.747 V | extracted core | pending (ss, ff) |
| noload_power | 0.5 V, no load, with the controller's power | 8 uW at most | 18.7 uW | | | extracted core | pending |
| logic_bench, logic_reset | reference model; reset test | 0 at most | 0, 0 | | | RTL | met |
| flow_* | router violations; setup and hold slack at ss_n40C_1v28 and ff_n40C_1v95 | 0; above 0 ns | 0; 230.2, 0.383 ns (slow); 238.2, 0.106 ns (fast) | | | routed | met |
| model_agreement | model against the whole circuit, 4S, 3S, 2S forced | 3% at most | 77.2% (2S alone 0.6%) | 51.6% | 32.2% | model and extracted core | pending |
| pce_stretch | 0.5 V, 10 uA | 50% at least | 40.1% | | | extracted core | stretch, missed |
| vce_stretch | model, 0.40 V | 90% at least | 83.8% | 84.9% | 85.6% | model | stretch, missed |
| cell_ron_slow | pump cell, 0.36 V, output at 1.0 V | 37 kOhm at most | | 22.7 kOhm | | extracted | met |
| cell_reverse_fast | pump cell, 0.5 V, 1 MHz, pumping | 100 nA at most | | | 74.2 nA | extracted | met |
| cell_energy_typical | pump cell, no load, a period | 0.36 pJ at most | 0.960 pJ | | | extracted | pending |
| phases_gap_slow, phases_margin_slow | 10 mismatch samples | above 0 ns | | gap 18.4 to 21.4 ns; margin 17.0 to 20.1 ns | | schematic | met |
| ovskip_trip | rising output at which the phases stop | 1.85 to 1.95 V | 1.914 V | 1.916 V | 1.908 V | schematic | met |
| clock floors and ceilings | 4S, 3S at 0.36 V, 2S at 0.445 V at ss; 2S at 0.5 V at tt; anywhere at ff | 1.25, 1.0, 0.6 MHz at least; 1.2 and 3 MHz at most | 1.189 MHz | 1.394, 1.367, 1.898 MHz | 2.645 MHz | schematic | met |
| clock_gap, clock_start | phase gap every band; output rail at the first boost | above 0 ns; 0.8 V at most | 9.6 ns | 20.2 ns; 0.704 V | 11.0 ns | schematic | met |
| controller_margin_0v8 | routed controller's longest path as transistors, ss, 0 C, 0.8 V, 3 MHz | above 0 ns | | no figure (clock pulse lost in the clock tree); 244.6 ns at 1.0 V in a development run | | routed, transistors | pending |

PCE and input power count everything drawn from the VIN pin plus the controller's power, its post-route energy a pump clock from the stock flow (flow/controller_energy.txt, 2.90 pJ at tt and 1.8 V) scaled to the run's clock and output rail (2.15 uW at tt, 0.5 V, 10 uA). `make sim` was not run on this revision.

| block figure | tt | ss | ff | run |
|---|---|---|---|---|
| clock at 2S, 0.5 V; highest anywhere (MHz) | 1.189; 1.800 | 2.395; 2.882 | 1.303; 2.645 | clock bench, clean-clone run of a9be0b2 |
| 0.8 V rail floors, 4S, 3S, 2S (MHz) | 0.739, 0.642, 0.727 | 0.730, 0.605, 0.834 | 1.314, 0.921, 1.224 | clock bench, clean-clone run of a9be0b2 |
| vosc spread over all bands | 16.3 mV | 31.2 mV | 41.8 mV | clock bench, clean-clone run of a9be0b2 |
| clock chain current from the output rail | 2.66 uA | 3.04 uA | 8.72 uA | clock bench, clean-clone run of a9be0b2 |
| pump cell output resistance (extracted) | 16.1 kOhm | 22.7 kOhm | 14.2 kOhm (0.5 V) | pump_cell bench, sign-off run |
| pump cell energy a period, input and output rail (extracted) | 0.138 + 0.822 pJ | 0.072 + 0.383 pJ | 0.139 + 1.411 pJ (0.5 V) | pump_cell bench, sign-off run |
| boosted drive on the cell's nfet and pfet (extracted) | 1.37, 1.11 V | 0.89, 0.75 V | 1.79, 1.46 V (0.5 V) | pump_cell bench, sign-off run |
| ovskip trip, rising and falling | 1.914, 1.877 V | 1.916, 1.881 V | 1.908, 1.874 V | ovskip bench, sign-off run |
| highest boosted gate-source voltage, 10 uA | 1.28 V (0.5 V) | | 1.69 V (0.65 V) | whole bench, clean-clone run of a9be0b2 |

Review runs outside CI (`make review` targets, development runs on this revision): a 20 us brown-out to 0.1 V at 0.5 V into 150 kOhm recovers at every corner (1.395, 1.495 and 1.343 V at tt, ss and ff); the source step from 0.37 to 0.65 V at 10 uA peaks at 2.003 V at tt, over the 1.95 V limit; at ff that step, and the no-load ramp through 0.38 V, end with the output near 3.4 V in a way that no source in the bench can supply, which is not explained yet (doc/design_review.rst, R12 and R23).

## Set-up

| command | what it does |
|---|---|
| `make sim` | the whole circuit at tt and 0.50 V into 150 kOhm and 100 pF, from near its operating point; prints output voltage, PCE at the input pins, ripple and clock frequency. `make sim CORNER=ss VIN=0.40` runs another corner and input. |
| `make test` | what CI runs: builds the netlists, the layouts and the co-simulated controller, runs the project's own tests, runs `signoff run signoff/array.toml` and `signoff run signoff/yerlo.toml` whole, and prints signoff/pending |
| `make model` | the error-budget model at tt, ss and ff: block runs at each corner give its parameters, and it writes the input sweep from 0.36 to 0.65 V in 10 mV steps, at 10 uA and at no load, into build/model |
| `make datasheet` | writes doc/datasheet.md and its plots from the last sign-off run (`make signoff`) and the model's sweeps |
| `make flow` | the controller through the kit's stock OpenROAD flow (sky130hd, slow and fast libraries, 5% derate), its slacks, and its energy a clock into build/flow/controller_energy.txt |
| `make logic` | the controller against its reference model with random sequences from fixed seeds, the directed test and the reset test, in Icarus |
| `make review` | the review runs of the whole circuit outside CI (source steps into the top band at tt and ff, the input ramp through the 4S/3S threshold with no load at ff, a brown-out at each corner), each into build/review/NAME.log |

`make clock`, `make detector`, `make step` and `make pump_cell` run one block bench at `CORNER` (default tt). `make layout` writes the drawn cells' GDS into build/gds, `make layout-png` renders doc/pump_cell_layout.png from it, and `make schematic-svg` writes doc/pump_cell_schematic.svg.

## Model, logic and flow

The model (model/yerlo.py) gives each configuration's output as its open-circuit level VIN (1 + N a) less the output current times the output resistance, the slow-switching limit N / (2 f C P) and the fast-switching part of the cells added in quadrature. The output current counts the load, the cells' gate charge, the clock chain and the other output-domain blocks. Input power counts N + 1 charges a transfer, the bottom plates and drivers, the clock's input side and the controller. Its parameters come from block runs at the same corner (model/characterise.py): the clock chain with its line loads for the frequency and currents, pump cells driven at that frequency for the stage gain, resistance and energies, the flying capacitor's value by an AC run of it as drawn, and the output-domain blocks' standing current. The model bench compares it with the whole circuit, each configuration forced at its own input (4S at 0.37 V, 3S at 0.42 V, 2S at 0.55 V, 10 uA), and prints model.vout_error_pct and model.vce_040_pct.

The controller's bench (benches/logic.sh) runs the RTL against a reference model written from its behaviour (tests/rtl/controller_model.sv), clock by clock, through directed sequences and twelve random sequences of lo1, lo2, force and reset from fixed seeds, and a reset test that counts unknown outputs once reset is asserted. The flow bench (benches/flow.sh) runs the stock OpenROAD flow on sky130hd with the slow (ss, -40 C, 1.28 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate at a 300 ns clock, and reads the router's violations and each corner's setup and hold slack with one library loaded at a time.

Planted faults, each a patch in tests/faults applied by the sign-off to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| force_rule_inverted | the controller grants a forced request only when it asks for at least as many stages as the detector | logic_bench |
| boost_cap_small | the pump cell's nfet boost capacitors drawn with one MIM unit where the schematic has eleven, which raises the cell's on resistance, a parameter of the model | cell_ron_slow |
| cell_phase_swapped | one pump cell's phi1 and phi2 crossed on its instance in the array | pce_extracted |
| pump_cell_missing_via | a missing via on the pump cell's input | LVS (signoff/array.toml) |

The controller_margin_0v8 row (ctl08 bench) simulates the routed controller's longest register path with both flops and their clock-tree branches as the kit's cell netlists at 0.8 V, ss, 0 C and a 3 MHz clock, with the routed wire capacitance and the Liberty pin capacitances as loads.

## Tools

The project needs ngspice (with XSPICE d_cosim and the Icarus shim), xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for `make datasheet`), and `signoff`. `signoff` is the project's sign-off command. It runs the benches at the corners of the locked limits and judges every row; for the drawn core it also runs DRC (Magic and the kit's KLayout deck), LVS and extraction. Only `SIGNOFF PASS`, its last line, is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not yet built, with its reason.

## Files

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics |
| circuits | assemblies as SPICE subcircuits (array, clockgen, detector, controller, yerlo) |
| layout | Magic scripts of the drawn cells (pump_cell, sw_link, sw_out, sw_in) |
| rtl | controller and its d_cosim wrapper |
| model | the error-budget model and its block characterisation |
| flow | the controller's flow configuration, constraints, slack and power report, and its committed energy a clock |
| benches | ngspice decks and the post scripts that compute their figures |
| signoff | sign-off configurations, locked limits, pending list |
| tools | netlisting, controller build, measurement functions, layout picture, test driver |
| tests | unit tests of the measurement code and the model, controller testbenches and reference model, planted faults, test inputs |
| doc | design review findings, design failures, corner crossings, pump cell layout and schematic |

