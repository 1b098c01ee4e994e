# Yerlo

Yerlo is a fully integrated step-up charge pump on SKY130 for a batteryless sensor chip. It takes 0.36 to 0.65 V from a small photovoltaic or thermoelectric harvester and delivers 10 uA at 1.0 to 1.95 V. Twelve cross-coupled pump cells are regrouped by transmission-gate switches into four stages in three paths below 0.38 V, three stages in four paths up to 0.47 V, and two stages in six paths above, so the output stays within the rating of the 1.8 V devices. The pump clock comes from a dynamic source-fed ring oscillator. The ring runs from a source (ovc) that falls back as the input climbs, which bounds its frequency, while buffers on the input rail keep the clock amplitude at the input voltage.

```
 harvester    VIN (pin)
 --1k--+------+-----------+------------------------------+------------+
       |      |           |                              |            |
      cin    ovc --vosc-- ring --ro-- clkbuf --ck-- noc --phi1,phi2--> array ---> VOUT
    (decap)   ^ sel[2:0]                                 |            ^ split[3:0]
              |                                       clkshift        |
              |                                          | clk        |
 VREF ----> detector --lo1,lo2--> controller <-----------+            |
            (on VOUT)              (on VOUT) --sel,split-->  swdrv ---+
```

The input detector (a res_xhigh_po divider and two hysteretic comparators against VREF = 0.30 V) and the SystemVerilog controller run from VOUT. The controller debounces the detector for 8 pump clocks, steps one configuration at a time, and is held in reset (two stages, strongest oscillator source path) while RST_N is low or while VOUT is too low for the switch drivers.

## Results

Every figure below is from the schematic (no part is drawn yet), simulated in ngspice with the SKY130 models, and comes from the sign-off run `signoff run signoff/yerlo.toml` of this revision, made by `make test` in a clean clone, whose verdict is SIGNOFF OPEN. Block figures come from the benches named, run by the same sign-off run. The corners are tt at 27 C with a 0.50 V input, ss at 0 C with 0.36 V and low R and C, and ff at 70 C with 0.65 V and high R and C. signoff/pending gives the reason for every row that is not met.

| row | condition | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| function_typical | whole circuit, 10 uA | 1.0 to 1.95 V | 1.36 V | | | met |
| function_corners | 10 uA at each corner's input | 1.0 to 1.95 V | 1.36 V | no clock | 1.83 V | pending (ss) |
| vout_range | 10 uA at 0.36, 0.375, 0.465, 0.475, 0.65 V | 1.0 to 1.95 V | collapses at 0.36 and 0.375 V; 1.14, 1.22, 1.88 V | no clock | 1.83 V at 0.65 V, 0.48 V and lower elsewhere | pending |
| vout_held_3s | 3S forced at 0.36 V, 10 uA | 1.0 to 1.95 V | collapses | no clock | collapses | pending |
| vout_held_2s | 2S forced at 0.445 V, 10 uA | 1.0 to 1.95 V | 0.90 V | no clock | 0.20 V | pending |
| pce_extracted | 0.5 V, 10 uA, extracted array | 40% at least | 65.6% (schematic) | | | met on the schematic; layout not drawn |
| pce_corners | 0.5 V, 10 uA | 25% at least | 65.6% | 62.8% (0.68 V out) | 23.9% | pending (ff) |
| clock_ratio | highest over lowest clock over every band | 4 at most | 2.14 | no clock below 0.45 V | no clock at 0.36 V | pending |
| threshold_low | rising, 30 mismatch samples | 0.365 to 0.395 V | 0.375 to 0.385 V | 0.375 to 0.385 V | 0.373 to 0.384 V | met |
| threshold_high | rising, 30 mismatch samples | 0.455 to 0.485 V | 0.462 to 0.476 V | 0.462 to 0.476 V | 0.461 to 0.474 V | met |
| step_settle | 0.45 V source step from rest and reset, 150 kOhm | 50 us at most | output settles at 0.17 V | 0.05 V | 0.13 V | pending |
| noload_power | 0.5 V, no load, with the controller's estimate | 8 uW at most | 7.77 uW | | | met |
| model_agreement, logic_*, flow_* | | | not built | | | pending |
| pce_stretch | 0.5 V, 10 uA, extracted array | 50% at least | 65.6% (schematic) | | | stretch |

PCE and input power count everything drawn from the VIN pin plus the controller's power. The controller's post-route estimate does not exist yet, so its budget of 0.5 uW stands in. The plain cross-coupled cell serves the typical corner at 0.5 V and above. It is too weak below about 0.47 V, does not start from rest, and its clock chain does not run at the slow corner, so those rows stay pending until the cell and the clock chain are chosen for the corners. `make sim` at tt and 0.50 V into 150 kOhm gives 1.37 V at 63.8% PCE, 40 mV of ripple and a 0.77 MHz clock.

| block figure (schematic) | tt | ss | ff | run |
|---|---|---|---|---|
| clock at 2S, 0.5 V | 0.77 MHz | 0.34 MHz | 7.0 MHz | whole bench |
| clock band ends 4S, 3S, 2S (MHz) | 0.94 to 1.20, 0.73 to 1.36, 0.63 to 1.10 | | | clock bench |
| vosc at 2S, 0.5 V, and its spread over all bands | 292 mV, 38 mV | 364 mV, 47 mV | 282 mV, 32 mV | clock bench |
| noc dead time at 2S, 0.5 V | 21.7 ns | | | clock bench |
| clock chain power at 0.5 V, with the cells' phase inputs | 0.26 uW | | | clock bench |
| plain cell output resistance (ss at 0.36 V, ff at 0.5 V) | 35 kOhm | 3489 kOhm | 18 kOhm | pump_cell bench |
| plain cell reverse current, clock stopped | 5.6 nA | 0.02 nA | 620 nA | pump_cell bench |
| plain cell energy a period, no load | 0.63 pJ | | 1.72 pJ | pump_cell bench |
| plain cell gap charge a period | 8.4 fC | 15 fC | 223 fC | pump_cell bench |
| forward-body-bias cell: resistance, reverse current, energy | 17 kOhm, 113 nA, 1.20 pJ | 2151 kOhm | 13 kOhm, 2369 nA, 3.30 pJ | pump_cell bench |
| detector hysteresis, 30 samples (low, high tap) | 6.4 to 7.7, 7.7 to 9.3 mV | 4.7 to 5.8, 5.6 to 6.9 mV | 7.3 to 8.9, 8.9 to 10.8 mV | detector bench |
| output ripple at 0.5 V, 10 uA | 42 mV | 73 mV | 18 mV | whole bench |


## Set-up

| command | what it does |
|---|---|
| `make sim` | the whole circuit at tt and 0.50 V into 150 kOhm and 100 pF, from near its operating point; prints output voltage, PCE at the input pins, ripple and clock frequency. `make sim CORNER=ss VIN=0.40` runs another corner and input. |
| `make test` | what CI runs: builds the netlists and the co-simulated controller, runs the project's own tests, runs `signoff run signoff/yerlo.toml` whole, and prints signoff/pending |

`make clock`, `make detector`, `make step` and `make pump_cell` run one block bench at `CORNER` (default tt).

## Tools

The project needs ngspice (with XSPICE d_cosim and the Icarus shim), xschem, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`. `signoff` is the project's sign-off command. It runs the benches at the corners of signoff/yerlo.limits.toml and judges every row. Only `SIGNOFF PASS`, its last line, is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not yet built, with its reason.

## Files

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics |
| circuits | assemblies as SPICE subcircuits (array, clockgen, detector, controller, yerlo) |
| rtl | controller and its d_cosim wrapper |
| benches | ngspice decks and the post scripts that compute their figures |
| signoff | sign-off configuration, locked limits, pending list |
| tools | netlisting, controller build, measurement functions, test driver |
| tests | unit tests of the measurement code, controller testbench, test inputs |
| doc | design review findings, design failures |
