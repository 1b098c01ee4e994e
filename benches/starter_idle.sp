Yerlo starter released, output held at the corner's rail
.param vdd=0.5 vout_rail=1.5

vsource source 0 pwl(0 0 1u {vdd})
rsource source vin 1k
xcin vin 0 cin
vsense vin vin_starter 0

* output forced above the release level, as the pump holds it once running
vrail rail 0 pwl(0 0 20u {vout_rail})
rrail rail vout 10
cout vout 0 100p
vsout vout vout_starter 0

vvref refsrc 0 0.30
rref refsrc vref 10k
xbias vbp vbn vout 0 bias
xdut vin_starter vout_starter vref vbp 0 starter

.tran 10n 200u 0 10n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata starter_idle.txt v(vin) v(vout) i(vsense) i(vsout) v(xdut.rel) v(xdut.vh) v(xdut.vw) v(xdut.o1s) v(xdut.t2a) v(xdut.t2b)
.endc
.end
