* clock chain across every configuration band
.param vdd=0.5 vout_rail=1.5
* rail of the present pass; the control block lowers it for the later passes
.param rail=vout_rail

.include $ROOT/circuits/clockgen.spice

* harvester behind 1 kOhm, stepped through the band ends in 20 mV steps or less
vsrc src 0 PWL(0u 0.36 20u 0.36 20.2u 0.38 32u 0.38 32.2u 0.395 44u 0.395 44.2u 0.36 60u 0.36 60.2u 0.38
+ 72u 0.38 72.2u 0.4 84u 0.4 84.2u 0.42 96u 0.42 96.2u 0.44 108u 0.44 108.2u 0.46 120u 0.46 120.2u 0.48
+ 132u 0.48 132.2u 0.485 144u 0.485 144.2u 0.445 160u 0.445 160.2u 0.46 172u 0.46 172.2u 0.48 184u 0.48
+ 184.2u 0.5 196u 0.5 196.2u 0.52 208u 0.52 208.2u 0.54 220u 0.54 220.2u 0.56 232u 0.56 232.2u 0.58
+ 244u 0.58 244.2u 0.6 256u 0.6 256.2u 0.62 268u 0.62 268.2u 0.64 280u 0.64 280.2u 0.65 304u 0.65)
rsrc src vin 1k
cpin vin 0 550p
vclk vin vin_clk 0

* output rail and reference; the chain's share of the rail is sensed at its pin
vrail rail 0 {rail}
vout rail vout 0
vrefs refs 0 0.3
rref refs vref 10k

* select lines on the output rail; each change makes the new path before it breaks the old
* the last point holds the 4S path at 0.65 V, as the controller's reset does at any input
vsel0 sel0 0 PWL(0u 0 144u 0 144.02u {rail} 292.5u {rail} 292.52u 0)
vsel1 sel1 0 PWL(0u 0 44u 0 44.02u {rail} 144.5u {rail} 144.52u 0)
vsel2 sel2 0 PWL(0u {rail} 44.5u {rail} 44.52u 0 292u 0 292.02u {rail})
vskip skips 0 0
rskip skips skip 10k

xclk vin_clk vout vref sel0 sel1 sel2 skip phi1 phi2 bst1 bst2 ck 0 clockgen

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

* gear, because trapezoidal steps of 2 ns ring across ff's sub-ns ck edges, and Newton then settles
* noc's skip latch in its other state, which drops a phi1 cycle
.option method=gear

* start the ring from one forced node rather than from its balanced point
.ic v(xclk.xring.s1)=0

.control
set num_threads=1
save v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)
set wr_singlescale
set wr_vecnames
tran 2n 304u
wrdata clock.txt v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)

* the slow corner's own rail is 1.0 V, so its first pass serves again
let first = v(vout)[0]
if first > 1.05
  alterparam rail=1.0
  reset
  tran 2n 304u
end
wrdata clock_1v0.txt v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)

alterparam rail=0.8
reset
tran 2n 304u
wrdata clock_0v8.txt v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)
.endc
.end
