# Design failures

Each entry gives what failed, its cause and the fix, with the run that showed it. Runs named "block bench" are `signoff sim` runs of that bench at the corner given; "sign-off run" is `signoff run signoff/yerlo.toml`.

## Clock chain

- **Ring stalled at ff.** A 3-stage ring, and a 5-stage ring with L = 0.35 um lvt pfets, settled at a DC point at ff, 70 C, because the lvt pfet barely turns off there and the stage gain fell too low. Fixed with five stages, pfets at L = 0.5 um and the nfets' p-well on vosc (clock bench, ff).
- **A shared shunt did not flatten vosc.** One lvt shunt for all paths let vosc rise by about a quarter of the input change, because the shunt and the pfet diodes grow at different rates with the input. Each path now has its own standard-threshold shunt (clock bench, tt).
- **noc stalled at 0.36 V.** Larger predrivers, meant to cut the dead time, left the NOR pull-downs too slow (8.7 nA/um at 0.36 V), so the loop delay passed half a period and one phase stuck high. Fan-out was reduced (NOR nfet 8 um, predriver 16 um), which leaves the dead time at 22 ns at 0.5 V, about twice the target (clock bench, tt).
- **clkbuf lost pulses and loaded the ring.** Taking the mirror input straight from the ring cost 9% of its frequency, and a 1 um first inverter lost pulses at 0.36 V. The mirror is now driven through two vosc inverters of 2 um (clock bench, tt).
- **The oscillator source moved the wrong way across process.** With lvt pfet diodes and standard-threshold shunts, vosc was about 70 mV lower at ss and 25 to 75 mV higher at ff than at tt, because the diodes shift more with process than the shunts. The ring did not start at ss and ran at 8 to 30 MHz at ff (clock bench at ss and ff, first sign-off run). Each band now feeds vosc through its own res_xhigh_po resistor (2, 3.5 and 9 MOhm), so the ring runs on a set current, with a quarter-width copy of the ring's pull-down clamping the band tops. vosc now sits higher at ss (336 to 394 mV) and lower at ff (265 to 297 mV) than at tt, and the tt clock is 0.82 MHz at 2S, 0.5 V with a ratio of 2.01 over all bands (clock bench, tt). This is the first recorded attempt on clock_ratio at ss and ff.
- **Not fixed: the ring, clkbuf and noc limit the corners.** From an ideal vosc, the ring reaches only 0.14 MHz at ss with vosc at 0.36 V, because its pfets are slow; clkbuf stops below a vosc of about 0.27 V at ff, through the leakage of its lvt pfet mirror; and at ff, 0.36 V the phases stop even with ck running at 4.5 MHz, for a reason not yet found (development runs of the clock chain at ss and ff).

## Pump array

- **The plain cell does not pump at ss.** Its bottom-plate drivers never switch at 0.36 V, 0 C, because the 2 um nfet stack of the gating NAND sinks only nanoamperes (pump_cell bench, ss). Open; the cell is chosen with the corners.
- **Reverse current at ff.** The plain cell leaks 620 nA from out to in with the clock stopped at ff, 70 C, 0.5 V, against 100 nA budgeted, through its lvt pfets at Vgs = 0 (pump_cell bench, ff). Open.
- **The plain cell is weak below 0.47 V at tt.** Its output resistance rises from 35 kOhm at 0.5 V to 157 kOhm at 0.42 V, so 3S at 0.42 V and 4S at 0.37 V collapse at 10 uA (array bench, tt; sign-off run at 0.36 and 0.375 V). Open.
- **The plain cell does not start from rest.** After a 0.45 V source step at tt, the flying capacitors of cells 1 and 2 never take charge: the top plates follow the bottom plates, because the cross-coupled nfets see only the input swing on their gates. The output settles near 0.15 V into 150 kOhm (step bench, tt). Open; a start path is needed.
- **runen latched early, then drew too much.** A run-gated pull-up against a diode stack latched run high at VOUT of 0.3 to 0.5 V on slow ramps, and a strong-inversion replacement drew 0.3 to 2 uA. A non-latching, leakage-biased reference now draws 9 nA and switches at 0.78 V on a rising VOUT at tt. Its spread over corners has not been run.
- **Bottom-plate edges overlapped.** The plate rose in 30 ns and fell in 43 ns, which used up the 10 ns dead time. The taper is skewed (n4/p2, then p8/n4), leaving a 3.3 ns gap at tt and costing about 0.15 pJ a period in crowbar current (pump_cell bench, tt).
- **The varactor came out squared.** The kit's cap_var_lvt symbol applies VM both inside the model and as m, so VM = 6660 gave 2.8 uF. cin now uses 144 large units (VM = 12).
- **No-load power over budget.** The plain cell takes 0.63 pJ a period against 0.36 pJ budgeted, and the whole circuit draws 9.24 uW at no load against 8 uW (sign-off run, tt). Open.

## Detector and controller

- **Comparator trip lagged on slow ramps.** A cross-coupled load put 0.8 pF of gates on decision nodes biased at 7 nA, so the trip lagged by about 9 mV. A five-transistor front end keeps the large devices on the mirror's diode node (detector bench, tt).
- **Systematic offset at ff.** A single common-source second stage switched away from the mirror's balance point, giving -4.5 mV at ff. A pfet pair now compares the first-stage output with the mirror's balance node (detector bench, ff).
- **Ramp lag read as hysteresis.** A 0.25 V/ms ramp added about 5 mV of lag. The ramp now slows to 40 V/s around each threshold, and the hysteresis ratio went from 0.16 to 0.14 (detector bench, tt).
- **clkshift stuck, and still fails at ss.** A plain cross-coupled shifter stuck or drew 1.7 uA at tt, because a 4 um lvt nfet at 0.5 V barely beats a pfet at 1.5 V. Current-limited pull-ups on a PTAT bias fixed tt (141 nA), but it does not toggle at ss from 0.36 V.
- **Time reversal in the Icarus shim.** With 1 ps ticks, ngspice's rejected timesteps made the d_cosim shim report "time reversal", which voids a run. The controller now uses 10 ns ticks and the whole-circuit benches cap the timestep at 10 ns (whole bench, tt).

- **The controller's path lowercased.** ngspice lowercases the d_cosim path, so the plain-ngspice co-simulation test found no controller in a clone whose path had capitals, and every state read 0. The test now runs beside a lowercase link to the compiled controller (tests/rtl/cosim.sh in a clean clone).

## Benches

- **Whole-circuit runs started at 0 V.** With `uic`, an initial condition on VOUT alone did not hold, because the load capacitor sat behind the current-sense source. The load capacitor is now on VOUT, and every stage node, flying capacitor, tap filter and the source's compensation filter starts near its operating point (whole bench, tt).
- **Start-up flags of the detector.** With the tap filters starting at 0 V, the detector asked for 4S at first and the controller left 2S at 0.5 V. The taps now start at their operating point (whole bench, tt).
