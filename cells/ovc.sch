v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -610 0 0 {name=p1 lab=vin}
C {opin.sym} -200 -580 0 0 {name=p2 lab=vosc}
C {ipin.sym} -200 -550 0 0 {name=p3 lab=sel0}
C {ipin.sym} -200 -520 0 0 {name=p4 lab=sel1}
C {ipin.sym} -200 -490 0 0 {name=p5 lab=sel2}
C {iopin.sym} -200 -460 0 0 {name=p6 lab=vout}
C {iopin.sym} -200 -430 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sel2b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vout}
T {select inverter on vout, standard vt for low leakage} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MI2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=sel2b}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {low at VOUT = 0, so the 4S path starts on} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MS4
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vin}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=sel2b}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=x4}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vin}
T {4S switch, gate at 0 V: small drop at 0.36 V} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 0 0 0 {name=R4
L=271
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 -30 0 1 {name=l13 sig_type=std_logic lab=x4}
C {lab_pin.sym} 780 30 0 1 {name=l14 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {4S feed, 2 MOhm: least drop at ss, 0.36 V} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 220 0 0 {name=R3
L=475
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l16 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 250 0 1 {name=l17 sig_type=std_logic lab=x3}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=vss}
T {3S feed, 3.5 MOhm: holds the 3S top near 1.4 MHz at tt} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=MS3
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 190 0 1 {name=l19 sig_type=std_logic lab=x3}
C {lab_pin.sym} 240 220 0 0 {name=l20 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 280 250 0 1 {name=l21 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 280 220 0 1 {name=l22 sig_type=std_logic lab=vss}
T {3S switch, VOUT gate drive} 200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 220 0 0 {name=R2
L=1357
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 190 0 1 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 250 0 1 {name=l24 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 220 0 0 {name=l25 sig_type=std_logic lab=vss}
T {2S feed, 10 MOhm: about 0.73 MHz at tt, 0.5 V, inside the no-load budget} 460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=MS2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 190 0 1 {name=l26 sig_type=std_logic lab=x2}
C {lab_pin.sym} 760 220 0 0 {name=l27 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 800 250 0 1 {name=l28 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 800 220 0 1 {name=l29 sig_type=std_logic lab=vss}
T {2S switch, VOUT gate drive} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MR
W=0.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l30 sig_type=std_logic lab=vosc}
C {lab_pin.sym} -20 440 0 0 {name=l31 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 20 470 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l33 sig_type=std_logic lab=vosc}
T {copy of a ring pull-down, well on vosc, quarter width: clamps the band tops at ss} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=ML
W=6.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 410 0 1 {name=l34 sig_type=std_logic lab=vin}
C {lab_pin.sym} 240 440 0 0 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 280 470 0 1 {name=l36 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 280 440 0 1 {name=l37 sig_type=std_logic lab=vin}
T {gate on source: its ff leakage holds vosc over the 0.27 V the clkbuf needs at ff} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=CO1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l38 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 520 470 0 1 {name=l39 sig_type=std_logic lab=vss}
T {about 0.25 pF: holds vosc through the ring edges, small for a 2 us start} 460 485 0 0 0.2 0.2 {}
T {each band feeds vosc through its own poly resistor, so the ring runs on a set current and its frequency follows that current more than the process} 0 -140 0 0 0.2 0.2 {}
T {the copy of the ring's pull-down takes a growing share of the current as vosc rises, which holds down the top of each band at ss} 0 -110 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -30 0 0 {name=lw1 lab=vosc}
C {lab_pin.sym} 2000 30 0 0 {name=lw2 lab=vss}
T {wire load} 2020 -10 0 0 0.2 0.2 {}
