Yerlo detector thresholds, slow input ramp up and down
.param vdd=0.5 vout_rail=1.5
.param tstart=40u fast=500 slow=40
.param v0=0.345 v1=0.352 v2=0.398 v3=0.442 v4=0.488 v5=0.495
.param t1={tstart+(v1-v0)/fast} t2={t1+(v2-v1)/slow} t3={t2+(v3-v2)/fast}
.param t4={t3+(v4-v3)/slow} t5={t4+(v5-v4)/fast}
.param t6={t5+(v5-v4)/fast} t7={t6+(v4-v3)/slow} t8={t7+(v3-v2)/fast}
.param t9={t8+(v2-v1)/slow} t10={t9+(v1-v0)/fast}

.include $ROOT/circuits/detector.spice

* rail comes up from zero so that the bias and both comparators show their start-up
vrail rail 0 pwl(0 0 10u {vout_rail})
rrail rail vout 10

* slow through the threshold windows, fast between them
vsrc src 0 pwl(0 {v0} {tstart} {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5}
+ {t6} {v4} {t7} {v3} {t8} {v2} {t9} {v1} {t10} {v0})
rsrc src vin 1k
vvref refsrc 0 0.30
rref refsrc vref 10k
xbias vbp vbn vout 0 bias
xdut vin vref lo1 lo2 vbp vout 0 detector

* controller input bridges
clo1 lo1 0 5f
clo2 lo2 0 5f

* start from zero: with the switched divider the operating point can settle with vin near 1.5 V
.tran 1u {t10} 0 1u uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(vin) v(lo1) v(lo2) v(vout)
.endc
.end
