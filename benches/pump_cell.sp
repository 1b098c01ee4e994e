pump cell: charge-transfer resistance, stopped-clock reverse current, no-load energy, gap charge
.param vdd=0.5 vout_rail=1.5
.param vin={vdd} fclk=1e6 tedge=10n tdead=10n dv={0.1*vin}
.param tper={1/fclk} pw={tper/2-tdead-tedge} tdel={tdead-tedge/2}

* supplies and phases
vvin vin 0 {vin}
vrun run 0 {vout_rail}
vph1 p1src 0 pulse(0 {vin} {tdel} {tedge} {tedge} {pw} {tper})
vph2 p2src 0 pulse(0 {vin} {tdel+tper/2} {tedge} {tedge} {pw} {tper})
rph1 p1src phi1 300
rph2 p2src phi2 300

* output forced one and two steps below the ideal 2 vin
vr1_plain r1_plain 0 {2*vin-dv}
vr2_plain r2_plain 0 {2*vin-2*dv}
xr1_plain vin r1_plain phi1 phi2 run vin 0 pump_cell
xr2_plain vin r2_plain phi1 phi2 run vin 0 pump_cell
vr1_fbb r1_fbb 0 {2*vin-dv}
vr2_fbb r2_fbb 0 {2*vin-2*dv}
xr1_fbb vin r1_fbb phi1 phi2 run vin 0 pump_cell_fbb
xr2_fbb vin r2_fbb phi1 phi2 run vin 0 pump_cell_fbb

* clock stopped with phi1 high, output held at 2 vin
vstop_plain stop_plain 0 {2*vin}
xstop_plain vin stop_plain vin 0 run vin 0 pump_cell
vstop_fbb stop_fbb 0 {2*vin}
xstop_fbb vin stop_fbb vin 0 run vin 0 pump_cell_fbb

* no load: own input and driver supplies, output on its wiring and a small cap
vnlin_plain nlin_plain 0 {vin}
vnlvin_plain nlvin_plain 0 {vin}
vq_plain nlcap_plain nlout_plain 0
cnl_plain nlcap_plain 0 5p
xnl_plain nlin_plain nlout_plain phi1 phi2 run nlvin_plain 0 pump_cell
vnlin_fbb nlin_fbb 0 {vin}
vnlvin_fbb nlvin_fbb 0 {vin}
vq_fbb nlcap_fbb nlout_fbb 0
cnl_fbb nlcap_fbb 0 5p
xnl_fbb nlin_fbb nlout_fbb phi1 phi2 run nlvin_fbb 0 pump_cell_fbb

* flying caps charged to vin, as after many periods
.ic v(xr1_plain.top1)={vin} v(xr1_plain.top2)={vin} v(xr2_plain.top1)={vin} v(xr2_plain.top2)={vin}
.ic v(xr1_fbb.top1)={vin} v(xr1_fbb.top2)={vin} v(xr2_fbb.top1)={vin} v(xr2_fbb.top2)={vin}
.ic v(xstop_plain.top1)={2*vin} v(xstop_plain.top2)={vin} v(xstop_fbb.top1)={2*vin} v(xstop_fbb.top2)={vin}
.ic v(xnl_plain.top1)={vin} v(xnl_plain.top2)={vin} v(nlcap_plain)={1.97*vin}
.ic v(xnl_fbb.top1)={vin} v(xnl_fbb.top2)={vin} v(nlcap_fbb)={1.97*vin}

.control
set num_threads=1
save v(vin) v(r1_plain) v(r2_plain) v(phi1) v(phi2) i(vr1_plain) i(vr2_plain) i(vr1_fbb) i(vr2_fbb) i(vstop_plain) i(vstop_fbb)
+ i(vnlin_plain) i(vnlvin_plain) i(vq_plain) v(xnl_plain.bot1) v(xnl_plain.bot2)
+ i(vnlin_fbb) i(vnlvin_fbb) i(vq_fbb) v(xnl_fbb.bot1) v(xnl_fbb.bot2) v(nlcap_plain) v(nlcap_fbb)
tran 1n 16u
set wr_singlescale
set wr_vecnames
wrdata pump_cell.txt v(vin) v(r1_plain) v(r2_plain) v(phi1) v(phi2) i(vr1_plain) i(vr2_plain) i(vr1_fbb) i(vr2_fbb) i(vstop_plain) i(vstop_fbb)
+ i(vnlin_plain) i(vnlvin_plain) i(vq_plain) v(xnl_plain.bot1) v(xnl_plain.bot2)
+ i(vnlin_fbb) i(vnlvin_fbb) i(vq_fbb) v(xnl_fbb.bot1) v(xnl_fbb.bot2) v(nlcap_plain) v(nlcap_fbb)
.endc
.end
