* clock chain start from rest on the 4S path, output rail not yet up
.param vdd=0.45 vout_rail=0

.include $ROOT/circuits/clockgen.spice

* harvester steps to 0.45 V behind 1 kOhm; the select lines and the output rail are still at 0 V
vsrc src 0 PWL(0 0 0.5u 0 0.51u 0.45)
rsrc src vin 1k
cpin vin 0 550p
vrail vout 0 0
xclk vin vout 0 0 0 phi1 phi2 ck 0 clockgen

xn1 q1 phi1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xp1 q1 phi1 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xn2 q2 phi2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
xp2 q2 phi2 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=12 m=12
cw1 phi1 0 0.2p
cw2 phi2 0 0.2p

.control
set num_threads=1
save v(vin) v(ck) v(phi1) v(phi2) v(xclk.vosc)
tran 2n 10u uic
* vosc is still near 0 V at the first edge of each line, which only follows the rising input
meas tran phi1_rise2 when v(phi1)=0.2 rise=2
meas tran phi2_rise2 when v(phi2)=0.2 rise=2
meas tran vosc_end avg v(xclk.vosc) from=8u to=10u
let phi1_start_us = (phi1_rise2 - 0.5u) * 1e6
let phi2_start_us = (phi2_rise2 - 0.5u) * 1e6
print phi1_start_us phi2_start_us vosc_end
.endc
.end
