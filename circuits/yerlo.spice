* yerlo top level
.subckt yerlo vin vout vss vref rst_n force_en force_mode0 force_mode1
xcin vin vss cin

* bias for the output domain, starter from rest, over-voltage skip
xbias vbp vbn vout vss bias
xstarter vin vout vref vbp vss starter
xskip vout vref skip vbp vss ovskip

* clock chain: oscillator on the input, phases on the output rail
xclock vin vout vref sel0 sel1 sel2 skip phi1 phi2 bst1 bst2 ck vss clockgen

* pump array with its switch drivers, gate rail and run enable
xarray vin vout phi1 phi2 bst1 bst2 split0 split1 split2 split3 run vss array

* input detector on vout
xdetector vin vref lo1 lo2 vbp vout vss detector

* controller, co-simulated, clocked by the lifted ring clock and held in reset while run is low
xcontroller ck rst_n run lo1 lo2 force_en force_mode0 force_mode1
+ split0 split1 split2 split3 cmd_sel0 cmd_sel1 cmd_sel2 vss controller

* source selects restored to vout levels
xseldrv0 cmd_sel0 sel0 sel0_b vout vss swdrv
xseldrv1 cmd_sel1 sel1 sel1_b vout vss swdrv
xseldrv2 cmd_sel2 sel2 sel2_b vout vss swdrv
.ends
