Design review findings
======================

Findings R1 to R19 come from the review of the plan before design work, in which concrete cases were worked by hand, and S1 to S5 from a second reading of the plan and the specification. Each row gives the failing case, its severity, the fix taken in the design, the run that covers it and the result of that run now. A result names the run that produced it. "Not run" means exactly that.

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
     - Cells 3 to 12 are gated by run, a VOUT-domain level from runen that stays low until VOUT can hold the switch configuration.
     - step bench, pin voltage, input current and VOUT 10 us after the step
     - Miss. Step bench at tt, 10 us after the step: pin 0.444 V, 6.4 uA in, VOUT 0.099 V. The start cells do not charge their flying capacitors, and VOUT settles at 0.17 V (0.13 V at ff, 0.05 V at ss).
   * - R2
     - blocker
     - Reset gives 2S, which delivers about 0.9 V at 0.36 V and 10 uA, so a detector needing 0.95 V never lets the controller leave 2S.
     - Detector, swdrv and controller are designed to work from VOUT = 0.8 V at ss, 0 C, and the controller's bridges switch at 0.7 V.
     - whole circuit at ss, 0 C, 0.36 V, 10 uA from reset, outside CI
     - Miss, not reached. The whole-circuit runs at ss, 0.36 V of the sign-off run start from reset, but the ring does not start at ss, so the detector and controller at 0.8 V are not exercised.
   * - R3
     - major
     - Asking for the 2S source path in reset starves the ring while the 2S path's nfet lacks gate drive.
     - Reset keeps the 4S source path (a pfet that conducts at 0 V), and every select change is make-before-break.
     - step bench, vosc and lowest clock frequency between the first edge and t90
     - Partly shown. Step bench: the ring starts 0.83 us after the step at tt (0.39 us at ff, 6.8 us at ss) on the 4S path. vosc and the lowest clock before t90 are not printed, because the output never settles in range.
   * - R4
     - major
     - FORCE_MODE could select 4S at 0.65 V and put 2.6 V on 1.8 V devices.
     - A forced request is granted only with at most as many stages as the detector asks for.
     - controller directed test (force 4S with both flags low gives 2S)
     - Met. The directed Icarus test (tests/rtl) passes, with force 4S and both flags low giving 2S, and 0 failures.
   * - R5
     - major
     - At ss, the boundary-9 link and boundary-8 input switch have little or no overdrive with grounded p-wells and an n-well on VOUT.
     - Switch wells follow their own terminals, and the switches are sized within the fast-switching budget at VOUT = 1.0 V.
     - whole bench at ss, 0.36 V, config = 4, drops across both switches
     - Not measured. The ss whole runs at 0.36 V, config = 4, have no clock. At tt, 0.5 V in 2S the bench prints 4.9 mV across the link and 0.9 mV across the input switch.
   * - R6
     - major
     - Hysteresis lets 3S hold at 0.36 V and 2S at 0.445 V, and no row ran those states.
     - Clock budgets at each band bottom, and rows vout_held_3s and vout_held_2s through the force pins.
     - rows vout_held_3s and vout_held_2s at every corner
     - Miss. At tt, vout_held_3s collapses to 0 V and vout_held_2s gives 0.90 V (sign-off run); both are pending.
   * - R7
     - blocker
     - An lvt switch driven by the clock swing alone cannot serve both ss (too weak at 0.36 V) and ff (too leaky at Vgs = 0).
     - The plain cell is the first cut for the typical corner, and the pump_cell bench measures it against a candidate with more gate drive.
     - pump_cell bench, on resistance at ss, reverse current at ff, energy at tt
     - Run. pump_cell bench, plain against forward body bias: output resistance at ss 3489 and 2151 kOhm (the drivers do not switch), reverse current at ff, 0.5 V 620 and 2369 nA, energy at tt 0.63 and 1.20 pJ a period. Neither meets the slow and fast corners.
   * - R8
     - major
     - Low MIM capacitance at ss takes 20 pF drawn to 17.8 pF and removes the 4S margin.
     - Flying capacitors are 24 pF drawn, and the ss floors are budgeted at 21.4 pF.
     - rows function_corners and vout_range at ss, 0.36 V
     - Not reached. The ss rows have no clock in the sign-off run.
   * - R9
     - major
     - In the non-overlap gap both bottom plates are low and both pfets return charge from out.
     - Dead time is kept near 0.1 of the cell's switch time constant.
     - pump_cell bench, reverse charge in the gaps at tt and ff
     - Run. Gap charge of the plain cell 8.4 fC a period at tt and 223 fC at ff (pump_cell bench with 10 ns bench dead time). noc's own dead time is 22 ns at tt, twice the target.
   * - R10
     - minor
     - 300 pF of input decoupling gives about 100 mV of ripple in 4S at ss.
     - cin gives about 550 pF effective at 0.36 V.
     - whole bench ripple at ss, 0.36 V
     - Not run. No ss whole run has a clock.
   * - R11
     - minor
     - No-load power grows by about 5 uW per MHz, so 8 uW holds only below about 1.4 MHz.
     - The typical 2S clock is capped at 1.2 MHz and the fast-corner clock at 3 MHz.
     - row noload_power and the clock bench at tt
     - Met at tt after the 2S source feed went to 10 MOhm (see the no-load row in the README); the clock bench gives the tt 2S clock under 1.2 MHz.
   * - R12
     - minor
     - A light load at the top of the 4S band gives 1.975 V with the threshold at its upper tolerance.
     - The threshold is centred, and the case is measured.
     - input ramp through 0.38 V at ff with no load
     - Not run; listed in signoff/pending.
   * - R13
     - minor
     - The controller runs from 0.8 to 1.95 V, below every sky130_fd_sc_hd library.
     - The lowest supply is stated, and a kit flop is to be shown working at 0.8 V at ss, 0 C.
     - transistor bench of the kit flop at 0.8 V, ss, 0 C
     - Not run; listed in signoff/pending.
   * - R14
     - note
     - The plan gave the wrong reason for the hysteresis.
     - Hysteresis of 5 to 10 mV at the input, set by ripple and noise at the filtered taps.
     - detector bench falling thresholds
     - Met at the corners without mismatch: hysteresis 7.0 and 8.5 mV at tt, 5.2 and 6.3 mV at ss, 8.2 and 9.9 mV at ff (detector bench). Over 30 mismatch samples it spans 4.7 to 10.8 mV, slightly outside 5 to 10 mV.
   * - R15
     - blocker
     - A bootstrapped cell with small switches cannot start the pump at ss, 0 C from a 0.45 V source.
     - Applies only to a bootstrapped cell, which is not the first cut.
     - step bench at ss with a bootstrapped cell
     - Not run. No bootstrapped cell is built; the candidate measured is forward body bias.
   * - R16
     - blocker
     - Boost phases level-shifted from the VIN-domain phases trail the pump edges by 250 ns at ss.
     - Applies only to a bootstrapped cell.
     - pump_cell with its shifter at ss and ff
     - Not run, for the same reason.
   * - R17
     - major
     - Charge sharing into small bootstraps leaves too little drive, and 2S at 0.36 V collapses.
     - Applies only to a bootstrapped cell.
     - whole bench at ss, 0.36 V, config = 2, from 0.8 V
     - Not run, for the same reason.
   * - R18
     - major
     - With run tied to the controller's reset, a reset leaves only cells 1 and 2 pumping and the controller never returns.
     - run follows VOUT through runen, not the reset.
     - step bench with RST_N held low for 20 us
     - Miss. Step bench with RST_N held low for 20 us at tt gives the same result as R1, because the start cells fail before reset matters.
   * - R19
     - major
     - A restored pfet gate rests at Vgs = 0 and leaks 240 nA at ff.
     - Applies only to a bootstrapped cell.
     - pump_cell at ff, 70 C, 0.5 V
     - Not run. No bootstrapped cell is built.
   * - S1
     - major
     - At ss, 0 C and 0.36 V into 10 uA, the two start cells settle near 0.7 V, below the run threshold, so cells 3 to 12 never start. No row starts from rest at 0.36 V.
     - Not fixed in the first cut; the start path is sized with the corners.
     - start from rest at ss, 0.36 V, 10 uA
     - Not run; listed in signoff/pending (start_from_rest_slow). The start cells already fail from rest at tt.
   * - S2
     - major
     - After a brown-out in 4S or 3S, run falls, the controller has no clock and keeps its state, and cells 1 and 2 feed an idle cell 3.
     - run low holds the controller in reset, which gives 2S and the 4S source path.
     - dropout and recovery with RST_N high
     - Fixed in the controller: reset while run is low gives 2S and the 4S source path, covered by the directed Icarus test. The dropout run is listed in signoff/pending.
   * - S3
     - major
     - A 0.37 to 0.65 V input step in 4S at light load drives VOUT towards 2.4 V before the controller reacts.
     - A VOUT limiter that stops the phases above about 1.9 V is needed.
     - 0.37 to 0.65 V input step at light load
     - Not built; listed in signoff/pending (vout_limiter).
   * - S4
     - major
     - The controller must work from 0.9 V to leave 2S, but its timing is checked only at the 1.28 V library.
     - Routed critical paths are to be simulated as transistors at ss, 0 C, 0.8 V.
     - transistor run of the routed controller's paths
     - Not built; listed in signoff/pending (controller_at_0v8).
   * - S5
     - major
     - A clock bench that runs only band ends misses a frequency peak inside a band.
     - The clock bench sweeps every band in steps of 20 mV or less, ends included.
     - clock bench, row clock_ratio
     - Fixed. The clock bench sweeps every band in steps of at most 20 mV, ends included, and its post script refuses a coarser sweep (tested). clock_ratio at tt is 2.0.
