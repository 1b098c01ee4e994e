v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=phi1}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vin}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vout}
C {opin.sym} -200 -390 0 0 {name=p4 lab=vg}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MLIM
W=4
L=0.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=gl}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vout}
T {passes vout until vb reaches the stack} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MK1
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 270 -30 0 1 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 230 0 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 270 30 0 1 {name=l12 sig_type=std_logic lab=k1}
C {lab_pin.sym} 270 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {stack sets the limit of vb} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MK2
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=k1}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=k1}
C {lab_pin.sym} 520 30 0 1 {name=l16 sig_type=std_logic lab=k2}
C {lab_pin.sym} 520 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MK3
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 770 -30 0 1 {name=l18 sig_type=std_logic lab=k2}
C {lab_pin.sym} 730 0 0 0 {name=l19 sig_type=std_logic lab=k2}
C {lab_pin.sym} 770 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MM
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=gm}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1020 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MPD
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
C {lab_pin.sym} 1270 -30 0 1 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1230 0 0 0 {name=l27 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1270 30 0 1 {name=l28 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1270 0 0 1 {name=l29 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPM
W=1.68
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
C {lab_pin.sym} 20 270 0 1 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 300 0 0 {name=l31 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 330 0 1 {name=l32 sig_type=std_logic lab=gl}
C {lab_pin.sym} 20 300 0 1 {name=l33 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 300 0 0 {name=MS1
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
C {lab_pin.sym} 270 270 0 1 {name=l34 sig_type=std_logic lab=gl}
C {lab_pin.sym} 230 300 0 0 {name=l35 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 270 330 0 1 {name=l36 sig_type=std_logic lab=cs}
C {lab_pin.sym} 270 300 0 1 {name=l37 sig_type=std_logic lab=vss}
T {switched-capacitor pull-down, about f Cs} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MS2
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
C {lab_pin.sym} 520 270 0 1 {name=l38 sig_type=std_logic lab=cs}
C {lab_pin.sym} 480 300 0 0 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 330 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=CS model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l42 sig_type=std_logic lab=cs}
C {lab_pin.sym} 750 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CVB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l44 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 330 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MI
W=1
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
C {lab_pin.sym} 20 570 0 1 {name=l46 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 600 0 0 {name=l47 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 630 0 1 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 600 0 1 {name=l49 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 600 0 0 {name=MJ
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
C {lab_pin.sym} 270 570 0 1 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 230 600 0 0 {name=l51 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 270 630 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 600 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=MDP1
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 520 570 0 1 {name=l54 sig_type=std_logic lab=vb}
C {lab_pin.sym} 480 600 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 630 0 1 {name=l56 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 600 0 1 {name=l57 sig_type=std_logic lab=vout}
T {n-well on vout: off while n1 is at vout} 540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 600 0 0 {name=MDN1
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
C {lab_pin.sym} 770 570 0 1 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 730 600 0 0 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} 770 630 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 600 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MDP2
W=4
L=0.35
nf=2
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
C {lab_pin.sym} 1020 570 0 1 {name=l62 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 600 0 0 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 630 0 1 {name=l64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 600 0 1 {name=l65 sig_type=std_logic lab=vb}
T {plates in antiphase} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 600 0 0 {name=MDN2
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
C {lab_pin.sym} 1270 570 0 1 {name=l66 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1230 600 0 0 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1270 630 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 600 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CF1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l70 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 930 0 0 {name=l71 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 900 0 0 {name=MR1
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
C {lab_pin.sym} 270 870 0 1 {name=l72 sig_type=std_logic lab=t1}
C {lab_pin.sym} 230 900 0 0 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} 270 930 0 1 {name=l74 sig_type=std_logic lab=vin}
C {lab_pin.sym} 270 900 0 1 {name=l75 sig_type=std_logic lab=vss}
T {restores the low top to vin} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MX1
W=2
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
C {lab_pin.sym} 520 870 0 1 {name=l76 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 900 0 0 {name=l77 sig_type=std_logic lab=t2}
C {lab_pin.sym} 520 930 0 1 {name=l78 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 900 0 1 {name=l79 sig_type=std_logic lab=vg}
T {long: holds vg at ff} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 900 0 0 {name=CF2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=l80 sig_type=std_logic lab=t2}
C {lab_pin.sym} 750 930 0 0 {name=l81 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MR2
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
C {lab_pin.sym} 1020 870 0 1 {name=l82 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 900 0 0 {name=l83 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 930 0 1 {name=l84 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 900 0 1 {name=l85 sig_type=std_logic lab=vss}
T {restores the low top to vin} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 900 0 0 {name=MX2
W=2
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
C {lab_pin.sym} 1270 870 0 1 {name=l86 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1230 900 0 0 {name=l87 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1270 930 0 1 {name=l88 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1270 900 0 1 {name=l89 sig_type=std_logic lab=vg}
T {long: holds vg at ff} 1290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CVG model=cap_mim_m3_1 W=31.5 L=31.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l90 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 1230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 250 1200 0 0 {name=CW m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 1170 0 0 {name=l92 sig_type=std_logic lab=vg}
C {lab_pin.sym} 250 1230 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 290 1240 0 0 0.2 0.2 {}
