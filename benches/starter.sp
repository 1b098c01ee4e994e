Yerlo starter, 0.45 V source step from rest into 150 kOhm and 100 pF
.param vdd=0.5 vout_rail=1.5
.param vstep=0.45 rload=150k rdomain=450k tstop=100u

* source behind 1 kOhm onto the input pin and its decoupling
vsource source 0 pwl(0 0 1u 0 1.1u {vstep})
rsource source vin 1k
xcin vin 0 cin
vsense vin vin_starter 0

vvref refsrc 0 0.30
rref refsrc vref 10k
xbias vbp vbn vout 0 bias
xdut vin_starter vout vref vbp 0 starter

* output load, and 2 uA at 0.9 V standing in for the output domain
rload vout 0 {rload}
cload vout 0 100p
rdomain vout 0 {rdomain}

.tran 5n {tstop} 0 5n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata starter.txt v(vin) v(vout) i(vsense) v(xdut.rel) v(xdut.vh) v(xdut.vw) v(xdut.vc) v(xdut.ja) v(xdut.jb) v(xdut.ua) v(xdut.pa) v(xdut.pb) v(xdut.t1a) v(xdut.o1s) v(xdut.o2s) v(xdut.t2a) v(xdut.t2b)
.endc
.end
