pump cell: boosted cell against the plain cell, resistance, reverse current, no-load energy, edge charge
.param vdd=0.5 vout_rail=1.5
.param vin={vdd} vg={vin+min(vout_rail,1.1)} vhold={vout_rail} dv={0.1*vin}
.param tedge=5n tgap=10n tboost=40n tfall=10n tlift=5n
.param ta={1/1.25e6} tb={1/1e6} tc={1/3e6}

* phase lines: VOUT-domain phases and boosts, vg-level pull-up phases, and the plain cell's input-level phases
.subckt phases p1 p2 b1 b2 u1 u2 l1 l2 vss per=1u vout=1.5 vg=1.6 vin=0.5 tedge=5n tgap=10n tboost=40n tfall=10n tlift=5n
.param pw={per/2-tgap-tedge}
vp1 sp1 vss pulse(0 {vout} 0 {tedge} {tedge} {pw} {per})
vp2 sp2 vss pulse(0 {vout} {per/2} {tedge} {tedge} {pw} {per})
vb1 sb1 vss pulse(0 {vout} {tboost} {tedge} {tedge} {pw-tboost-tfall} {per})
vb2 sb2 vss pulse(0 {vout} {per/2+tboost} {tedge} {tedge} {pw-tboost-tfall} {per})
vu1 su1 vss pulse(0 {vg} {tlift} {tedge} {tedge} {pw-tlift} {per})
vu2 su2 vss pulse(0 {vg} {per/2+tlift} {tedge} {tedge} {pw-tlift} {per})
vl1 sl1 vss pulse(0 {vin} 0 {tedge} {tedge} {pw} {per})
vl2 sl2 vss pulse(0 {vin} {per/2} {tedge} {tedge} {pw} {per})
rp1 sp1 p1 200
rp2 sp2 p2 200
rb1 sb1 b1 200
rb2 sb2 b2 200
ru1 su1 u1 200
ru2 su2 u2 200
rl1 sl1 l1 300
rl2 sl2 l2 300
.ends phases

xca pa1 pa2 ba1 ba2 ua1 ua2 la1 la2 0 phases per={ta} vout={vout_rail} vg={vg} vin={vin}
xcb pb1 pb2 bb1 bb2 ub1 ub2 lb1 lb2 0 phases per={tb} vout={vout_rail} vg={vg} vin={vin}
xcc pc1 pc2 bc1 bc2 uc1 uc2 lc1 lc2 0 phases per={tc} vout={vout_rail} vg={vg} vin={vin}
xcn pn1 pn2 bn1 bn2 un1 un2 ln1 ln2 0 phases per={ta} vout={vout_rail} vg={vg} vin={vin}
vvin vin 0 {vin}
vvout vout 0 {vout_rail}

* input one step above the level at which out is held, so the cell pumps at out and one step lower
vin_stage instage 0 {vhold-vin+dv}
vr1 r1 0 {vhold}
vr2 r2 0 {vhold-dv}
xr1 instage r1 pa1 pa2 ba1 ba2 ua1 ua2 vout vin vout 0 pump_cell
xr2 instage r2 pa1 pa2 ba1 ba2 ua1 ua2 vout vin vout 0 pump_cell
vq1 q1 0 {vhold}
vq3 q3 0 {vhold}
xq1 instage q1 pb1 pb2 bb1 bb2 ub1 ub2 vout vin vout 0 pump_cell
xq3 instage q3 pc1 pc2 bc1 bc2 uc1 uc2 vout vin vout 0 pump_cell
vplain1 plain1 0 {vhold}
vplain2 plain2 0 {vhold-dv}
xplain1 instage plain1 la1 la2 vout vin 0 pump_cell_plain
xplain2 instage plain2 la1 la2 vout vin 0 pump_cell_plain
vplainq1 plainq1 0 {vhold}
vplainq3 plainq3 0 {vhold}
xplainq1 instage plainq1 lb1 lb2 vout vin 0 pump_cell_plain
xplainq3 instage plainq3 lc1 lc2 vout vin 0 pump_cell_plain

* idle: run low and its pull-up phases gated off, output held above its input
vidle idle 0 {vhold}
xidle instage idle pa1 pa2 ba1 ba2 0 0 0 vin vout 0 pump_cell

* no load, as the first cell of a path, with its own supplies and phase lines
vnlin nlin 0 {vin}
vnlvin nlvin 0 {vin}
vnlvout nlvout 0 {vout_rail}
cnl nlout 0 5p
xnl nlin nlout pn1 pn2 bn1 bn2 un1 un2 nlvout nlvin nlvout 0 pump_cell
vplin plin 0 {vin}
vplvin plvin 0 {vin}
cpl plout 0 5p
xpl plin plout ln1 ln2 vout plvin 0 pump_cell_plain

* flying caps charged to vin and boost nodes at rest, as after many periods
.ic v(xr1.top1)={vhold-vin+dv} v(xr1.top2)={vhold-vin+dv} v(xr2.top1)={vhold-vin+dv} v(xr2.top2)={vhold-vin+dv}
+ v(xq1.top1)={vhold-vin+dv} v(xq1.top2)={vhold-vin+dv} v(xq3.top1)={vhold-vin+dv} v(xq3.top2)={vhold-vin+dv}
+ v(xplain1.top1)={vhold-vin+dv} v(xplain1.top2)={vhold-vin+dv} v(xplain2.top1)={vhold-vin+dv} v(xplain2.top2)={vhold-vin+dv}
+ v(xplainq1.top1)={vhold-vin+dv} v(xplainq1.top2)={vhold-vin+dv} v(xplainq3.top1)={vhold-vin+dv} v(xplainq3.top2)={vhold-vin+dv}
+ v(xr1.h)={1.2*vhold} v(xr2.h)={1.2*vhold-dv} v(xq1.h)={1.2*vhold} v(xq3.h)={1.2*vhold}
+ v(xr1.gp1)={1.2*vhold} v(xr2.gp1)={1.2*vhold-dv} v(xq1.gp1)={1.2*vhold} v(xq3.gp1)={1.2*vhold}
+ v(xr1.gp2)={1.2*vhold} v(xr2.gp2)={1.2*vhold-dv} v(xq1.gp2)={1.2*vhold} v(xq3.gp2)={1.2*vhold}
+ v(xnl.top1)={vin} v(xnl.top2)={vin} v(nlout)={1.97*vin} v(xnl.h)={1.97*vin+0.2*vout_rail}
+ v(xnl.gp1)={1.97*vin+0.2*vout_rail} v(xnl.gp2)={1.97*vin+0.2*vout_rail}
+ v(xpl.top1)={vin} v(xpl.top2)={vin} v(plout)={1.97*vin}

.control
set num_threads=1
save v(vin) v(vout) v(pa1) v(pa2) v(ba1) v(ba2) v(pb1) v(bb1) v(bb2) v(pc1) v(bc1) v(bc2) v(la1) v(la2) v(lb1) v(lb2) v(lc1) v(lc2)
+ i(vr1) i(vr2) i(vplain1) i(vplain2) v(xr1.bot1) v(xr1.bot2) v(xr1.gp1) v(xr1.gn1) v(xr1.h)
+ @m.xq1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq1.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xq3.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq3.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xplainq1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplainq1.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xplainq3.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplainq3.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ i(vnlin) i(vnlvin) i(vnlvout) i(v.xcn.vp1) i(v.xcn.vp2) i(v.xcn.vb1) i(v.xcn.vb2) i(v.xcn.vu1) i(v.xcn.vu2)
+ i(vplin) i(vplvin) i(v.xcn.vl1) i(v.xcn.vl2) v(nlout) v(plout) v(un1) v(ln1) v(pn1) v(r1) v(r2) v(instage) i(vidle) v(xidle.bot1) v(xidle.bot2)
tran 0.5n 12u
set wr_singlescale
set wr_vecnames
wrdata pump_cell.txt v(vin) v(vout) v(pa1) v(pa2) v(ba1) v(ba2) v(pb1) v(bb1) v(bb2) v(pc1) v(bc1) v(bc2) v(la1) v(la2) v(lb1) v(lb2) v(lc1) v(lc2)
+ i(vr1) i(vr2) i(vplain1) i(vplain2) v(xr1.bot1) v(xr1.bot2) v(xr1.gp1) v(xr1.gn1) v(xr1.h)
+ @m.xq1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq1.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xq3.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq3.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xplainq1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplainq1.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xplainq3.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplainq3.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ i(vnlin) i(vnlvin) i(vnlvout) i(v.xcn.vp1) i(v.xcn.vp2) i(v.xcn.vb1) i(v.xcn.vb2) i(v.xcn.vu1) i(v.xcn.vu2)
+ i(vplin) i(vplvin) i(v.xcn.vl1) i(v.xcn.vl2) v(nlout) v(plout) v(un1) v(ln1) v(pn1) v(r1) v(r2) v(instage) i(vidle) v(xidle.bot1) v(xidle.bot2)
.endc
.end
