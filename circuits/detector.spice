* input detector: lo1 and lo2 are high while the input is below 0.38 V and 0.47 V
.subckt detector vin vref lo1 lo2 vbp vout vss
xdivider vin tap_low tap_high lo1 lo2 vss divider
xlow vref tap_low lo1 vbp vout vss comparator
xhigh vref tap_high lo2 vbp vout vss comparator
.ends detector
