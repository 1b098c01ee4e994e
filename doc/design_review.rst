Design review findings
======================

Findings R1 to R19 come from the review of the plan before design work, R20 to R24 from the review of the revision that takes gate drive from VOUT, and S1 to S5 from a second reading of the plan and the specification. Each row gives the failing case, its severity, the fix taken in the design, the run that covers it and the result of that run. A result names the run that produced it: the sign-off run is `signoff run signoff/yerlo.toml` of this revision, development runs are `signoff sim` runs of one bench, named in doc/failures.md. "Not run" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 17 15

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - result
   * - R1
     - blocker
     - With every switch driver at 0 V, cells 3 to 12 pump from VOUT into VOUT and draw about 180 uA, so the pin sags and VOUT stalls near 0.6 V.
     - Cells 3 to 12 are gated by run, a VOUT-domain level from runen that follows VOUT; run low holds both plates low and the boosts off.
     - step bench, pin voltage, input current and VOUT 10 us after the step
     - Step bench at tt (development run on the schematic core): 10 us after the step the pin is at 0.393 V with 61.8 uA in, all of it the starter's, and VOUT at 0.79 V; run rises near 0.78 V and the array then pumps. See step_settle for the rest of the start.
   * - R2
     - blocker
     - Reset gives 2S, which delivers about 0.9 V at 0.36 V and 10 uA, so a detector needing 0.95 V never lets the controller leave 2S.
     - Detector, switch drivers, level shifter, noc and controller work from VOUT = 0.8 V at ss, 0 C; the boosted cell and VG make 2S stronger at low VOUT.
     - whole circuit at ss, 0 C, 0.36 V, 10 uA from reset
     - Miss. The whole bench at ss, 0.36 V starts from reset in the sign-off run: 2S there delivers less than the load and the output domain, the output decays below 0.7 V before the debounce reaches 3S, and the clock stops (function_corners in signoff/pending). The array alone in 2S at ss, 0.36 V delivers at most 9.45 uA (array bench). Third pass: with the pump cell resized on its schematic (switch nfet 2 um, boost capacitors of 11 units, off-level capacitor of 7 units, pull-up 4 um) and vgrail and runen resized, the whole circuit at ss, 0.36 V no longer collapses and settles at 0.890 V in 4S after 80 us (development run, pump cell as schematic); with the drawn cell redrawn to those sizes the whole circuit (extracted core, started in the configuration the detector picks) gives 0.823 V at ss, 0.36 V in the main-tree sign-off run, and 0.757 V after 80 us, still falling, in a longer development run, because the drawn cell loses about three times its schematic's resistance at low output (doc/failures.md, 'Pump cell redrawn'). The run from reset was not repeated on the redrawn cell.
   * - R3
     - major
     - Asking for the 2S source path in reset starves the ring while the 2S path's nfet lacks gate drive.
     - Reset keeps the 4S source path; every select change is make-before-break; the chain starts as VOUT ramps with sel2 at the rail.
     - clockgen_start bench, output rail at the first boost pulse (row clock_start)
     - Met in the clock chain's development runs: first boost at VOUT 0.70 V at ss, 0.56 V at tt, 0.41 V at ff. The sign-off run judges clock_start.
   * - R4
     - major
     - FORCE_MODE could select 4S at 0.65 V and put 2.6 V on 1.8 V devices.
     - A forced request is granted only with at most as many stages as the detector asks for.
     - controller directed test (force 4S with both flags low gives 2S)
     - Met. The directed Icarus test (tests/rtl) passes, with 0 failures. The logic bench also compares every clock with a reference model over twelve random sequences that include force requests (row logic_bench).
   * - R5
     - major
     - At ss, the boundary-9 link and boundary-8 input switch have little or no overdrive with grounded p-wells and an n-well on VOUT.
     - Switch wells follow their own terminals, and sw_in takes its gate from VG (VIN + about 1 V).
     - whole bench at ss, 0.36 V in 4S, drops across both switches
     - Not reached at ss: the ss whole runs collapse in 2S before 4S (R2). At tt, 0.5 V in 2S the sign-off run prints the drops of the extracted core (drop_link9_mv, drop_in8_mv in the report); a development run gave 6.9 and 1.2 mV.
   * - R6
     - major
     - Hysteresis lets 3S hold at 0.36 V and 2S at 0.445 V, and no row ran those states.
     - Clock floors at each band bottom (project rows clock_floor_3s and clock_floor_2s) and the locked rows vout_held_3s and vout_held_2s through the force pins.
     - rows vout_held_3s and vout_held_2s at every corner
     - See the sign-off run (README results table); the array alone gives 1.175 V in 3S at ss, 0.36 V and 1.178 V in 2S at ss, 0.445 V at 10 uA (array bench).
   * - R7
     - blocker
     - An lvt switch driven by the clock swing alone cannot serve both ss (too weak at 0.36 V) and ff (too leaky at Vgs = 0).
     - The charge-transfer switches are boosted from the VOUT-domain phases, their off levels sit above out, and the plain and forward-body-bias cells are rejected.
     - pump_cell bench: output resistance at ss, 0 C, 0.36 V, reverse current at ff, energy at tt
     - Met on resistance and reverse current, missed on energy. Extracted boosted cell as redrawn (MN 2 um, CN 11 units, CD 7 units, MU 4 um): 22.7 kOhm at ss (row cell_ron_slow, 37 kOhm), 74.2 nA back at ff, 0.5 V, 1 MHz (cell_reverse_fast, 100 nA), 0.960 pJ a period at tt (cell_energy_typical, 0.36 pJ, pending), main-tree sign-off run after the redraw. The plain cell gave 5711 kOhm at ss.
   * - R8
     - major
     - Low MIM capacitance at ss takes 20 pF drawn to 17.8 pF and removes the 4S margin.
     - Flying capacitors are 24 pF drawn (18 units of 22.2 x 30 um each), and the ss floors are budgeted at 21.4 pF.
     - rows function_corners and vout_range at ss, 0.36 V
     - The array alone in 4S at ss, 0.36 V, 10 uA gives 1.376 V against the 1.30 V floor (array bench). The whole circuit does not reach 4S at ss (R2).
   * - R9
     - major
     - In the non-overlap gap both bottom plates are low and both pfets return charge from out.
     - Boosted switches conduct only while their boost is high, and the boosts fall before the plates move.
     - pump_cell bench, charge back per edge at tt and ff
     - Extracted cell: 8.9 fC per edge at tt and 15.1 fC at ff, 0.5 V (development runs of the pump_cell bench; the sign-off run prints edge_charge_fc).
   * - R10
     - minor
     - 300 pF of input decoupling gives about 100 mV of ripple in 4S at ss.
     - cin gives about 565 pF at 0.36 V (135 pF of MIM over a pfet accumulation capacitor).
     - whole bench ripple at ss, 0.36 V
     - Not measured: the ss whole runs at 0.36 V lose their clock (R2).
   * - R11
     - minor
     - No-load power grows by about 5 uW per MHz, so 8 uW holds only below about 1.4 MHz.
     - The typical 2S clock is capped at 1.2 MHz (row clock_ceiling_typical) and the fast-corner clock at 3 MHz (clock_ceiling_fast).
     - clock bench at tt and ff, row noload_power
     - Clock ceilings met in the clock chain's development runs (1.114 MHz at tt, 2.86 MHz at ff); noload_power is missed (pending), because the drawn cell's energy is 2.5 times its budget.
   * - R12
     - minor
     - A light load at the top of the 4S band gives 1.975 V with the threshold at its upper tolerance.
     - Thresholds are centred (0.375 to 0.388 V over 30 samples), and ovskip stops the phases above 1.93 V.
     - input ramp through 0.38 V at ff with no load (`make light_ff`)
     - Miss: the output sits at 1.28 V in 4S at 0.38 V, then rises to 3.46 V within about 0.3 us at 17.2 us while the pin supplies only 130 uA, which cannot charge 100 pF that fast; ovskip trips, lo1 falls and the output settles at 1.37 V in 3S (development run). The jump takes energy that no source in the bench supplies, so it is either a simulator fault or an unmodelled path; it is not explained yet, and threshold_light_load_ff stays in signoff/pending.
   * - R13
     - minor
     - The controller runs from 0.8 to 1.95 V, below every sky130_fd_sc_hd library.
     - The lowest supply is stated, and the kit flop is to be shown working at 0.8 V at ss, 0 C.
     - transistor bench of the kit flop at 0.8 V, ss, 0 C
     - Not run; listed in signoff/pending (controller_at_0v8). The controller now goes through the stock flow with no negative slack at ss_n40C_1v28 and ff_n40C_1v95 (flow bench); the transistor run at 0.8 V is still not built.
   * - R14
     - note
     - The plan gave the wrong reason for the hysteresis.
     - Hysteresis of 5 to 10 mV at the input, half from divider segments shorted by lo1 and lo2, half from the comparator.
     - detector bench, falling thresholds over 30 samples
     - Met: 6.0 to 9.4 mV over 30 samples at tt, ss and ff (detector bench, development run); the sign-off run repeats the 30 samples.
   * - R15
     - blocker
     - A boosted cell with small switches cannot start the pump at ss, 0 C from a 0.45 V source.
     - A separate starter (own ring, gate rail, two pump stages) lifts VOUT; it releases near 0.98 V and re-arms 0.2 V lower.
     - step bench at ss, VOUT and starter current 10 us after the step; starter released current at ff
     - Miss. The starter releases at tt (24.3 us) but stalls near 0.63 V at ss and 0.75 V at ff (starter bench, two designs in doc/failures.md); released it draws 150 nA from VOUT at ff (starter_idle bench). Third design: releases at tt (20.8 us) and ff (37.2 us) on the starter bench, not at ss (0.843 V after 100 us); released it draws 87.5 nA from VOUT at ff (doc/failures.md).
   * - R16
     - blocker
     - Boost phases level-shifted from the VIN-domain phases trail the pump edges by 250 ns at ss.
     - The phases are made on VOUT after the level shifter, and noc closes each edge on the sensed turn-off of the other line.
     - phases and clock benches, gap and boost margin at 10 and 90% of the rail
     - Met at the sign-off corners in the chain's development runs (gap 7.5 to 19.5 ns, margin 7.1 to 18.7 ns); with rob from its own inverter (R25) the ten mismatch samples at ss give a margin of 17.0 to 20.1 ns with the rail at 0.8 V (phases bench, development run); missed at the ff, 70 C, 0.36 V crossing (-4.6 ns, doc/crossings.md, run before that change).
   * - R17
     - major
     - Charge sharing into small bootstraps leaves too little drive, and 2S at 0.36 V collapses.
     - Boost capacitors of 6 and 10 MIM units, sized against the extracted gate nodes with their wiring.
     - pump_cell bench on the extraction at ss; whole bench at ss, 0.36 V in 2S
     - Drive on the redrawn extracted cell at ss: 0.89 V above in on the nfets and 0.75 V below out on the pfets, 22.7 kOhm (pump_cell bench, main-tree sign-off run). The whole circuit at ss, 0.36 V no longer collapses but gives 0.823 V (R2).
   * - R18
     - major
     - With run tied to the controller's reset, a reset leaves only cells 1 and 2 pumping and the controller never returns.
     - run follows VOUT through runen, not the reset, and also gates the boosts.
     - step bench with RST_N held low for 20 us
     - Not run with the new circuit.
   * - R19
     - major
     - A restored pfet gate rests at Vgs = 0 and leaks 240 nA at ff.
     - Each pfet's off level is made in the cell about 0.25 VOUT above its out from its own boost phase.
     - pump_cell bench at ff, 0.5 V, reverse current while pumping
     - Met: 74.2 nA back at ff, 1 MHz on the redrawn extraction (row cell_reverse_fast, main-tree sign-off run); the off level at CD 7 units was not reread on its own.
   * - R20
     - blocker
     - The ring on vosc also drives a level shifter, so at ss it gives 0.6 to 0.8 MHz, and a ring sped up everywhere puts ff near 12 MHz.
     - ovc tracks process (vosc 0.1 to 0.17 V lower at ff than at ss), and the ring has three stages on a fixed p-well bias.
     - clock bench at both ends of each band at ss, tt and ff
     - Met in the chain's development runs: band bottoms at ss 1.40, 1.34 and 1.44 MHz (4S, 3S, 2S), tt 2S at 0.5 V 1.114 MHz, ff highest 2.86 MHz; the sign-off run judges the clock rows. Third pass: the reset state at ff (4S source path at 0.65 V) ran at 5.2 to 11.9 MHz as the rail fell; a switched second shunt in ovc holds it at 2.68 MHz at most, and the whole circuit at ff, 0.65 V rose from 0.860 to 1.012 V (development run). With the rail at 0.8 V the ss floors are about half, because the level shifter passes every second ring cycle.
   * - R21
     - blocker
     - Pull-ups and sw_in gated from VOUT have only VOUT - VIN of drive, so the plates clip in reset at ss.
     - Pull-ups and sw_in take their gates from VG, about VIN + min(VOUT, 1.1 V), made by vgrail.
     - array bench at ss, 0.36 V, 2S, VOUT stepped 0.75 to 1.05 V
     - Plates at 0.327, 0.360, 0.360 and 0.363 V and 8.72, 9.45, 7.03 and -0.11 uA delivered at 0.75, 0.85, 0.95 and 1.05 V (array bench, development run): the plates swing fully from 0.85 V up, but 2S at 0.36 V does not deliver 10 uA.
   * - R22
     - major
     - A pfet gate on a coupling capacitor rests at Vgs = 0 at ff, and a clock-stopped bench hides the leak.
     - The off level is made per cell; the pump_cell bench reads the reverse current at the held output while pumping, in the windows where both boosts are low.
     - pump_cell bench at ff, 0.5 V, 1 and 3 MHz
     - 74.2 nA at 1 MHz on the redrawn extraction (row cell_reverse_fast); at 3 MHz the figure reads -80.3 nA, because the transfer is not finished when the boost falls, so it is printed and not judged.
   * - R23
     - major
     - A source step from 0.37 to 0.65 V in 4S drives VOUT past 1.95 V for about 10 us.
     - ovskip stops the phases while VOUT is above 1.93 V.
     - whole bench at tt and ff, source stepped 0.37 to 0.65 V and 0.44 to 0.65 V, highest VOUT and boosted gate drive
     - ovskip trips at 1.914, 1.916 and 1.908 V rising at tt, ss and ff (ovskip bench). The whole bench had started ovskip's divider tap at 0 V, so ovskip never tripped in a whole run; with the tap started at its ratio and the divider's top capacitor over-compensated, the step from 0.37 V at 10 uA peaks at 2.003 V at tt (2.160 V before the capacitor change), with at most 1.885 V on a boosted gate (`make limiter_37_load_tt`, development run). At ff the same step ends at 3.39 V with current flowing back into the source, held by a path that no source in the bench supplies (`make limiter_37_load_ff`); as for R12 it is not explained yet. The 0.44 V steps and the 150 kOhm loads were not run. vout_limiter stays in signoff/pending.
   * - R24
     - major
     - With the ring's p-wells on vosc, the frequency changes fourfold in about 40 mV.
     - The ring's p-wells sit on VREF (0.30 V).
     - clock bench at each corner, vosc spread and f_ratio
     - vosc spread 32.8, 33.7 and 53.0 mV and f_ratio 1.61, 1.97 and 3.03 at ss, tt and ff (clock bench, development runs); the ff spread is over the 40 mV budget while f_ratio holds.
   * - R25
     - major
     - Start at tt after a 0.45 V step: t90 53.7 us, ck high 80% of a period.
     - rob from its own inverter; R4 30 um holds the ff ceiling.
     - step_settle_typical
     - 43.9 us (development run).
   * - S1
     - major
     - At ss, 0 C and 0.36 V into 10 uA nothing starts from rest.
     - The starter is the start path.
     - start from rest at ss, 0.36 V, 10 uA
     - Miss: the starter reaches 0.1 V after 100 us there (starter bench); listed in signoff/pending (start_from_rest_slow).
   * - S2
     - major
     - After a brown-out in 4S or 3S, run falls, the controller has no clock and keeps its state.
     - run low holds the controller in reset, which gives 2S and the 4S source path.
     - dropout and recovery with RST_N high
     - Fixed in the controller and covered by the directed Icarus test. Whole circuit at 0.5 V into 150 kOhm, the source dipped to 0.1 V for 20 us with RST_N high (`make brownout_tt`, `brownout_ss`, `brownout_ff`, development runs): the output falls to 0.312, 0.115 and 0.212 V and recovers to 1.395, 1.495 (still rising at 100 us) and 1.343 V at tt, ss and ff.
   * - S3
     - major
     - A 0.37 to 0.65 V input step in 4S at light load drives VOUT towards 2.4 V.
     - ovskip (R23).
     - source step at light load
     - See R23.
   * - S4
     - major
     - The controller must work from 0.9 V to leave 2S, but its timing is checked only at the 1.28 V library.
     - Routed critical paths are to be simulated as transistors at ss, 0 C, 0.8 V.
     - transistor run of the routed controller's paths
     - Miss: at 0.8 V, ss, 0 C the 3 MHz clock pulse dies in the routed clock tree, so the ctl08 bench gives no figure; at 1.0 V it captures with 244.6 ns of margin (ctl08 bench, development runs). Row controller_margin_0v8 stays in signoff/pending.
   * - S5
     - major
     - A clock bench that runs only band ends misses a frequency peak inside a band.
     - The clock bench sweeps every band in steps of 20 mV or less, ends included, and refuses a coarser sweep.
     - clock bench, row clock_ratio
     - Fixed; see R20 and R24 for the figures.
