* clock chain start as the output rail ramps up on the 4S path
* the source and the rail are set here, not by the corner

.include $ROOT/circuits/clockgen.spice

* harvester steps to 0.45 V behind 1 kOhm with the chain unpowered; the starter then ramps the rail
* from 0 to 0.9 V in 10 us; the controller in reset selects the 4S path, so sel2 follows the rail
vsrc src 0 PWL(0 0 0.5u 0 0.51u 0.45)
rsrc src vin 1k
cpin vin 0 550p
vrail rail 0 PWL(0 0 5u 0 15u 0.9)
vout rail vout 0
vrefs refs 0 0.3
rref refs vref 10k
vskip skips 0 0
rskip skips skip 10k
rsel2 vout sel2 10k
xclk vin vout vref 0 0 sel2 skip phi1 phi2 bst1 bst2 ck 0 clockgen

* each phase line: twelve pull-down gates, two pull-up drivers' inputs (vgrail's too on phi1) and 0.2 pF of wiring
xg1 0 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xg2 0 phi2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xd1 0 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=2 m=2
xd2 0 phi2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=2 m=2
xe1 rail phi1 rail rail sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=2 m=2
xe2 rail phi2 rail rail sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=2 m=2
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
save v(vin) v(vout) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) v(xclk.rob) v(xclk.nwell)
tran 5n 30u uic
set wr_singlescale
set wr_vecnames
wrdata clockgen_start.txt v(vin) v(vout) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) v(xclk.rob) v(xclk.nwell)
.endc
.end
