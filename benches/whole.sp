Yerlo whole circuit at one input voltage and load
.param vin = vdd
.param iload = 10u
.param rload = 1e15
.param config = 0
.param tstop = 40u
.param nstage = 'config > 0 ? config : (vin < 0.38 ? 4 : (vin < 0.47 ? 3 : 2))'
.param vstart = '0.9 * (nstage + 1) * vin'

.include $ROOT/circuits/yerlo.spice
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/clockgen.spice
.include $ROOT/circuits/detector.spice
.include $ROOT/circuits/controller.spice

* harvester: 1 kOhm, raised by 1 kOhm times the filtered input current
bsource source 0 v = {vin} + v(compensation)
rsource source sense 1k
vsense sense pin 0
hcurrent raw 0 vsense 1k
rfilter raw compensation 1k
cfilter compensation 0 2n

xdut pin vout 0 vref rst_n force_en force_mode0 force_mode1 yerlo

* reference and test pins
vreference reference 0 0.3
rreference reference vref 10k
brst rst_drive 0 v = time > 0.5u ? v(vout) : 0
rrst rst_drive rst_n 10k
bforce_en force_en_drive 0 v = {config > 0 ? 1 : 0} * v(vout)
rforce_en force_en_drive force_en 10k
bforce_mode0 force_mode0_drive 0 v = {config == 3 ? 1 : 0} * v(vout)
rforce_mode0 force_mode0_drive force_mode0 10k
bforce_mode1 force_mode1_drive 0 v = {config == 4 ? 1 : 0} * v(vout)
rforce_mode1 force_mode1_drive force_mode1 10k

* load
vload vout load 0
iload load 0 {iload}
rload load 0 {rload}
cload load 0 100p

.ic v(vout) = {vstart}

.control
set num_threads=1
save v(pin) i(vsense) v(vout) i(vload) v(xdut.ck)
tran 2n {tstop} uic
let vpin = v(pin)
let iin = i(vsense)
let iout = i(vload)
let ck = v(xdut.ck)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vpin iin v(vout) iout ck
.endc
.end
