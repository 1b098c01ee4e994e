Yerlo bias cell start-up on a slow output ramp
.param vdd=0.5 vout_rail=1.5

* slow rise to the bottom of the output range, then up to the top
vrail rail 0 pwl(0 0 500u 0.8 600u 0.8 700u 1.95 800u 1.95)
rrail rail vout 10
cout vout 0 100p

vbias vout vout_bias 0
xdut vbp vbn vout_bias 0 bias

* ten mirrored tails of the comparators, level shifter and starter on vbp
xload1 sink vbp vout vout sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
vsink sink 0 0
cwire vbp vout 20f
cwiren vbn 0 10f

.tran 0.2u 800u 0 0.2u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vout) v(vbp) v(vbn) i(vbias) i(vsink)
.endc
.end
