Yerlo over-voltage skip, slow output ramp through 1.9 V and fast edges
.param vdd=0.5 vout_rail=1.5
.param vlow=1.75 vhigh=2.0 slow=2e3 fast=0.25e6 vhold={min(vout_rail, 1.8)}
.param t1=20u t2=60u t3={t2+(vlow-vhold)/50e3} t4={t3+(vhigh-vlow)/slow}
.param t5={t4+(vhigh-vlow)/slow} t6={t5+20u} t7={t6+(vhigh-vlow)/fast}
.param t8={t7+20u} t9={t8+(vhigh-vlow)/fast} t10={t9+20u}

* output rail from zero, held at the corner's rail or below the trip, then through the trip both ways
vrail rail 0 pwl(0 0 {t1} {vhold} {t2} {vhold} {t3} {vlow} {t4} {vhigh} {t5} {vlow}
+ {t6} {vlow} {t7} {vhigh} {t8} {vhigh} {t9} {vlow} {t10} {vlow})
rrail rail vout 10
cout vout 0 100p

vvref refsrc 0 0.30
rref refsrc vref 10k

* separate feeds to read the block's and the bias cell's current
vskip vout vout_skip 0
vbias vout vout_bias 0
xbias vbp vbn vout_bias 0 bias
xdut vout_skip vref skip vbp 0 ovskip

* skip input of the non-overlap generator
xloadp skipb skip vout vout sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn skipb skip 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire skip 0 5f

.tran 0.1u {t10} 0 0.1u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ovskip.txt v(vout) v(skip) i(vskip) i(vbias)
.endc
.end
