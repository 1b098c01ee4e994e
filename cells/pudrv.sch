v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=phi1}
C {ipin.sym} -200 -330 0 0 {name=p2 lab=phi2}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=en}
C {opin.sym} -200 -390 0 0 {name=p4 lab=pu1}
C {opin.sym} -200 -420 0 0 {name=p5 lab=pu2}
C {iopin.sym} -200 -450 0 0 {name=p6 lab=vg}
C {iopin.sym} -200 -480 0 0 {name=p7 lab=vout}
C {iopin.sym} -200 -510 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=na1}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vout}
T {long pfets: off leakage at ff} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MB1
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
C {lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 270 30 0 1 {name=l15 sig_type=std_logic lab=na1}
C {lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MC1
W=0.84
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
C {lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=na1}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MD1
W=0.84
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
C {lab_pin.sym} 770 -30 0 1 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=ME1
W=0.84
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
C {lab_pin.sym} 1020 -30 0 1 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1020 30 0 1 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 0 0 1 {name=l28 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=MF1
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
C {lab_pin.sym} 1270 -30 0 1 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1230 0 0 0 {name=l30 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1270 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MS1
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
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=qb1}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {level up to vg} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 300 0 0 {name=MT1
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
C {lab_pin.sym} 270 270 0 1 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 230 300 0 0 {name=l38 sig_type=std_logic lab=na1}
C {lab_pin.sym} 270 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MU1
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
C {lab_pin.sym} 520 270 0 1 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 330 0 1 {name=l43 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 520 300 0 1 {name=l44 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 300 0 0 {name=MV1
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
C {lab_pin.sym} 770 270 0 1 {name=l45 sig_type=std_logic lab=vg}
C {lab_pin.sym} 730 300 0 0 {name=l46 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 770 330 0 1 {name=l47 sig_type=std_logic lab=q1}
C {lab_pin.sym} 770 300 0 1 {name=l48 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MO1
W=1.5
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
C {lab_pin.sym} 1020 270 0 1 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 300 0 0 {name=l50 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1020 330 0 1 {name=l51 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1020 300 0 1 {name=l52 sig_type=std_logic lab=vg}
T {ten pull-up gates in 10 ns} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 300 0 0 {name=MN1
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
C {lab_pin.sym} 1270 270 0 1 {name=l53 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1230 300 0 0 {name=l54 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1270 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MA2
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
C {lab_pin.sym} 20 570 0 1 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=na2}
C {lab_pin.sym} 20 600 0 1 {name=l60 sig_type=std_logic lab=vout}
T {long pfets: off leakage at ff} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=MB2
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
C {lab_pin.sym} 270 570 0 1 {name=l61 sig_type=std_logic lab=vout}
C {lab_pin.sym} 230 600 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 270 630 0 1 {name=l63 sig_type=std_logic lab=na2}
C {lab_pin.sym} 270 600 0 1 {name=l64 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MC2
W=0.84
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
C {lab_pin.sym} 520 570 0 1 {name=l65 sig_type=std_logic lab=na2}
C {lab_pin.sym} 480 600 0 0 {name=l66 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 520 630 0 1 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 600 0 0 {name=MD2
W=0.84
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
C {lab_pin.sym} 770 570 0 1 {name=l69 sig_type=std_logic lab=s2}
C {lab_pin.sym} 730 600 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=ME2
W=0.84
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
C {lab_pin.sym} 1020 570 0 1 {name=l73 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 600 0 0 {name=l74 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1020 630 0 1 {name=l75 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 600 0 1 {name=l76 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 600 0 0 {name=MF2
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
C {lab_pin.sym} 1270 570 0 1 {name=l77 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1230 600 0 0 {name=l78 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1270 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MS2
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
C {lab_pin.sym} 20 870 0 1 {name=l81 sig_type=std_logic lab=qb2}
C {lab_pin.sym} -20 900 0 0 {name=l82 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {level up to vg} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 900 0 0 {name=MT2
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
C {lab_pin.sym} 270 870 0 1 {name=l85 sig_type=std_logic lab=q2}
C {lab_pin.sym} 230 900 0 0 {name=l86 sig_type=std_logic lab=na2}
C {lab_pin.sym} 270 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MU2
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
C {lab_pin.sym} 520 870 0 1 {name=l89 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 900 0 0 {name=l90 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 930 0 1 {name=l91 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 520 900 0 1 {name=l92 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 900 0 0 {name=MV2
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
C {lab_pin.sym} 770 870 0 1 {name=l93 sig_type=std_logic lab=vg}
C {lab_pin.sym} 730 900 0 0 {name=l94 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 770 930 0 1 {name=l95 sig_type=std_logic lab=q2}
C {lab_pin.sym} 770 900 0 1 {name=l96 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MO2
W=1.5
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
C {lab_pin.sym} 1020 870 0 1 {name=l97 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 900 0 0 {name=l98 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1020 930 0 1 {name=l99 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1020 900 0 1 {name=l100 sig_type=std_logic lab=vg}
T {ten pull-up gates in 10 ns} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 900 0 0 {name=MN2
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
C {lab_pin.sym} 1270 870 0 1 {name=l101 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 1230 900 0 0 {name=l102 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1270 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 900 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 0 1200 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1170 0 0 {name=l105 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 0 1230 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 250 1200 0 0 {name=CW2 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 1170 0 0 {name=l107 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 250 1230 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 290 1240 0 0 0.2 0.2 {}
