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

- **Plain and forward-body-bias cells rejected.** The pump_cell bench put the plain cell at 5711 kOhm at ss, 0 C, 0.36 V (budget 37 kOhm) and the forward-body-bias cell at 2151 kOhm; at ff, 0.5 V the plain cell leaked 620 nA back with the clock stopped and the body-biased one 2369 nA; at tt they took 0.63 and 1.20 pJ a period (pump_cell bench, first circuit). Both leave the project. The boosted cell replaces them: 28.8 kOhm at ss, no reverse current while pumping at ff at 1 and 3 MHz, 0.330 pJ a period at tt (0.168 pJ from VIN, 0.163 pJ from VOUT).
- **VOUT-domain logic leaked at ff.** Gating logic with lvt pfets at L = 0.35 um drew 1.1 uA a cell at ff, 1.95 V (about 270 nA/um off). Those pfets are now L = 1 um, at 3 nA/um (pump_cell bench, ff).
- **VG emptied into its own doubler.** A vgrail whose plates followed phi1 and phi2 separately left both plates low in the gaps, and VG discharged into the top plates, reaching only 1.17 V at ff. The plates now run in antiphase from phi1 alone (development deck, ff).
- **VG limiter bias.** A long nfet biased from VOUT drew about 8 uA at ff, and a leakage-biased pull-down then latched off at tt with the limit node at 0.1 V. A switched-capacitor pull-down clocked by the phases replaced both (development deck, tt and ff).
- **VG too high.** Three 1 um diodes limited the pull-up rail at 1.4 V, giving VG 1.91 V at tt, close to the oxide limit. 4 um diodes with a 1:4 mirror keep the pull-up lines at or below 1.73 V (development deck, tt and ff).
- **Pull-up driver too large.** A 4 um/1 um output pfet in pudrv loaded the shifter and drew crowbar current; 1.5 um took VG's input current from 1.06 to 0.79 uA at tt (array bench, tt).
- **Smaller switch pfet rejected.** A 2 um switch pfet saved 0.03 pJ a period but gave 35.5 kOhm at ss, so 3 um stays (pump_cell bench, ss).
- **Open: the array's own lines and VG at ff and at no load.** With bench line drivers on VOUT standing in for noc, the array alone takes 8.15 uW at tt, 0.5 V, 1 MHz with no load, and PCE at ff, 0.65 V falls from 33.4% at 1.5 MHz to 23.7% at 3 MHz (array bench). 2S at ss, 0.36 V delivers at most 9.45 uA, so 10 uA is not held at 0.8 V or above in the reset state (array bench, VOUT stepped).

- **The plain cell does not pump at ss.** Its bottom-plate drivers never switch at 0.36 V, 0 C, because the 2 um nfet stack of the gating NAND sinks only nanoamperes (pump_cell bench, ss). Open; the cell is chosen with the corners.
- **Reverse current at ff.** The plain cell leaks 620 nA from out to in with the clock stopped at ff, 70 C, 0.5 V, against 100 nA budgeted, through its lvt pfets at Vgs = 0 (pump_cell bench, ff). Open.
- **The plain cell is weak below 0.47 V at tt.** Its output resistance rises from 35 kOhm at 0.5 V to 157 kOhm at 0.42 V, so 3S at 0.42 V and 4S at 0.37 V collapse at 10 uA (array bench, tt; sign-off run at 0.36 and 0.375 V). Open.
- **The plain cell does not start from rest.** After a 0.45 V source step at tt, the flying capacitors of cells 1 and 2 never take charge: the top plates follow the bottom plates, because the cross-coupled nfets see only the input swing on their gates. The output settles near 0.15 V into 150 kOhm (step bench, tt). Open; a start path is needed.
- **runen latched early, then drew too much.** A run-gated pull-up against a diode stack latched run high at VOUT of 0.3 to 0.5 V on slow ramps, and a strong-inversion replacement drew 0.3 to 2 uA. A non-latching, leakage-biased reference now draws 9 nA and switches at 0.78 V on a rising VOUT at tt. Its spread over corners has not been run.
- **Bottom-plate edges overlapped.** The plate rose in 30 ns and fell in 43 ns, which used up the 10 ns dead time. The taper is skewed (n4/p2, then p8/n4), leaving a 3.3 ns gap at tt and costing about 0.15 pJ a period in crowbar current (pump_cell bench, tt).
- **The varactor came out squared.** The kit's cap_var_lvt symbol applies VM both inside the model and as m, so VM = 6660 gave 2.8 uF. cin now uses 144 large units (VM = 12).
- **No-load power over budget.** The plain cell takes 0.63 pJ a period against 0.36 pJ budgeted, and the whole circuit draws 9.24 uW at no load against 8 uW (sign-off run, tt). Open.

## Clock chain, second design

- **Short-channel ring nfets did not help.** At ss, 0 C with the p-well at 0.30 V, nfets at L = 0.15 um give 1.4 nA/um at 0.35 V against 7.3 nA/um at L = 0.35 um (reverse short-channel effect). The ring keeps L = 0.35 um (development deck, ss).
- **Ring stalled at ff with lvt pfet n-wells on vosc or VIN.** The pfets' leakage at Vgs = 0 (30 to 160 nA/um) beat the nfets below about 0.27 V of vosc, and at 0.27 V the ring ran at 16 MHz. Standard-threshold pfets fixed ff but left ss below 0.6 MHz. The n-well is now biased by leakage, near 0 V at ss and near VOUT at ff (clock bench, ss and ff).
- **One-stage shunt not stiff enough.** A sense nfet into 20 MOhm with a pfet shunt left 48 mV of vosc spread at ss, and at ff vosc fell to 0.09 to 0.18 V; a 4 um nfet shunt saturated the gain stage at ff. Two stages with a 40 um shunt hold the spread at 26 to 43 mV (clock bench).
- **Level shifter without a reset.** The mirror shifter's diode node swung only 0.7 to 1.0 V at ss; a reset pfet gated by outb fixed it. A first stage of two stacked L = 2 um devices put 28 fF on the output node and divided the clock by 2 to 3 at ss; it is now single L = 1 um devices (clock bench, ss).
- **noc sensing.** Sense inverters skewed with a weak nfet started the next edge near half rail, and a standard pfet at L = 1 um never switched at 0.8 V, so the phases froze. The sense now uses a weak lvt pfet at L = 0.5 um and a slow stage (phases bench, ss).
- **3S stopped at VOUT = 0.8 V.** The 1 um 3S feed switch dropped 40 mV at ss; it is now 10 um (clock bench at 0.8 V).
- **f_ratio 4.15 at ff.** With a 3 MOhm 2S feed vosc fell to 0.204 V and the shifter missed cycles. A 1.5 MOhm feed fixed the ratio at the cost of the tt 2S ceiling, 1.32 MHz against 1.2 MHz (clock bench, ff and tt).

- **Cut switch in the level shifter.** A switch in M1's drain to end the shifter's standing current gave a double bst1 pulse at tt through charge sharing; in M1's source it slowed the ring up to 1.7 times at ss (4S at 0.38 V: 1.05 against 1.53 MHz), because the shifter's drain swing couples back into the ring, and the ff current stayed at 7.5 uA. The shifter is back to its first design (clock bench, ss and ff).
- **Standard pfets at L = 1 um in noc's delay and sense stages** were nearly off at ss with VOUT at 0.8 to 0.9 V: the boost came 270 ns after its phase and phi1 stuck in the start bench. They are lvt at L = 0.5 um now, which leak about as much at ff as a short standard pfet (39 against 28 nA/um at 1.95 V, 70 C) (clockgen_start and clock benches, ss).
- **Every noc pfet made lvt** slowed the ring at ss to 0.93 MHz (4S at 0.36 V), because the heavier ck load changes the shifter's kickback into the ring. The four pfets driven by ck stay short standard ones (clock bench, ss).
- **Typical ceiling.** The 2S feed at 260 um of res_xhigh_po took only 3% off the tt clock; 420 um gives 1.114 MHz in 2S at 0.5 V, at the cost of 53 mV of vosc spread at ff against 40 mV budgeted (clock bench, tt and ff).
- **Chain stopped at start with every select low.** The 4S feed switch's inverter is on VOUT, so with all selects low the switch turned off as VOUT rose and vosc collapsed to 0.15 V. The controller's reset selects the 4S path, so sel2 is at the rail whenever VOUT is up (clockgen_start bench).
- **Open: the chain's output-rail current.** 2.54 uA at tt and 8.8 uA at ff against several times less asked; at ff about 4.6 uA of it is standing current (level shifter and lvt leakage in noc). The skip latch's enable drops at some ck edges at ff even with skip low, so phi1 misses cycles there, and one of ten mismatch samples at ss loses a boost at VOUT = 0.8 V, because its ck high is only about 300 ns (clock and phases benches).

## Drawn pump core

- **Integer division in the layout scripts.** Widths of 1, 2 and 3 made `$w / 2` an integer in Tcl, so contacts landed off their targets (Magic DRC, m1, li and m2). The scripts divide in floating point.
- **Sources strapped only to substrate rings.** LVS refused sources tied to a ring that reached vss only through the substrate. Every strapped ring now has a metal tap to vss (sign-off LVS).
- **MIM columns not joined.** The generator's arrays leave each column's plates separate, whatever its join options. m3 straps under the array join the bottoms, and the top-plate straps land on the generator's 0.52 um m4 necks to keep m4 spacing (sign-off DRC and LVS).
- **MIM spacing.** Contact pads within 1.34 um of a capacitor's top plate failed capm.11 and capm.2b; the contact row moved and the small MIMs sit 5.7 um apart (sign-off DRC).
- **First floorplan too slow.** All drains down and nets split into two bands linked at the row's ends put 34 fF on gn and 42 fF on gp, and the extracted cell gave 32 kOhm at tt and 1.52 pJ a period. Drains up, the gate contact over the source, the switch core at the centre and the boost tracks nearest the devices brought it to 17.9 kOhm and 0.95 pJ (pump_cell bench on the extraction, tt).
- **Extracted cell weak at ss.** With boost capacitors sized against the schematic's gates, the extracted cell gave 57.0 kOhm at ss (schematic 28.7), because gn and gp carry 11 to 21 fF of wiring. Boost capacitors of 6 and 10 units (from 2 and 6) and a 102 um tile (flying capacitors as 2 x 9 units of 22.2 x 30 um) give 30.1 kOhm extracted (pump_cell bench, ss).
- **Reverse current read at the output.** Counting only the current flowing back read 180 to 300 nA at every corner, also on the schematic, because plate-edge charge through the junctions on out returns within the same window. The figure is the net average over the windows with both boosts low. At 3 MHz it reads negative, because the transfer is not finished when the boost falls, so only the 1 MHz figure is a row (pump_cell bench, ff).
- **Open: energy of the drawn cell.** 0.899 pJ a period at tt against 0.36 pJ, of which 139 fJ from VIN, 420 fJ from the output rail and 348 fJ on the phi, bst and pu lines. Quiet tracks between the halves' boost nodes (0.975 pJ), a 6 um rail pitch (0.923 pJ), 1.2 um drivers (0.881 pJ but 33.1 kOhm at ss) and 8 boost units (0.895 pJ, 32.2 kOhm) were tried; about 0.31 pJ is spent before any wiring (plates to substrate and the schematic's own), so 0.36 pJ needs fewer output-domain devices in each cell (pump_cell bench on the extraction, tt).

## Starter

Two designs were built; neither releases at every corner. The step bench from rest (150 kOhm, 100 pF, 0.45 V source behind 1 kOhm) and the starter's own bench are the runs.

- **First design, five variants.** A ring on VIN with a taper and two cross-coupled stages (25 MHz at tt outran the drivers, 5 mV at tt); a loaded ring with non-overlap NOR gates (runt pulses, overlapping plates, natives conducting backwards, 0.24 V at tt); a release line that floated to VOUT at low VOUT and then oscillated at ff; inverter-driven pfet gates that could not turn off below VIN plus a threshold (backward conduction); an exponential second stage that deadlocked. The best stalled at 0.61 V at tt, 0.73 V at ff and 0.10 V at ss (starter bench). Cause: at 0.45 V of gate drive an lvt nfet gives about 13 nA/um at ss, so every falling edge on a plate or a large gate is slow, and a native nfet cannot be turned off as a pull-down.
- **Second design: a gate rail first.** A self-starting auxiliary doubler (6 pF a side, native input switches) makes a gate rail vh, level shifters on vh drive the plate pull-downs and the switches, and the ring and phase chains stay on VIN with forward-biased nfets (0.26 uA/um at ss against 18 nA/um without). Twelve variants were tried (rail precharge, max selectors, ring on the rail, split-input and series-pfet shifters, release isolation, header, ring capacitors, larger pull-ups). Best: release at 24.3 us and 0.98 V at tt; 0.632 V at ss and 0.754 V at ff after 100 us, without release (starter bench). At ss the plate pull-ups have only VIN of drive and the rail reaches 0.65 V rather than 2 VIN; at ff the ring runs at 5 to 6 MHz, the cell draws about 100 uA and the pin sags to 0.35 V. Released, it draws 150 nA from VOUT at ff against 100 nA budgeted.

## Whole circuit

The first whole-circuit sign-off run of the revised circuit (extracted pump core) gives 1.381 V and 47.2% at tt, 0.5 V, 10 uA, and misses most other rows. These are its failures, each still open.

- **Reset state collapses at ss, 0.36 V.** The controller leaves reset in 2S. 2S at ss, 0.36 V delivers less than the 10 uA load and the output domain's own current (the array alone gives at most 9.45 uA there), so the output falls from 1.25 V to below 0.7 V in about 14 us. The phases stop near 0.7 V, before the 8-clock debounce has reached 3S, and the output decays to 0 V (whole bench, ss, 0.36 and 0.375 V, and 3S held at 0.36 V).
- **ff collapses through its own clock.** At ff, 0.65 V the output settles at 0.860 V with the clock at 5.3 MHz and 76 uW drawn, against 2.86 MHz at most in the clock bench with the rail at 1.95 V. The ring's n-well is biased by leakage from VOUT; with VOUT low the n-well sits lower, the ring runs faster, the losses grow and VOUT falls further (whole bench, ff).
- **Low inputs at tt stay low.** At tt, 0.36 and 0.375 V the output sits near 0.78 to 0.84 V with the clock at 1.17 MHz, and 3S held at 0.36 V gives 0.785 V with the clock at 0.57 MHz. At 0.475 V the output was still moving (93 mV of drift over the window) when the run ended (whole bench, tt).

## Decoupling and benches

- **Varactor model diverged.** In the step bench at tt the kit's cap_var_lvt in cin stopped the run at 16.7 us with a log-cosh overflow inside the model's own charge expression, and "timestep too small". cin's accumulation capacitance is now a pfet with its gate on VIN over an n-well at vss (324 units of 50 x 10 um, 1.33 pF a unit at 0.36 V at tt), which runs through the same step (step bench, tt).
- **XSPICE models cut the truncation tolerance.** With the co-simulated controller present ngspice lowers trtol from 7 to 1, which took a whole-circuit run to 56 s a microsecond; `set xtrtol=7` keeps the analog default and brings it to 29 s (development runs of the whole bench, tt, 3 us).
- **Starter armed at the start of every whole-circuit run.** From initial conditions the starter's release divider tap started at 0 V, so its comparator armed the starter at once, which drew 100 uA at ff and slowed the run. The bench now starts the tap, the comparator output and the release line at their released levels (development runs of the whole bench, ff).

## Detector and controller

- **Shared bias put the hysteresis out of range.** With one PTAT bias for both comparators, 30 samples gave 4.7 mV at ss and 11.1 mV at ff, because the comparators' current-imbalance hysteresis roughly doubles from ss to ff. Half of the hysteresis now comes from divider segments (46.9 and 15.2 um) shorted by lo1 and lo2, with the comparators' hysteresis sink halved: 6.0 to 9.4 mV over 30 samples at tt, ss and ff (detector bench).
- **False operating point in the detector bench.** At ff, sample 4, the new divider switches settled with vin at 1.5 V. The bench now starts from uic (detector bench, ff).
- **ovskip raised skip at start-up.** skip followed VOUT up to 0.9 V while its comparator was unbiased. The inputs are swapped and skip goes through two inverters, so the unbiased state is low (ovskip bench).
- **ovskip slow and leaky.** 7.5 nA later stages gave 7 us of delay; they run at 15 nA now (1.0 to 1.6 us). Its output pfet at L = 0.35 um leaked about 0.3 uA at ff and is now W = 0.42 um, L = 1 um (ovskip bench).

- **Comparator trip lagged on slow ramps.** A cross-coupled load put 0.8 pF of gates on decision nodes biased at 7 nA, so the trip lagged by about 9 mV. A five-transistor front end keeps the large devices on the mirror's diode node (detector bench, tt).
- **Systematic offset at ff.** A single common-source second stage switched away from the mirror's balance point, giving -4.5 mV at ff. A pfet pair now compares the first-stage output with the mirror's balance node (detector bench, ff).
- **Ramp lag read as hysteresis.** A 0.25 V/ms ramp added about 5 mV of lag. The ramp now slows to 40 V/s around each threshold, and the hysteresis ratio went from 0.16 to 0.14 (detector bench, tt).
- **clkshift stuck, and still fails at ss.** A plain cross-coupled shifter stuck or drew 1.7 uA at tt, because a 4 um lvt nfet at 0.5 V barely beats a pfet at 1.5 V. Current-limited pull-ups on a PTAT bias fixed tt (141 nA), but it does not toggle at ss from 0.36 V.
- **Time reversal in the Icarus shim.** With 1 ps ticks, ngspice's rejected timesteps made the d_cosim shim report "time reversal", which voids a run. The controller now uses 10 ns ticks and the whole-circuit benches cap the timestep at 10 ns (whole bench, tt).

- **The controller's path lowercased.** ngspice lowercases the d_cosim path, so the plain-ngspice co-simulation test found no controller in a clone whose path had capitals, and every state read 0. The test now runs beside a lowercase link to the compiled controller (tests/rtl/cosim.sh in a clean clone).

## Benches

- **Whole-circuit runs started at 0 V.** With `uic`, an initial condition on VOUT alone did not hold, because the load capacitor sat behind the current-sense source. The load capacitor is now on VOUT, and every stage node, flying capacitor, tap filter and the source's compensation filter starts near its operating point (whole bench, tt).
- **Start-up flags of the detector.** With the tap filters starting at 0 V, the detector asked for 4S at first and the controller left 2S at 0.5 V. The taps now start at their operating point (whole bench, tt).

## Third pass on the corners

Each item below is one recorded attempt on the rows named; the runs are development runs through `signoff sim` unless a sign-off run is named.

### Clock chain at the fast corner (rows function_corners, vout_range, clock_ceiling_fast)

- **Cause of the ff collapse.** In the whole circuit at ff, 0.65 V, run fell while VOUT was still 1.2 to 1.6 V, the controller went back to reset, and reset selects the 4S source path. On that path at 0.65 V the ring ran at 5.2, 7.0, 8.5, 10.3 and 11.9 MHz with the rail at 1.95, 1.6, 1.3, 1.0 and 0.8 V, because ovc's shunt (MH, 40 um) cannot pull its gate above vosc. 3S at ff also reached 3.53 MHz with the rail at 1.0 V.
- **Fix.** A second shunt MH4 (lvt, 360 um) in parallel with MH, switched in by sel2 and sel1 only (MSH, MSH3), because in 2S its leakage at ff would beat the 2S feed. The whole circuit at ff, 0.65 V now gives 1.012 V at 2.73 MHz and 44 uW (was 0.860 V, 5.3 MHz, 76 uW); the clock bench, now run with the rail at the corner's level, 1.0 V and 0.8 V, gives at most 2.68 MHz at ff.
- **Rejected.** MQ's source on vin (the loop latched with vosc at 0 V); RA, MPL and MQ all on vin (MQ's leakage at ff held the shunt on, vosc 0 to 160 mV); MH at 160 um (reset state still 5.2 MHz at a 1.0 V rail); MH at 400 um always on (vosc below 100 mV in 2S at ff, phi1 stopped); RA at 4000 um (vosc 2 mV lower, 3S at 1.0 V still 3.40 MHz).
- **Missed phi1 cycles at ff were the integrator.** With 2 ns trapezoidal steps across sub-nanosecond ck edges at ff, ck overshot to 2.10 V and noc's skip latch flipped within one step while skip stayed low. Gear integration dropped none of the cycles that trapezoidal dropped on the same 40 us deck; the clock bench now uses gear. The whole-circuit benches still use trapezoidal steps; whether they lose cycles the same way was not run. Gear integration in the whole bench (ff, 0.5 V) stopped at 9.6 us with a time step too small on the controller's bridge outputs, so the whole benches stay on trapezoidal steps.
- **Open.** With the rail at 0.8 V the ss floors are about half (0.68, 0.55 and 0.67 MHz), because the level shifter passes only every second ring cycle there; the same short ck high time loses a boost in mismatch sample 6 at ss (phases_margin_slow). In 2S at 0.5 V with the rail at 1.0 V the tt clock is 1.29 MHz. The chain's output-rail current was not worked on (2.47 uA at tt, 8.71 uA at ff).

### Drive at low output (rows function_corners, vout_range, vout_held_3s)

- **Cause.** Every gate drive in the boosted cell scales with VOUT. In 4S at ss, 0.36 V with VOUT at 0.70 V the pull-up loses 60 to 100 mV (plates at 0.26 to 0.30 V against 0.36 V), the output pfet about 50 mV, the plate pull-down 20 to 35 mV and the switch nfet about 20 mV; VG sits at 0.96 V against 1.06 V. At tt the array bench's run stayed low at 0.70 V of VOUT (it rose at 0.768 V).
- **Attempts (array bench at ss, 0.36 V, 4S, delivered current at VOUT 0.70 V; 12.5 uA wanted).** Committed design 3.95 uA. pfet off level at VOUT/8 (CD 3 to 7 units): ss resistance 31.7 kOhm at 0.85 V, reverse current at ff 85 nA, kept. VG capacitors doubled: 6.2 uA. pfet 6 um with CP 18 units: rejected on energy (+19%). Off level VOUT/16 (CD 15): 6.6 uA, reverse current at ff about 111 nA, rejected. Switch nfet 2 um with CN 11 units: 7.4 uA. Doubler pfets 4 um at L = 0.5 um: 8.4 uA. Pull-up 4 um: 9.1 uA. VG capacitors tripled, MX 6 um: 9.8 uA. pfet 4.5 um, CP 15, pull-up 6 um: 10.6 uA, not adopted (ff reverse current and energy not run). runen's MPC at L = 20, 5, 2 and 1 um: run rises at 0.77, 0.65, 0.58 and 0.53 V at tt.
- **Result on schematics.** With pump_cell at MN 2 um, CN 11 units, CD 7 units and MU 4 um (nf 2), vgrail's capacitors tripled and runen's MPC at L = 2 um, 2S at 0.36 V delivers 18.8 uA at 0.75 V at ss and 4S 9.2 uA at 0.70 V; the whole circuit with the pump cell as schematic gives 1.225 V, still rising, at tt, 0.36 V, and 0.890 V in 4S at ss, 0.36 V after 80 us (it no longer collapses). The cell's energy rises to 0.213 pJ on the schematic (from 0.172) and its reverse current at ff to 97 nA.
- **Not taken.** These sizes change the drawn pump cell, which was not redrawn in this pass, and with the old drawn cell the new vgrail and runen change nothing (ss still decays to 0 V, tt 0.806 V), so the three schematics stay as they were. Redrawing the cell to these sizes is the next step; 4S at ss still stays short of 12.5 uA at 0.70 V, because every switch sits in weak inversion at 0.55 to 0.7 V of drive at 0 C. A gate drive above VOUT, or the clock at its 1.25 MHz floor in the whole circuit at ss (it runs at 0.72 MHz there), would close it.

### Starter, third design (rows step_settle, start_from_rest_slow)

- **Changes.** Each stage-2 native has its own inverter, so its gate swings from 0 to its own phase's stage-1 node (it conducted backwards between transfers when gated from that node); the transfer pfets are driven by inverters fed from the other phase's top node, so their off level sits above their outputs at ff; pump core 1.5 times larger (107 x 107 um flying capacitors) with the gate-rail doubler at 80 x 80 um; isolation pfets stacked at L = 1 um.
- **Result.** Starter bench: release at 20.8 us and 1.013 V at tt, 37.2 us and 0.879 V at ff, none at ss (0.843 V after 100 us, was 0.630 V); released it draws 87.5 nA from VOUT at ff. Step bench: tt releases at 34.7 us at 0.952 V and settles at 0.963 V, ss settles at 0.989 V without a release (the array joins once run rises), ff settles at 0.739 V with the pin sagging to 0.33 V under 117 uA. At ss, 0.36 V into a 100 kOhm stand-in for 10 uA it reaches 0.168 V after 100 us.
- **Rejected.** Ring fed through 150 to 500 kOhm (ff phase chain stuck, 0.24 to 0.30 V); RC-delay ring (ss 0.52 to 0.68 V, ff still 67 to 116 uA); well-bias resistor of 4 to 17 MOhm (ring still 4.7 MHz at ff); ring pfets on a forward-biased n-well (ring stopped at ff); smaller ring capacitors (ff 0.40 V at 8.5 MHz); nfet pull-ups gated by the other phase (0.51 V at ss); pull-ups three times wider (gate rail collapsed, 0.07 V at ss); gate rail as the higher of the doubler rail and VOUT (0.47 and 0.51 V at ss and ff); transfer pfets cross-coupled on the top nodes (ff released, ss 0.23 V); core doubled (ss 0.83 V, ff 0.49 to 0.76 V from pin sag).
- **Open.** At ss a two-stage pump of 15 pF at 1 MHz tops out near 0.8 V into this load even with ideal switches, and doubling f C makes ff worse through the pin.

### Whole bench start

- **Detector flags at start.** The comparators' inner nodes started at 0 V, so lo1 and lo2 read high for about 7 us at tt, 0.5 V, and the controller stepped to 3S and back, which took about 15 us to settle. The bench now starts the comparators decided as the input asks, and the controller in the configuration the detector picks once its reset is released (tests/rtl and the controller's co-simulation wrapper). Settling at tt, 0.5 V then takes about 10 us. The compensation filter of the source still starts at the rows' nominal input current, so the pin overshoots by about 30 mV for the first 2 us at 0.36 V.

### Controller power

- The routed controller takes 2.67 pJ a pump clock at tt, 1.8 V (flow bench), about 1.7 uW at tt, 0.5 V once scaled to the clock and the output rail, against the 0.5 uW the plan budgeted. The clock tree and the flops' own clock pins are about 95% of it.

### Model

- During development the chain's output and input currents were read with the wrong sign, which raised the model's output by 0.1 to 0.3 V; the characterisation now takes a source's current as positive into the block.

## Fourth pass

### Over-voltage skip on a fast output ramp (review run R23, row ovskip_trip)

- **Bench start.** The whole bench started ovskip's divider tap at 0 V while VOUT started near its operating point, and the tap recovers only over tens of microseconds, so ovskip could not trip during any whole-circuit run. The tap now starts at its divider ratio (0.1565 of VOUT).
- **Tap lag.** Even started right, the whole circuit at tt stepped from 0.37 to 0.65 V at 10 uA in 4S reached 2.16 V with 2.02 V on a boosted gate (development run). On a 0.1 V/us ramp from 1.0 to 2.1 V the tap lagged by about 12 mV and the comparator, at a few millivolts of overdrive, tripped only 3 to 8 us after the ramp reached 2.1 V at tt, ss and ff. Four tail currents (tails 4 times wider) alone did not move it. The top capacitor of the divider was raised from 10 x 10 to 13 x 13 um, so that the capacitive ratio exceeds the resistive one and the tap leads a fast ramp: the same ramp now trips at 1.88, 1.91 and 1.82 V (tt, ss, ff), and the slow-ramp trip of the ovskip bench moves from 1.93 V to 1.914, 1.916 and 1.908 V (tt, ss, ff). 12 x 12 um tripped at 1.98 V at tt and 15 x 15 um at 1.65 V.

### Level shifter with the output rail at 0.8 V at ss (rows phases_margin_slow, clock floors at 0.8 V)

- **Cause.** The shifter's two output stages use standard-threshold pfets (MP1 0.42/1 um, MP2 0.42/0.5 um), which have 0.8 V of gate drive at ss, 0 C. ck rose about 600 ns after node b and fell 550 ns after it, so ck stayed high for 943 ns of a 730 ns ring period (4S, 0.36 V); PR, gated by outb, held node a at the rail through the next input rise and the mirror skipped that cycle (ring 1.374 MHz, ck 0.644 MHz in a short chain deck of ovc, ring, lvlshift and noc).
- **Attempts (short chain deck, ss 4S and 3S at 0.36 V on a 0.8 V rail, rail current at tt and ff in 2S at 0.5 V).** MP1 and MP2 lvt: ck follows the ring (1.358 and 1.141 MHz), but the first stage's crowbar current lifts the chain to 3.62 and 13.8 uA (from 2.45 and 8.58). The same with 4, 2 and 1 MOhm of res_xhigh_po in MP1's source: ck follows the ring, rail current 2.50/8.77, 2.44/8.45 and 2.64/8.23 uA. With 2 MOhm the phases bench at ss gives a margin of 17.2 to 20.9 ns over ten samples (from -9.1 ns) and the clock bench 0.8 V floors of 1.36, 1.11 and 1.55 MHz at ss.
- **Not taken.** With every cycle passed, two faults that the shifter's halving had hidden appear: noc cannot run above about 2 MHz at ss on a 0.8 V rail (bst2 lost at ck periods of 450 ns and below, with about 250 ns needed a half period), while the ring reaches 2.2 to 2.74 MHz in the reset state there; and at ff the chain reaches 5.06 MHz (4.45 MHz on the 1.0 V rail) against the 3 MHz ceiling, met today only because the shifter divides. Five attempts on the reset state's duty (PB 0.84 and 0.42 um, ro and rob swapped, M2 4 um, first stage at L 0.35 um) each stopped a phase. The shifter stays as it was; a faster noc and a ceiling held by ovc on the low rails come first.

### Controller at 0.8 V (row controller_margin_0v8)

- **Bench.** The routed controller's longest register-to-register path (OpenSTA at ss_n40C_1v28 with the routed parasitics), both flops and their clock-tree branches are simulated as the kit's cell netlists at 0.8 V, ss, 0 C with a 3 MHz clock (ctl08 bench). The header's ss models reject pfet_01v8_hvt at W 0.42 um with L 0.5 and 0.6 um (negative Pclm and Dsub), so a path that holds such a cell runs on the kit's own ngspice library at that corner, which is about 30% slower on clkbuf_16 at 0.8 V.
- **Stock flow.** The 1 ns clock uncertainty also applied to hold, and the flow inserted 78 dlygate4sd3_1 hold buffers, each about 5 us at 0.8 V, ss, 0 C. The path (stable_count[0] through 8 delay cells and 7 gates to config_now[1]) captured only from 1.1 V (margin +213 ns; -205 ns at 1.0 V, -3911 ns at 0.9 V).
- **Hold uncertainty 0.1 ns, long-channel cells unused.** No delay cells; the path is 19.9 ns at the slow library and captures from 1.0 V (+245 ns; -40 ns at 0.9 V). Taken: flow rows hold (hold slack 0.383 and 0.106 ns at the slow and fast libraries), and the energy a clock rises from 2.67 to 2.90 pJ.
- **Open.** At 0.8 V the 167 ns clock pulse dies in the routed clock tree, because the cells' hvt pfets pull up far more slowly than their nfets pull down (a clkbuf_4 tree loses it too), and the path's logic alone takes 1.8 us there, so about 0.5 MHz at most. Holding the controller in reset below about 1.1 V, or dividing its clock, would be the fix; neither is built.

### Pump cell redrawn to the drive sizes (rows function_corners, vout_range, vout_held_3s, cell rows)

- **Redraw.** MN1/MN2 2 um, CN1/CN2 11 units, CD 7 units, MU1/MU2 4 um in two fingers, with vgrail's capacitors tripled and runen's MPC at L = 2 um and its buffers at L = 1 um, the schematic sizes of the drive attempts above. The 11-unit CN columns ran into the flying capacitors' straps (capm.11, capm.2b_a), so the flying capacitors moved up 4.1 um, and the deep n-well under MN grew for nwell.5a/7. Array sign-off passes (cell_ron_drawn 16.1 kOhm at tt).
- **Result (development runs, extracted core, 10 uA).** tt 0.36 V 0.992 V (was 0.915 V), tt 0.375 V 1.026 V, tt 0.5 V 1.377 V and 43.9%, ss 0.5 V 1.370 V and 29.1%, ff 0.36 V 1.110 V (was 0.821 V), ff 0.5 V 1.344 V and 28.5% (was 0.822 V and 20.8%), ff 0.65 V 1.795 V. At ff runen now releases at 0.8 V of VOUT on a slow ramp; the old one released only near 1.3 V, which is why run fell at ff with VOUT at 1.2 to 1.6 V. Cell rows: 22.7 kOhm at ss, 74.2 nA reverse at ff, 0.960 pJ at tt (was 0.899 pJ).
- **Still short at ss, 0.36 V.** 4S gives 0.757 V after 80 us and still falls (0.890 V with the schematic cell), 3S held 0.772 V, with the clock at 0.44 MHz. With the output rail at 0.75 V the drawn cell's resistance at ss is 95.2 kOhm against 36.5 kOhm on its schematic: its boosts are 30 to 60 mV short (extracted gn 24 fF, gp 26 fF), its low top plate refills only to 0.348 V of 0.360 V within the half period, and each plate rise draws about 0.7 pC from vin, 1.43 pC a period against 0.004 pC on the schematic. The cause of that charge was not found.
- **Fault.** The boost capacitors at 2 units now give 36.9 kOhm at ss, under the 37 kOhm limit, so the planted fault draws them at 1 unit (210 kOhm).

### Source steps and the light-load ramp (review runs R12, R23)

- **tt.** The step from 0.37 to 0.65 V at 10 uA in 4S peaks at 2.003 V with ovskip working (2.160 V before its capacitor change), over the 1.95 V limit by 53 mV; the overshoot is the phases already in flight while the comparator decides (about 1 us at 0.1 V/us). Not mended.
- **ff.** The same step, and the no-load ramp from 0.36 to 0.40 V, end with the output near 3.4 V: in the ramp VOUT rises 2.2 V in 0.3 us while the pin supplies 130 uA, and after the step it holds 3.39 V into 10 uA while 51 uA flows back into the source. No element of the bench can supply that energy, so the state is either a simulator fault or a path not understood; it was found in the last runs of this pass and is not explained.

## Fifth pass: start after a 0.45 V source step

### Settling read too early (rows step_settle, step_settle_typical)

- **Cause.** The step bench recorded 70 us and took the mean of its last 10 us as the settled output. At tt the output still rose by about 5 mV/us there, so t90 was read against about 1.29 V instead of the 1.36 to 1.37 V that it settles at. A 150 us record of the same deck at tt gives t90 = 53.7 us against 1.360 V (development run).
- **Fix.** The deck records 120 us, and the post refuses a record whose last 10 us mean moves by more than 0.5% against the 10 us before it.

### Slow start at tt (rows step_settle, step_settle_typical)

- **Cause.** The level shifter sets on the rise of the ring's ro and resets on the rise of rob, which was stage 1's output and so rises a sixth of a period after ro falls. With the shifter's own skew, ck stayed high for about 80% of the period with the output at 1.0 V (phi1 high 620 ns and phi2 120 ns of 790 ns) and about 70% at 1.36 V. Every cell then has one short half, and in 4S at 0.36 V, tt, 10 uA the array delivered 11.1 uA net at 1.02 V, where the array bench with symmetric phases gives 20 uA (probe runs of the whole bench with the output-domain currents split, development). 4S therefore rose from 1.0 V at about 10 mV/us, and it was reached only 36 us after the step, after two 8-clock debounces on a 0.5 to 0.7 MHz clock.
- **Attempt 1, not taken.** The controller stepped on two clocks after each step towards a request already debounced. 4S came at 30 us instead of 36.5 us, but from 0.94 V, where 4S rises more slowly than 3S, and the output reached 1.224 V only about 60 us after the step (80 us development record, tt).
- **Attempt 2, not taken.** The same with a debounce of 4 clocks: 4S at 28 us, 1.224 V reached about 55 us after the step (80 us development record, tt).
- **Attempt 3, taken.** rob now comes from its own inverter on ro (pfet 1.26 um, nfet 0.84 um), so the shifter's set and reset sit half a period apart plus a short inverter delay. phi2 is high for 170 ns (from 120 ns) at 1.1 V, and 4S at 0.36 V, tt, 10 uA gives 1.120 V at 1.345 MHz (from 1.023 V at 1.235 MHz). The step bench at tt gives t90 = 46.3 us against 1.368 V (drift +0.18%, 120 us record); with attempt 1 added, 46.9 us, so the controller stays as it was. phases_margin_slow at ss gives 17.0 to 20.1 ns over ten samples (was -9.1 to 20.0 ns), with the phases bench's rob input moved to match.
- **What the inverter broke, and its fix.** With every ring cycle passed, the clock bench at ff gives 3.31 MHz in the reset state (4S path at 0.65 V, 1.0 V rail) against the 3 MHz ceiling; the old shifter had held it at 2.68 MHz by merging cycles. MH4 at 720 and 1440 um (from 360) stopped the clock in 3S at 0.36 V at ff, and 1440 um also slowed 4S at 0.36 V at ff to 1.05 MHz and lowered the tt step's settled output to 1.313 V, so MH4 stays at 360 um. R4 at a length of 30 um (from 20 um) limits the reset-state feed instead: a point deck of the chain at ff, 0.65 V, 1.0 V rail gives 3.34, 2.65, 2.44 and 2.16 MHz for 20, 30, 40 and 60 um, and at ss, 4S, 0.36 V 1.46, 1.43 and 1.40 MHz for 20, 30 and 40 um. Taken at 30 um: the clock bench at ff gives 2.645 MHz at most (the reset state, 1.0 V rail) and a ratio of 1.77; at ss the 4S floor is 1.394 MHz and the ratio 1.98; the step bench at tt gives t90 = 43.9 us against 1.379 V (drift +0.40%); the whole bench gives 1.360 V at tt and 1.289 V at ff at 0.36 V in 4S. The whole bench at 0.5 V gives 28.2% at ss and 26.5% at ff, and 1.196 V in 2S held at 0.445 V at ff (the last three with R4 at 20 um, which the 2S path does not pass through). All development runs.
- **Open.** The shifter's own skew remains (ck high for about 73% of the period at 1.1 V). The ss and ff starts were not worked on in this pass beyond a starter attempt that was stopped before it gave any figure.
