v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=phi1}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=phi2}
C {ipin.sym} -200 -420 0 0 {name=p5 lab=bst1}
C {ipin.sym} -200 -450 0 0 {name=p6 lab=bst2}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=pu1}
C {ipin.sym} -200 -510 0 0 {name=p8 lab=pu2}
C {ipin.sym} -200 -540 0 0 {name=p9 lab=run}
C {iopin.sym} -200 -570 0 0 {name=p10 lab=vin}
C {iopin.sym} -200 -600 0 0 {name=p11 lab=vout}
C {iopin.sym} -200 -630 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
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
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=top1}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=in}
T {p-well on in} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MN2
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
C {lab_pin.sym} 270 -30 0 1 {name=l17 sig_type=std_logic lab=top2}
C {lab_pin.sym} 230 0 0 0 {name=l18 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 270 30 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 0 0 1 {name=l20 sig_type=std_logic lab=in}
T {p-well on in} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1
W=3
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
C {lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=top1}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=out}
T {n-well on out} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=MP2
W=3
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
C {lab_pin.sym} 770 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 730 0 0 0 {name=l26 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 770 30 0 1 {name=l27 sig_type=std_logic lab=top2}
C {lab_pin.sym} 770 0 0 1 {name=l28 sig_type=std_logic lab=out}
T {n-well on out} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.3 L=29.3 MF=14 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1000 30 0 0 {name=l30 sig_type=std_logic lab=bot1}
T {24 pF drawn, 21.4 pF at ss} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=C2 model=cap_mim_m3_1 W=29.3 L=29.3 MF=14 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l31 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1250 30 0 0 {name=l32 sig_type=std_logic lab=bot2}
T {24 pF drawn, 21.4 pF at ss} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CN1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l33 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 0 330 0 0 {name=l34 sig_type=std_logic lab=b2}
T {about eight times its gate} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=CN2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l35 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 250 330 0 0 {name=l36 sig_type=std_logic lab=b1}
T {about eight times its gate} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MRN1
W=0.42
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
C {lab_pin.sym} 520 270 0 1 {name=l37 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 480 300 0 0 {name=l38 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 520 330 0 1 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 300 0 1 {name=l40 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 300 0 0 {name=MRN2
W=0.42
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
C {lab_pin.sym} 770 270 0 1 {name=l41 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 730 300 0 0 {name=l42 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 770 330 0 1 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 770 300 0 1 {name=l44 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CP1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=6 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1000 330 0 0 {name=l46 sig_type=std_logic lab=nb1}
T {about eight times its gate} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=CP2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=6 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 0 {name=l47 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1250 330 0 0 {name=l48 sig_type=std_logic lab=nb2}
T {about eight times its gate} 1290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MRP1
W=0.42
L=1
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
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=h}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=h}
T {long: holds the boost at ff} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=MRP2
W=0.42
L=1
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
C {lab_pin.sym} 270 570 0 1 {name=l53 sig_type=std_logic lab=h}
C {lab_pin.sym} 230 600 0 0 {name=l54 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 270 630 0 1 {name=l55 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 270 600 0 1 {name=l56 sig_type=std_logic lab=h}
T {long: holds the boost at ff} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CX model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 930 0 0 {name=l58 sig_type=std_logic lab=b1}
T {swing a quarter of vout} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 900 0 0 {name=CD model=cap_mim_m3_1 W=2.5 L=2.5 MF=3 spiceprefix=X}
C {lab_pin.sym} 250 870 0 0 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 250 930 0 0 {name=l60 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=MX
W=0.42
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
C {lab_pin.sym} 520 870 0 1 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 900 0 0 {name=l62 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 520 930 0 1 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 900 0 1 {name=l64 sig_type=std_logic lab=out}
T {resets x to out in phase 2} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 900 0 0 {name=MT
W=0.42
L=1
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
C {lab_pin.sym} 770 870 0 1 {name=l65 sig_type=std_logic lab=h}
C {lab_pin.sym} 730 900 0 0 {name=l66 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 770 930 0 1 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 770 900 0 1 {name=l68 sig_type=std_logic lab=h}
T {tops up h in phase 1} 790 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=CH model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l69 sig_type=std_logic lab=h}
C {lab_pin.sym} 1000 930 0 0 {name=l70 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MGA1
W=0.42
L=1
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
C {lab_pin.sym} 20 1170 0 1 {name=l71 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 20 1230 0 1 {name=l73 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 1200 0 1 {name=l74 sig_type=std_logic lab=vout}
T {long pfets: off leakage at ff} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1200 0 0 {name=MGB1
W=0.42
L=1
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
C {lab_pin.sym} 270 1170 0 1 {name=l75 sig_type=std_logic lab=vout}
C {lab_pin.sym} 230 1200 0 0 {name=l76 sig_type=std_logic lab=run}
C {lab_pin.sym} 270 1230 0 1 {name=l77 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 270 1200 0 1 {name=l78 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MGC1
W=0.42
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
C {lab_pin.sym} 520 1170 0 1 {name=l79 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 480 1200 0 0 {name=l80 sig_type=std_logic lab=bst1}
C {lab_pin.sym} 520 1230 0 1 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 1200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1200 0 0 {name=MGD1
W=0.42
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
C {lab_pin.sym} 770 1170 0 1 {name=l83 sig_type=std_logic lab=s1}
C {lab_pin.sym} 730 1200 0 0 {name=l84 sig_type=std_logic lab=run}
C {lab_pin.sym} 770 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MGE1
W=0.42
L=1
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
C {lab_pin.sym} 1020 1170 0 1 {name=l87 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 1200 0 0 {name=l88 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1020 1230 0 1 {name=l89 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 1200 0 1 {name=l90 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 1200 0 0 {name=MGF1
W=0.42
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
C {lab_pin.sym} 1270 1170 0 1 {name=l91 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1230 1200 0 0 {name=l92 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1270 1230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MGA2
W=0.42
L=1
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
C {lab_pin.sym} 20 1470 0 1 {name=l95 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1500 0 0 {name=l96 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 20 1530 0 1 {name=l97 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 20 1500 0 1 {name=l98 sig_type=std_logic lab=vout}
T {long pfets: off leakage at ff} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1500 0 0 {name=MGB2
W=0.42
L=1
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
C {lab_pin.sym} 270 1470 0 1 {name=l99 sig_type=std_logic lab=vout}
C {lab_pin.sym} 230 1500 0 0 {name=l100 sig_type=std_logic lab=run}
C {lab_pin.sym} 270 1530 0 1 {name=l101 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 270 1500 0 1 {name=l102 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1500 0 0 {name=MGC2
W=0.42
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
C {lab_pin.sym} 520 1470 0 1 {name=l103 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 480 1500 0 0 {name=l104 sig_type=std_logic lab=bst2}
C {lab_pin.sym} 520 1530 0 1 {name=l105 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 1500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1500 0 0 {name=MGD2
W=0.42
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
C {lab_pin.sym} 770 1470 0 1 {name=l107 sig_type=std_logic lab=s2}
C {lab_pin.sym} 730 1500 0 0 {name=l108 sig_type=std_logic lab=run}
C {lab_pin.sym} 770 1530 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1500 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MGE2
W=0.42
L=1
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
C {lab_pin.sym} 1020 1470 0 1 {name=l111 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 1500 0 0 {name=l112 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1020 1530 0 1 {name=l113 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 1500 0 1 {name=l114 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 1500 0 0 {name=MGF2
W=0.42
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
C {lab_pin.sym} 1270 1470 0 1 {name=l115 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1230 1500 0 0 {name=l116 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1270 1530 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1500 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MRA
W=0.42
L=1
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
C {lab_pin.sym} 20 1770 0 1 {name=l119 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1800 0 0 {name=l120 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1830 0 1 {name=l121 sig_type=std_logic lab=runb}
C {lab_pin.sym} 20 1800 0 1 {name=l122 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1800 0 0 {name=MRB
W=0.42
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
C {lab_pin.sym} 270 1770 0 1 {name=l123 sig_type=std_logic lab=runb}
C {lab_pin.sym} 230 1800 0 0 {name=l124 sig_type=std_logic lab=run}
C {lab_pin.sym} 270 1830 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 1800 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MU1
W=2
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
C {lab_pin.sym} 20 2070 0 1 {name=l127 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 2100 0 0 {name=l128 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 20 2130 0 1 {name=l129 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 20 2100 0 1 {name=l130 sig_type=std_logic lab=vss}
T {gate on vg} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 2100 0 0 {name=MD1
W=2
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
C {lab_pin.sym} 270 2070 0 1 {name=l131 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 230 2100 0 0 {name=l132 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 270 2130 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 2100 0 1 {name=l134 sig_type=std_logic lab=vss}
T {falls as phi2 rises} 290 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2100 0 0 {name=MH1
W=0.42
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
C {lab_pin.sym} 520 2070 0 1 {name=l135 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 480 2100 0 0 {name=l136 sig_type=std_logic lab=runb}
C {lab_pin.sym} 520 2130 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l138 sig_type=std_logic lab=vss}
T {holds the idle plate low} 540 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 2100 0 0 {name=MU2
W=2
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
C {lab_pin.sym} 770 2070 0 1 {name=l139 sig_type=std_logic lab=vin}
C {lab_pin.sym} 730 2100 0 0 {name=l140 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 770 2130 0 1 {name=l141 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 770 2100 0 1 {name=l142 sig_type=std_logic lab=vss}
T {gate on vg} 790 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2100 0 0 {name=MD2
W=2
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
C {lab_pin.sym} 1020 2070 0 1 {name=l143 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 980 2100 0 0 {name=l144 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1020 2130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l146 sig_type=std_logic lab=vss}
T {falls as phi1 rises} 1040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 2100 0 0 {name=MH2
W=0.42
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
C {lab_pin.sym} 1270 2070 0 1 {name=l147 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1230 2100 0 0 {name=l148 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1270 2130 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 2100 0 1 {name=l150 sig_type=std_logic lab=vss}
T {holds the idle plate low} 1290 2140 0 0 0.2 0.2 {}
