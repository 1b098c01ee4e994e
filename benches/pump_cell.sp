pump cell: resistance, reverse current, no-load energy, edge charge, idle back path
.param vdd=0.5 vout_rail=1.5
.param vin={vdd} vg={vin+min(vout_rail,1.1)} vhold={vout_rail} dv={0.1*vin}
.param tedge=5n tgap=10n tboost=40n tfall=10n tlift=5n
.param ta={1/1.25e6} tb={1/1e6} tc={1/3e6}

* phase lines: VOUT-domain phases and boosts, vg-level pull-up phases
.subckt phases p1 p2 b1 b2 u1 u2 vss per=1u vout=1.5 vg=1.6 tedge=5n tgap=10n tboost=40n tfall=10n tlift=5n
.param pw={per/2-tgap-tedge}
vp1 sp1 vss pulse(0 {vout} 0 {tedge} {tedge} {pw} {per})
vp2 sp2 vss pulse(0 {vout} {per/2} {tedge} {tedge} {pw} {per})
vb1 sb1 vss pulse(0 {vout} {tboost} {tedge} {tedge} {pw-tboost-tfall} {per})
vb2 sb2 vss pulse(0 {vout} {per/2+tboost} {tedge} {tedge} {pw-tboost-tfall} {per})
vu1 su1 vss pulse(0 {vg} {tlift} {tedge} {tedge} {pw-tlift} {per})
vu2 su2 vss pulse(0 {vg} {per/2+tlift} {tedge} {tedge} {pw-tlift} {per})
rp1 sp1 p1 200
rp2 sp2 p2 200
rb1 sb1 b1 200
rb2 sb2 b2 200
ru1 su1 u1 200
ru2 su2 u2 200
.ends phases

xca pa1 pa2 ba1 ba2 ua1 ua2 0 phases per={ta} vout={vout_rail} vg={vg}
xcb pb1 pb2 bb1 bb2 ub1 ub2 0 phases per={tb} vout={vout_rail} vg={vg}
xcc pc1 pc2 bc1 bc2 uc1 uc2 0 phases per={tc} vout={vout_rail} vg={vg}
xcn pn1 pn2 bn1 bn2 un1 un2 0 phases per={ta} vout={vout_rail} vg={vg}
vvin vin 0 {vin}
vvout vout 0 {vout_rail}

* input one step above the level at which out is held, so the cell pumps at out and one step lower
vin_stage instage 0 {vhold-vin+dv}
vr1 r1 0 {vhold}
vr2 r2 0 {vhold-dv}
xr1 instage r1 pa1 pa2 ba1 ba2 ua1 ua2 vout vin vout 0 pump_cell
xr2 instage r2 pa1 pa2 ba1 ba2 ua1 ua2 vout vin vout 0 pump_cell

* reverse current: out held at its level, read at the port because the extraction renames devices
vq1 q1 0 {vhold}
vq3 q3 0 {vhold}
xq1 instage q1 pb1 pb2 bb1 bb2 ub1 ub2 vout vin vout 0 pump_cell
xq3 instage q3 pc1 pc2 bc1 bc2 uc1 uc2 vout vin vout 0 pump_cell

* idle: run low and its pull-up phases gated off, output held above its input
vidle idle 0 {vhold}
xidle instage idle pa1 pa2 ba1 ba2 0 0 0 vin vout 0 pump_cell

* no load, as the first cell of a path, with its own supplies and phase lines
vnlin nlin 0 {vin}
vnlvin nlvin 0 {vin}
vnlvout nlvout 0 {vout_rail}
cnl nlout 0 5p
xnl nlin nlout pn1 pn2 bn1 bn2 un1 un2 nlvout nlvin nlvout 0 pump_cell

* flying caps charged to vin and boost nodes at rest, as after many periods
.ic v(xr1.top1)={vhold-vin+dv} v(xr1.top2)={vhold-vin+dv} v(xr2.top1)={vhold-vin+dv} v(xr2.top2)={vhold-vin+dv}
+ v(xq1.top1)={vhold-vin+dv} v(xq1.top2)={vhold-vin+dv} v(xq3.top1)={vhold-vin+dv} v(xq3.top2)={vhold-vin+dv}
+ v(xr1.h)={1.2*vhold} v(xr2.h)={1.2*vhold-dv} v(xq1.h)={1.2*vhold} v(xq3.h)={1.2*vhold}
+ v(xr1.gp1)={1.2*vhold} v(xr2.gp1)={1.2*vhold-dv} v(xq1.gp1)={1.2*vhold} v(xq3.gp1)={1.2*vhold}
+ v(xr1.gp2)={1.2*vhold} v(xr2.gp2)={1.2*vhold-dv} v(xq1.gp2)={1.2*vhold} v(xq3.gp2)={1.2*vhold}
+ v(xnl.top1)={vin} v(xnl.top2)={vin} v(nlout)={1.97*vin} v(xnl.h)={1.97*vin+0.2*vout_rail}
+ v(xnl.gp1)={1.97*vin+0.2*vout_rail} v(xnl.gp2)={1.97*vin+0.2*vout_rail}

.control
set num_threads=1
save v(vin) v(vout) v(pa1) v(ba1) v(ba2) v(pb1) v(bb1) v(bb2) v(pc1) v(bc1) v(bc2)
+ i(vr1) i(vr2) i(vq1) i(vq3) v(xr1.bot1) v(xr1.gp1) v(xr1.gn1)
+ i(vnlin) i(vnlvin) i(vnlvout) i(v.xcn.vp1) i(v.xcn.vp2) i(v.xcn.vb1) i(v.xcn.vb2) i(v.xcn.vu1) i(v.xcn.vu2)
+ v(un1) v(pn1) v(r1) v(r2) v(instage) i(vidle) v(xidle.bot1) v(xidle.bot2)
tran 0.5n 12u
set wr_singlescale
set wr_vecnames
wrdata pump_cell.txt v(vin) v(vout) v(pa1) v(ba1) v(ba2) v(pb1) v(bb1) v(bb2) v(pc1) v(bc1) v(bc2)
+ i(vr1) i(vr2) i(vq1) i(vq3) v(xr1.bot1) v(xr1.gp1) v(xr1.gn1)
+ i(vnlin) i(vnlvin) i(vnlvout) i(v.xcn.vp1) i(v.xcn.vp2) i(v.xcn.vb1) i(v.xcn.vb2) i(v.xcn.vu1) i(v.xcn.vu2)
+ v(un1) v(pn1) v(r1) v(r2) v(instage) i(vidle) v(xidle.bot1) v(xidle.bot2)
.endc
.end
