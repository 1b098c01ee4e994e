array: output and input power in one configuration at its input
.param vdd=0.5 vout_rail=1.5
.param vin={vdd} config=2 iload=10u fclk=1e6 tedge=10n tdead=10n
.param tper={1/fclk} pw={tper/2-tdead-tedge} tdel={tdead-tedge/2}
.param rcell=36k drop={iload*config/12*rcell}

* input source, phases at the input level, controller lines at the rail
vsrc src 0 {vin}
rsrc src vin 10
vph1 p1src 0 pulse(0 {vin} {tdel} {tedge} {tedge} {pw} {tper})
vph2 p2src 0 pulse(0 {vin} {tdel+tper/2} {tedge} {tedge} {pw} {tper})
rph1 p1src phi1 300
rph2 p2src phi2 300
vs0 split0 0 {(config==2)*vout_rail}
vs1 split1 0 {(config==3)*vout_rail}
vs2 split2 0 {((config==2)+(config==4))*vout_rail}
vs3 split3 0 {((config==2)+(config==3))*vout_rail}

.include $ROOT/circuits/array.spice
xarray vin vout phi1 phi2 split0 split1 split2 split3 run 0 array
cload vout 0 100p
iload vout 0 {iload}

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
.ic v(vout)={vin*(config+1)-config*drop}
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
save v(vin) v(vout) i(vsrc) v(phi1) v(run)
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata array.txt v(vin) v(vout) i(vsrc) v(phi1) v(run)
.endc
.end
