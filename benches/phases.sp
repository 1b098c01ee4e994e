* level shifter and non-overlap generator from a ring-like input
.param vdd=0.36 vout_rail=1.0

* ring swing near vosc: 0.355 V at ss, 0.29 V at tt, 0.22 V at ff
.param swing={0.355 - 0.465 * (vdd - 0.36)}

* ring output and its complement from the ring's own inverter, a few percent of a period late
vro ro0 0 PULSE(0 {swing} 1u 120n 120n 280n 800n)
vrob rob0 0 PULSE({swing} 0 1.03u 120n 120n 280n 800n)
rro ro0 ro 100k
rrob rob0 rob 100k
cro ro 0 4f
crob rob 0 4f
vrefs refs 0 0.3
rref refs vref 10k

* output rail at the corner's level, then at 0.8 V, the reset level; vg follows as vgrail makes it
vrail rail 0 PWL(0 {vout_rail} 20u {vout_rail} 20.5u 0.8 40u 0.8)
vgs vg 0 PWL(0 {vdd + min(vout_rail, 1.1)} 20u {vdd + min(vout_rail, 1.1)} 20.5u {vdd + 0.8} 40u {vdd + 0.8})
vout rail vout 0
vskip skips 0 0
rskip skips skip 10k

xshift ro rob vref ck ckb vout 0 lvlshift
xnoc ck skip phi1 phi2 bst1 bst2 vout 0 noc

* each phase line: twelve pull-down gates, both pull-up drivers with their cells' gates, vgrail's input on phi1, 0.2 pF of wiring
xg1 0 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xg2 0 phi2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xpua phi1 phi2 rail pua1 pua2 vg rail 0 pudrv
xpub phi1 phi2 rail pub1 pub2 vg rail 0 pudrv
xua 0 pua1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
xub 0 pua2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
xuc 0 pub1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10 m=10
xud 0 pub2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10 m=10
xv1 0 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=2 m=2
xv2 rail phi1 rail rail sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cw1 phi1 0 0.2p
cw2 phi2 0 0.2p

* each boost line: twelve cells' boost inverters and 0.2 pF of wiring
xb1 rail bst1 rail rail sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12
xb2 rail bst2 rail rail sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12
xc1 0 bst1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12
xc2 0 bst2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=12 m=12
cw3 bst1 0 0.2p
cw4 bst2 0 0.2p

.control
set num_threads=1
save v(vout) v(vg) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(pua1) v(pua2) v(pub1) v(pub2) i(vout)
tran 2n 40u
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vout) v(vg) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(pua1) v(pua2) v(pub1) v(pub2) i(vout)
.endc
.end
