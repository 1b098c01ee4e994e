array: output and input power in one configuration, or delivered current into a stepped output
.param vdd=0.5 vout_rail=1.5
.param vin={vdd} config=2 iload=10u fclk=1.25e6 stepped=0
.param tedge=5n tgap=10n tboost=40n tfall=10n
.param tper={1/fclk} pw={tper/2-tgap-tedge} bw={pw-tboost-tfall}
.csparam tstop={stepped ? 76u : 32u}
.param rcell=30k vstart=0.7 drop={stepped ? (vin*(config+1)-vstart)/config : iload*config/12*rcell}

* input source and controller lines at the rail
vsrc src 0 {vin}
rsrc src vin 10
vs0 split0 0 {(config==2)*vout_rail}
vs1 split1 0 {(config==3)*vout_rail}
vs2 split2 0 {((config==2)+(config==4))*vout_rail}
vs3 split3 0 {((config==2)+(config==3))*vout_rail}

* phases and boosts from inverter pairs on the output, as noc gives them
.subckt linedrv a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn1 m a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xn2 y m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
.ends linedrv
* inputs swing to 1.95 V so that the first pfet is off at any output level
vp1 sp1 0 pulse(0 1.95 0 {tedge} {tedge} {pw} {tper})
vp2 sp2 0 pulse(0 1.95 {tper/2} {tedge} {tedge} {pw} {tper})
vb1 sb1 0 pulse(0 1.95 {tboost} {tedge} {tedge} {bw} {tper})
vb2 sb2 0 pulse(0 1.95 {tper/2+tboost} {tedge} {tedge} {bw} {tper})
vline vout vline 0
xd1 sp1 phi1 vline 0 linedrv
xd2 sp2 phi2 vline 0 linedrv
xd3 sb1 bst1 vline 0 linedrv
xd4 sb2 bst2 vline 0 linedrv
cw1 phi1 0 0.2p
cw2 phi2 0 0.2p
cw3 bst1 0 0.2p
cw4 bst2 0 0.2p

.include $ROOT/circuits/array.spice
xarray vin vout phi1 phi2 bst1 bst2 split0 split1 split2 split3 run 0 array
cload vout 0 100p
iload vout 0 {iload*(1-stepped)}

* stepped output: a source behind 10 Ohm, 0.70 to 1.10 V in 50 mV steps, the first 12 us and the rest 8 us
vstep step 0 pwl(0 0.70 12u 0.70 12.05u 0.75 20u 0.75 20.05u 0.80 28u 0.80 28.05u 0.85 36u 0.85 36.05u 0.90
+ 44u 0.90 44.05u 0.95 52u 0.95 52.05u 1.00 60u 1.00 60.05u 1.05 68u 1.05 68.05u 1.10 76u 1.10)
rstep vout step {stepped ? 10 : 1e12}
vflag flag 0 {stepped}
vdemand demand 0 {iload*(1-stepped)*1e6}

* stage nodes and flying caps start near their loaded levels; pos is a cell's place in its path
.param pos1={0-config*floor(0/config)+1}
.param pos2={1-config*floor(1/config)+1}
.param pos3={2-config*floor(2/config)+1}
.param pos4={3-config*floor(3/config)+1}
.param pos5={4-config*floor(4/config)+1}
.param pos6={5-config*floor(5/config)+1}
.param pos7={6-config*floor(6/config)+1}
.param pos8={7-config*floor(7/config)+1}
.param pos9={8-config*floor(8/config)+1}
.param pos10={9-config*floor(9/config)+1}
.param pos11={10-config*floor(10/config)+1}
.param pos12={11-config*floor(11/config)+1}
.ic v(vout)={vin*(config+1)-config*drop} v(xarray.vg)={vin+0.5}
+ v(xarray.n1)={vin*(pos1+1)-pos1*drop}
+ v(xarray.o2)={vin*(pos2+1)-pos2*drop}
+ v(xarray.o3)={vin*(pos3+1)-pos3*drop}
+ v(xarray.o4)={vin*(pos4+1)-pos4*drop}
+ v(xarray.n5)={vin*(pos5+1)-pos5*drop}
+ v(xarray.o6)={vin*(pos6+1)-pos6*drop}
+ v(xarray.n7)={vin*(pos7+1)-pos7*drop}
+ v(xarray.o8)={vin*(pos8+1)-pos8*drop}
+ v(xarray.o9)={vin*(pos9+1)-pos9*drop}
+ v(xarray.o10)={vin*(pos10+1)-pos10*drop}
+ v(xarray.n11)={vin*(pos11+1)-pos11*drop}
+ v(xarray.i3)={vin*pos3-(pos3-1)*drop}
+ v(xarray.i4)={vin*pos4-(pos4-1)*drop}
+ v(xarray.i5)={vin*pos5-(pos5-1)*drop}
+ v(xarray.i7)={vin*pos7-(pos7-1)*drop}
+ v(xarray.i9)={vin*pos9-(pos9-1)*drop}
+ v(xarray.i10)={vin*pos10-(pos10-1)*drop}
+ v(xarray.i11)={vin*pos11-(pos11-1)*drop}
+ v(xarray.xcell1.top1)={vin*pos1-(pos1-1)*drop}
+ v(xarray.xcell1.top2)={vin*pos1-(pos1-1)*drop}
+ v(xarray.xcell2.top1)={vin*pos2-(pos2-1)*drop}
+ v(xarray.xcell2.top2)={vin*pos2-(pos2-1)*drop}
+ v(xarray.xcell3.top1)={vin*pos3-(pos3-1)*drop}
+ v(xarray.xcell3.top2)={vin*pos3-(pos3-1)*drop}
+ v(xarray.xcell4.top1)={vin*pos4-(pos4-1)*drop}
+ v(xarray.xcell4.top2)={vin*pos4-(pos4-1)*drop}
+ v(xarray.xcell5.top1)={vin*pos5-(pos5-1)*drop}
+ v(xarray.xcell5.top2)={vin*pos5-(pos5-1)*drop}
+ v(xarray.xcell6.top1)={vin*pos6-(pos6-1)*drop}
+ v(xarray.xcell6.top2)={vin*pos6-(pos6-1)*drop}
+ v(xarray.xcell7.top1)={vin*pos7-(pos7-1)*drop}
+ v(xarray.xcell7.top2)={vin*pos7-(pos7-1)*drop}
+ v(xarray.xcell8.top1)={vin*pos8-(pos8-1)*drop}
+ v(xarray.xcell8.top2)={vin*pos8-(pos8-1)*drop}
+ v(xarray.xcell9.top1)={vin*pos9-(pos9-1)*drop}
+ v(xarray.xcell9.top2)={vin*pos9-(pos9-1)*drop}
+ v(xarray.xcell10.top1)={vin*pos10-(pos10-1)*drop}
+ v(xarray.xcell10.top2)={vin*pos10-(pos10-1)*drop}
+ v(xarray.xcell11.top1)={vin*pos11-(pos11-1)*drop}
+ v(xarray.xcell11.top2)={vin*pos11-(pos11-1)*drop}
+ v(xarray.xcell12.top1)={vin*pos12-(pos12-1)*drop}
+ v(xarray.xcell12.top2)={vin*pos12-(pos12-1)*drop}

.control
set num_threads=1
save v(vin) v(vout) i(vsrc) v(phi1) v(run) i(vstep) i(vline) v(flag) v(demand) v(xarray.vg) v(xarray.xcell1.bot1) v(xarray.xcell12.bot1) v(bst1) v(xarray.pua1) v(xarray.pub1) v(xarray.n1) v(xarray.o2)
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
wrdata array.txt v(vin) v(vout) i(vsrc) v(phi1) v(run) i(vstep) i(vline) v(flag) v(demand) v(xarray.vg) v(xarray.xcell1.bot1) v(xarray.xcell12.bot1) v(bst1) v(xarray.pua1) v(xarray.pub1) v(xarray.n1) v(xarray.o2)
.endc
.end
