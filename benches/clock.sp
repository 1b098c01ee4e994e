* clock chain across every configuration band
.param vdd=0.5 vout_rail=1.5

.include $ROOT/circuits/clockgen.spice

* harvester behind 1 kOhm, stepped through the band ends in 20 mV steps or less
vsrc src 0 PWL(0u 0.36 20u 0.36 20.2u 0.38 32u 0.38 32.2u 0.395 44u 0.395 44.2u 0.36 60u 0.36 60.2u 0.38
+ 72u 0.38 72.2u 0.4 84u 0.4 84.2u 0.42 96u 0.42 96.2u 0.44 108u 0.44 108.2u 0.46 120u 0.46 120.2u 0.48
+ 132u 0.48 132.2u 0.485 144u 0.485 144.2u 0.445 160u 0.445 160.2u 0.46 172u 0.46 172.2u 0.48 184u 0.48
+ 184.2u 0.5 196u 0.5 196.2u 0.52 208u 0.52 208.2u 0.54 220u 0.54 220.2u 0.56 232u 0.56 232.2u 0.58
+ 244u 0.58 244.2u 0.6 256u 0.6 256.2u 0.62 268u 0.62 268.2u 0.64 280u 0.64 280.2u 0.65)
rsrc src vin 1k
cpin vin 0 550p
vclk vin vin_clk 0

* output rail and reference; the chain's share of the rail is sensed at its pin
vrail rail 0 {vout_rail}
vout rail vout 0
vrefs refs 0 0.3
rref refs vref 10k

* select lines on the output rail; each change makes the new path before it breaks the old
vsel0 sel0 0 PWL(0u 0 144u 0 144.02u {vout_rail})
vsel1 sel1 0 PWL(0u 0 44u 0 44.02u {vout_rail} 144.5u {vout_rail} 144.52u 0)
vsel2 sel2 0 PWL(0u {vout_rail} 44.5u {vout_rail} 44.52u 0)
vskip skips 0 0
rskip skips skip 10k

xclk vin_clk vout vref sel0 sel1 sel2 skip phi1 phi2 bst1 bst2 ck 0 clockgen

* twelve cells' phase and boost inputs on each line, and the line's wiring
xl1 0 phi1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=12 m=12
xl2 0 phi2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=12 m=12
xl3 0 bst1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=12 m=12
xl4 0 bst2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=12 m=12
cw1 phi1 0 0.4p
cw2 phi2 0 0.4p
cw3 bst1 0 0.25p
cw4 bst2 0 0.25p

* start the ring from one forced node rather than from its balanced point
.ic v(xclk.rob)=0

.control
set num_threads=1
save v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)
tran 2n 292u
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(src) v(vin) v(vout) v(sel0) v(sel1) v(sel2) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) v(xclk.vosc) i(vclk) i(vout)
.endc
.end
