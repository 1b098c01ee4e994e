* clock chain start from rest on the 4S path, output rail not yet up
.param vdd=0.45 vout_rail=0

.include $ROOT/circuits/clockgen.spice

* harvester steps to 0.45 V behind 1 kOhm; the select lines and the output rail are still at 0 V
vsrc src 0 PWL(0 0 0.5u 0 0.51u 0.45)
rsrc src vin 1k
cpin vin 0 550p
vrefs refs 0 0.3
rref refs vref 10k
xclk vin 0 vref 0 0 0 0 phi1 phi2 bst1 bst2 ck 0 clockgen

.control
set num_threads=1
save v(vin) v(xclk.vosc) v(xclk.rob) v(xclk.nwell)
tran 2n 10u uic
* the ring runs on vosc alone; the level shifter and noc wait for the output rail
meas tran ring_rise3 when v(xclk.rob)=0.1 rise=3
meas tran vosc_end avg v(xclk.vosc) from=8u to=10u
meas tran well_end avg v(xclk.nwell) from=8u to=10u
let ring_start_us = (ring_rise3 - 0.5u) * 1e6
print ring_start_us vosc_end well_end
.endc
.end
