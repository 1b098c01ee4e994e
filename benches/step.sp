Yerlo start from rest and reset after a 0.45 V source step
.param vin = vdd
.param trst = 0
.param tstep = 1u
.param tstop = 120u

.include $ROOT/circuits/yerlo.spice
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/clockgen.spice
.include $ROOT/circuits/detector.spice
.include $ROOT/circuits/controller.spice

* harvester steps behind 1 kOhm
vsource source 0 pwl(0 0 {tstep} 0 {tstep + 100n} {vin})
rsource source sense 1k
vsense sense pin 0

xdut pin vout 0 vref rst_n 0 0 0 yerlo

* reference, reset tied to the output after trst
vreference reference 0 0.3
rreference reference vref 10k
brst rst_drive 0 v = time > {trst} ? v(vout) : 0
rrst rst_drive rst_n 10k

* load
vload vout load 0
rload load 0 150k
cload load 0 100p

.tran 5n {tstop} 0 10n uic

.control
set num_threads=1
save v(pin) i(vsense) v(vout) v(xdut.ck) v(xdut.xclock.vosc) v(xdut.run) v(xdut.xstarter.rel)
save v(xdut.xarray.n1) v(xdut.xarray.o2) v(xdut.xarray.i3) v(xdut.phi1) v(xdut.xarray.xcell1.bot1) v(xdut.xarray.xcell1.top1) v(xdut.xarray.xcell2.top1) v(xdut.split0)
save v(xdut.split1) v(xdut.split2) v(xdut.split3) v(xdut.lo1) v(xdut.lo2) v(xdut.vbp) v(rst_n)
run
let vpin = v(pin)
let iin = i(vsense)
let ck = v(xdut.ck)
let vosc = v(xdut.xclock.vosc)
let run = v(xdut.run)
let rel = v(xdut.xstarter.rel)
set wr_singlescale
set wr_vecnames
wrdata step.txt vpin iin v(vout) ck vosc run rel
wrdata nodes.txt v(xdut.xarray.n1) v(xdut.xarray.o2) v(xdut.xarray.i3) v(xdut.phi1) v(xdut.xarray.xcell1.bot1) v(xdut.xarray.xcell1.top1) v(xdut.xarray.xcell2.top1) v(xdut.split0) v(xdut.split1) v(xdut.split2) v(xdut.split3) v(xdut.lo1) v(xdut.lo2) v(xdut.vbp) v(rst_n)
.endc
.end
