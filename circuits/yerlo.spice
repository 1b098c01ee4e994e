* yerlo top level
.subckt yerlo vin vout vss vref rst_n force_en force_mode0 force_mode1
xcin vin vss cin

* clock chain on vin, source selects from the controller
xclock vin vout sel0 sel1 sel2 phi1 phi2 ck vss clockgen

* pump array, its switch drivers and run enable on vout
xarray vin vout phi1 phi2 split0 split1 split2 split3 run vss array

* input detector on vout
xdetector vin vref lo1 lo2 vout vss detector

* controller clock, vin to vout levels
xclkshift ck clk vin vout vss clkshift

* controller, co-simulated, held in reset while run is low
xcontroller clk rst_n run lo1 lo2 force_en force_mode0 force_mode1
+ split0 split1 split2 split3 cmd_sel0 cmd_sel1 cmd_sel2 vss controller

* source selects restored to vout levels
xseldrv0 cmd_sel0 sel0 sel0_b vout vss swdrv
xseldrv1 cmd_sel1 sel1 sel1_b vout vss swdrv
xseldrv2 cmd_sel2 sel2 sel2_b vout vss swdrv
.ends
