Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. Findings R1 to R19 come from that review, and S1 to S5 from a second reading of the plan and the specification. Each row gives the failing case, its severity, the fix taken in the design, the run that covers it and the result of that run now. A result names the run that produced it. "Not run" means exactly that.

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
     - RESULT_R1
   * - R2
     - blocker
     - Reset gives 2S, which delivers about 0.9 V at 0.36 V and 10 uA, so a detector needing 0.95 V never lets the controller leave 2S.
     - Detector, swdrv and controller are designed to work from VOUT = 0.8 V at ss, 0 C, and the controller's bridges switch at 0.7 V.
     - whole circuit at ss, 0 C, 0.36 V, 10 uA from reset, outside CI
     - RESULT_R2
   * - R3
     - major
     - Asking for the 2S source path in reset starves the ring while the 2S path's nfet lacks gate drive.
     - Reset keeps the 4S source path (a pfet that conducts at 0 V), and every select change is make-before-break.
     - step bench, vosc and lowest clock frequency between the first edge and t90
     - RESULT_R3
   * - R4
     - major
     - FORCE_MODE could select 4S at 0.65 V and put 2.6 V on 1.8 V devices.
     - A forced request is granted only with at most as many stages as the detector asks for.
     - controller directed test (force 4S with both flags low gives 2S)
     - RESULT_R4
   * - R5
     - major
     - At ss, the boundary-9 link and boundary-8 input switch have little or no overdrive with grounded p-wells and an n-well on VOUT.
     - Switch wells follow their own terminals, and the switches are sized within the fast-switching budget at VOUT = 1.0 V.
     - whole bench at ss, 0.36 V, config = 4, drops across both switches
     - RESULT_R5
   * - R6
     - major
     - Hysteresis lets 3S hold at 0.36 V and 2S at 0.445 V, and no row ran those states.
     - Clock budgets at each band bottom, and rows vout_held_3s and vout_held_2s through the force pins.
     - rows vout_held_3s and vout_held_2s at every corner
     - RESULT_R6
   * - R7
     - blocker
     - An lvt switch driven by the clock swing alone cannot serve both ss (too weak at 0.36 V) and ff (too leaky at Vgs = 0).
     - The plain cell is the first cut for the typical corner, and the pump_cell bench measures it against a candidate with more gate drive.
     - pump_cell bench, on resistance at ss, reverse current at ff, energy at tt
     - RESULT_R7
   * - R8
     - major
     - Low MIM capacitance at ss takes 20 pF drawn to 17.8 pF and removes the 4S margin.
     - Flying capacitors are 24 pF drawn, and the ss floors are budgeted at 21.4 pF.
     - rows function_corners and vout_range at ss, 0.36 V
     - RESULT_R8
   * - R9
     - major
     - In the non-overlap gap both bottom plates are low and both pfets return charge from out.
     - Dead time is kept near 0.1 of the cell's switch time constant.
     - pump_cell bench, reverse charge in the gaps at tt and ff
     - RESULT_R9
   * - R10
     - minor
     - 300 pF of input decoupling gives about 100 mV of ripple in 4S at ss.
     - cin gives about 550 pF effective at 0.36 V.
     - whole bench ripple at ss, 0.36 V
     - RESULT_R10
   * - R11
     - minor
     - No-load power grows by about 5 uW per MHz, so 8 uW holds only below about 1.4 MHz.
     - The typical 2S clock is capped at 1.2 MHz and the fast-corner clock at 3 MHz.
     - row noload_power and the clock bench at tt
     - RESULT_R11
   * - R12
     - minor
     - A light load at the top of the 4S band gives 1.975 V with the threshold at its upper tolerance.
     - The threshold is centred, and the case is measured.
     - input ramp through 0.38 V at ff with no load
     - RESULT_R12
   * - R13
     - minor
     - The controller runs from 0.8 to 1.95 V, below every sky130_fd_sc_hd library.
     - The lowest supply is stated, and a kit flop is to be shown working at 0.8 V at ss, 0 C.
     - transistor bench of the kit flop at 0.8 V, ss, 0 C
     - RESULT_R13
   * - R14
     - note
     - The plan gave the wrong reason for the hysteresis.
     - Hysteresis of 5 to 10 mV at the input, set by ripple and noise at the filtered taps.
     - detector bench falling thresholds
     - RESULT_R14
   * - R15
     - blocker
     - A bootstrapped cell with small switches cannot start the pump at ss, 0 C from a 0.45 V source.
     - Applies only to a bootstrapped cell, which is not the first cut.
     - step bench at ss with a bootstrapped cell
     - RESULT_R15
   * - R16
     - blocker
     - Boost phases level-shifted from the VIN-domain phases trail the pump edges by 250 ns at ss.
     - Applies only to a bootstrapped cell.
     - pump_cell with its shifter at ss and ff
     - RESULT_R16
   * - R17
     - major
     - Charge sharing into small bootstraps leaves too little drive, and 2S at 0.36 V collapses.
     - Applies only to a bootstrapped cell.
     - whole bench at ss, 0.36 V, config = 2, from 0.8 V
     - RESULT_R17
   * - R18
     - major
     - With run tied to the controller's reset, a reset leaves only cells 1 and 2 pumping and the controller never returns.
     - run follows VOUT through runen, not the reset.
     - step bench with RST_N held low for 20 us
     - RESULT_R18
   * - R19
     - major
     - A restored pfet gate rests at Vgs = 0 and leaks 240 nA at ff.
     - Applies only to a bootstrapped cell.
     - pump_cell at ff, 70 C, 0.5 V
     - RESULT_R19
   * - S1
     - major
     - At ss, 0 C and 0.36 V into 10 uA, the two start cells settle near 0.7 V, below the run threshold, so cells 3 to 12 never start. No row starts from rest at 0.36 V.
     - Not fixed in the first cut; the start path is sized with the corners.
     - start from rest at ss, 0.36 V, 10 uA
     - RESULT_S1
   * - S2
     - major
     - After a brown-out in 4S or 3S, run falls, the controller has no clock and keeps its state, and cells 1 and 2 feed an idle cell 3.
     - run low holds the controller in reset, which gives 2S and the 4S source path.
     - dropout and recovery with RST_N high
     - RESULT_S2
   * - S3
     - major
     - A 0.37 to 0.65 V input step in 4S at light load drives VOUT towards 2.4 V before the controller reacts.
     - A VOUT limiter that stops the phases above about 1.9 V is needed.
     - 0.37 to 0.65 V input step at light load
     - RESULT_S3
   * - S4
     - major
     - The controller must work from 0.9 V to leave 2S, but its timing is checked only at the 1.28 V library.
     - Routed critical paths are to be simulated as transistors at ss, 0 C, 0.8 V.
     - transistor run of the routed controller's paths
     - RESULT_S4
   * - S5
     - major
     - A clock bench that runs only band ends misses a frequency peak inside a band.
     - The clock bench sweeps every band in steps of 20 mV or less, ends included.
     - clock bench, row clock_ratio
     - RESULT_S5
