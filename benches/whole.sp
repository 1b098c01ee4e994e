Yerlo whole circuit at one input voltage and load
.param vin = vdd
.param iload = 10u
.param rload = 1e15
.param config = 0
.param tstop = 40u
* a source step to vstep at tstep over tramp, none while vstep is 0
.param vstep = 0
.param tstep = 10u
.param tramp = 100n
* a dip of the source to vdip at tdip for ddip, none while ddip is 0
.param vdip = 0
.param tdip = 10u
.param ddip = 0
* 0 starts the controller in nstage once its reset is released, 1 leaves it to leave reset in 2S
.param from_reset = 0
* detector flags at the nominal rising thresholds; the comparators and the controller start from them
.param low1 = 'vin < 0.38 ? 1 : 0'
.param low2 = 'vin < 0.47 ? 1 : 0'
.param nstage = 'config > 0 ? config : (low1 ? 4 : (low2 ? 3 : 2))'
* drop across a cell at the load, about 36 kOhm a cell at 0.5 V
.param drop = 'iload * nstage / 12 * 36k'
.csparam nstage = {nstage}
.csparam from_reset = {from_reset}

.include $ROOT/circuits/yerlo.spice
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/clockgen.spice
.include $ROOT/circuits/detector.spice
.include $ROOT/circuits/controller.spice

* harvester: 1 kOhm, raised by 1 kOhm times the filtered input current
bsource source 0 v = {vin} + ({vstep} > 0 ? {vstep} - {vin} : 0) * min(max((time - {tstep}) / {tramp}, 0), 1)
+ - ({ddip} > 0 ? {vin} - {vdip} : 0) * (min(max((time - {tdip}) / 1u, 0), 1) - min(max((time - {tdip} - {ddip}) / 1u, 0), 1))
+ + v(compensation)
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
cload vout 0 100p
vload vout load 0
* the sink stops at 0 V like a real load, so a collapsed output reads as 0 V, never negative
bload load 0 i = {iload} * tanh(max(v(load), 0) / 20m)
rload load 0 {rload}

* stage nodes and flying capacitors start near their loaded levels
.param position1 = '0 - nstage * floor(0 / nstage) + 1'
.param position2 = '1 - nstage * floor(1 / nstage) + 1'
.param position3 = '2 - nstage * floor(2 / nstage) + 1'
.param position4 = '3 - nstage * floor(3 / nstage) + 1'
.param position5 = '4 - nstage * floor(4 / nstage) + 1'
.param position6 = '5 - nstage * floor(5 / nstage) + 1'
.param position7 = '6 - nstage * floor(6 / nstage) + 1'
.param position8 = '7 - nstage * floor(7 / nstage) + 1'
.param position9 = '8 - nstage * floor(8 / nstage) + 1'
.param position10 = '9 - nstage * floor(9 / nstage) + 1'
.param position11 = '10 - nstage * floor(10 / nstage) + 1'
.param position12 = '11 - nstage * floor(11 / nstage) + 1'
.param vstart = 'vin * (nstage + 1) - nstage * drop'
.ic v(vout) = vstart
+ v(xdut.vbp) = 'vstart - 0.55' v(xdut.vbn) = 0.45 v(xdut.xarray.vg) = 'vin + min(vstart, 1.1)'
+ v(compensation) = '1k * ((nstage + 1) * iload + 10u)'
+ v(pin) = vin v(sense) = vin v(xdut.xstarter.tap) = 'vstart / 3' v(xdut.xstarter.rel) = vstart v(xdut.xstarter.relb) = 0
+ v(xdut.xskip.tap) = '0.1565 * vstart'
+ v(xdut.xdetector.tap_low) = '0.789 * vin' v(xdut.xdetector.tap_high) = '0.638 * vin'
+ v(xdut.lo1) = 'low1 * vstart' v(xdut.xdetector.xlow.out3) = '(1 - low1) * vstart'
+ v(xdut.xdetector.xlow.out2) = 'low1 * vstart' v(xdut.xdetector.xlow.o1) = 'low1 * 0.8'
+ v(xdut.xdetector.xlow.net4) = '(1 - low1) * 0.35' v(xdut.xdetector.xlow.d1) = 0.3 v(xdut.xdetector.xlow.net1) = 0.8
+ v(xdut.lo2) = 'low2 * vstart' v(xdut.xdetector.xhigh.out3) = '(1 - low2) * vstart'
+ v(xdut.xdetector.xhigh.out2) = 'low2 * vstart' v(xdut.xdetector.xhigh.o1) = 'low2 * 0.8'
+ v(xdut.xdetector.xhigh.net4) = '(1 - low2) * 0.35' v(xdut.xdetector.xhigh.d1) = 0.3 v(xdut.xdetector.xhigh.net1) = 0.8
+ v(xdut.xarray.n1) = 'vin * (position1 + 1) - position1 * drop'
+ v(xdut.xarray.o2) = 'vin * (position2 + 1) - position2 * drop'
+ v(xdut.xarray.o3) = 'vin * (position3 + 1) - position3 * drop'
+ v(xdut.xarray.o4) = 'vin * (position4 + 1) - position4 * drop'
+ v(xdut.xarray.n5) = 'vin * (position5 + 1) - position5 * drop'
+ v(xdut.xarray.o6) = 'vin * (position6 + 1) - position6 * drop'
+ v(xdut.xarray.n7) = 'vin * (position7 + 1) - position7 * drop'
+ v(xdut.xarray.o8) = 'vin * (position8 + 1) - position8 * drop'
+ v(xdut.xarray.o9) = 'vin * (position9 + 1) - position9 * drop'
+ v(xdut.xarray.o10) = 'vin * (position10 + 1) - position10 * drop'
+ v(xdut.xarray.n11) = 'vin * (position11 + 1) - position11 * drop'
+ v(xdut.xarray.i3) = 'vin * position3 - (position3 - 1) * drop'
+ v(xdut.xarray.i4) = 'vin * position4 - (position4 - 1) * drop'
+ v(xdut.xarray.i5) = 'vin * position5 - (position5 - 1) * drop'
+ v(xdut.xarray.i7) = 'vin * position7 - (position7 - 1) * drop'
+ v(xdut.xarray.i9) = 'vin * position9 - (position9 - 1) * drop'
+ v(xdut.xarray.i10) = 'vin * position10 - (position10 - 1) * drop'
+ v(xdut.xarray.i11) = 'vin * position11 - (position11 - 1) * drop'
+ v(xdut.xarray.xcell1.top1) = 'vin * position1 - (position1 - 1) * drop'
+ v(xdut.xarray.xcell1.top2) = 'vin * position1 - (position1 - 1) * drop'
+ v(xdut.xarray.xcell2.top1) = 'vin * position2 - (position2 - 1) * drop'
+ v(xdut.xarray.xcell2.top2) = 'vin * position2 - (position2 - 1) * drop'
+ v(xdut.xarray.xcell3.top1) = 'vin * position3 - (position3 - 1) * drop'
+ v(xdut.xarray.xcell3.top2) = 'vin * position3 - (position3 - 1) * drop'
+ v(xdut.xarray.xcell4.top1) = 'vin * position4 - (position4 - 1) * drop'
+ v(xdut.xarray.xcell4.top2) = 'vin * position4 - (position4 - 1) * drop'
+ v(xdut.xarray.xcell5.top1) = 'vin * position5 - (position5 - 1) * drop'
+ v(xdut.xarray.xcell5.top2) = 'vin * position5 - (position5 - 1) * drop'
+ v(xdut.xarray.xcell6.top1) = 'vin * position6 - (position6 - 1) * drop'
+ v(xdut.xarray.xcell6.top2) = 'vin * position6 - (position6 - 1) * drop'
+ v(xdut.xarray.xcell7.top1) = 'vin * position7 - (position7 - 1) * drop'
+ v(xdut.xarray.xcell7.top2) = 'vin * position7 - (position7 - 1) * drop'
+ v(xdut.xarray.xcell8.top1) = 'vin * position8 - (position8 - 1) * drop'
+ v(xdut.xarray.xcell8.top2) = 'vin * position8 - (position8 - 1) * drop'
+ v(xdut.xarray.xcell9.top1) = 'vin * position9 - (position9 - 1) * drop'
+ v(xdut.xarray.xcell9.top2) = 'vin * position9 - (position9 - 1) * drop'
+ v(xdut.xarray.xcell10.top1) = 'vin * position10 - (position10 - 1) * drop'
+ v(xdut.xarray.xcell10.top2) = 'vin * position10 - (position10 - 1) * drop'
+ v(xdut.xarray.xcell11.top1) = 'vin * position11 - (position11 - 1) * drop'
+ v(xdut.xarray.xcell11.top2) = 'vin * position11 - (position11 - 1) * drop'
+ v(xdut.xarray.xcell12.top1) = 'vin * position12 - (position12 - 1) * drop'
+ v(xdut.xarray.xcell12.top2) = 'vin * position12 - (position12 - 1) * drop'

.tran 2n {tstop} 0 10n uic

.control
set num_threads=1
if from_reset = 0
  echo $&nstage > controller_start.txt
end
save v(pin) i(vsense) v(vout) i(vload) v(xdut.ck)
save v(xdut.run) v(xdut.lo1) v(xdut.lo2) v(xdut.bst1) v(xdut.skip) v(xdut.xarray.vg) v(xdut.split0) v(xdut.split1) v(xdut.split2) v(xdut.split3)
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.xclock.vosc) v(xdut.phi1) v(xdut.phi2)
save v(xdut.xarray.o9) v(xdut.xarray.i10) v(xdut.xarray.i9) v(xdut.xarray.o2)
save v(xdut.xarray.n11) v(xdut.xarray.xcell12.gn1) v(xdut.xarray.xcell12.gp1)
run
let vpin = v(pin)
let iin = i(vsense)
let iout = i(vload)
let ck = v(xdut.ck)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vpin iin v(vout) iout ck
wrdata nodes.txt v(xdut.run) v(xdut.lo1) v(xdut.lo2) v(xdut.bst1) v(xdut.skip) v(xdut.xarray.vg) v(xdut.split0) v(xdut.split1) v(xdut.split2) v(xdut.split3) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.xclock.vosc) v(xdut.phi1) v(xdut.phi2) v(xdut.xarray.o9) v(xdut.xarray.i10) v(xdut.xarray.i9) v(xdut.xarray.o2)
wrdata gates.txt v(vout) v(xdut.xarray.n11) v(xdut.xarray.xcell12.gn1) v(xdut.xarray.xcell12.gp1)
.endc
.end
