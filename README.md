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

Every figure below is from the schematic (no part is drawn yet), simulated in ngspice with the SKY130 models, and comes from the sign-off run `signoff run signoff/yerlo.toml` of this revision (SIGNOFF_RUN), except where a block bench is named. The corners are tt at 27 C with a 0.50 V input, ss at 0 C with 0.36 V and low R and C, and ff at 70 C with 0.65 V and high R and C. signoff/pending gives the reason for every row that is not met.

| row | condition | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
RESULT_ROWS

| block figure (schematic) | tt | ss | ff | run |
|---|---|---|---|---|
BLOCK_ROWS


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
