* level shifter and non-overlap generator from a ring-like input, slow corner
.param vdd=0.36 vout_rail=1.0 swing=0.355

* two ring nodes a stage apart: rob is the complement of ro, one stage late
vro ro0 0 PULSE(0 {swing} 1u 120n 120n 280n 800n)
vrob rob0 0 PULSE({swing} 0 1.133u 120n 120n 280n 800n)
rro ro0 ro 100k
rrob rob0 rob 100k
cro ro 0 4f
crob rob 0 4f
vrefs refs 0 0.3
rref refs vref 10k

* output rail at 1.0 V, then at 0.8 V, the reset level
vrail rail 0 PWL(0 1.0 20u 1.0 20.5u 0.8 40u 0.8)
vout rail vout 0
vskip skips 0 0
rskip skips skip 10k

xshift ro rob vref ck ckb vout 0 lvlshift
xnoc ck skip phi1 phi2 bst1 bst2 vout 0 noc

* twelve cells' phase and boost inputs on each line, and the line's wiring
xl1 0 phi1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=12 m=12
xl2 0 phi2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=12 m=12
xl3 0 bst1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=12 m=12
xl4 0 bst2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=12 m=12
cw1 phi1 0 0.4p
cw2 phi2 0 0.4p
cw3 bst1 0 0.25p
cw4 bst2 0 0.25p

.control
set num_threads=1
save v(vout) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) i(vout)
tran 2n 40u
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(vout) v(ck) v(phi1) v(phi2) v(bst1) v(bst2) i(vout)
.endc
.end
