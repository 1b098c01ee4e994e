v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=phi1}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=phi2}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=en}
C {opin.sym} -300 -410 0 0 {name=p4 lab=pu1}
C {opin.sym} -300 -380 0 0 {name=p5 lab=pu2}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vg}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=vout}
C {iopin.sym} -300 -290 0 0 {name=p8 lab=vss}
T {long pfets: off leakage at ff} 60 -170 0 0 0.2 0.2 {}
T {level up to vg} 680 -230 0 0 0.2 0.2 {}
T {ten pull-up gates in 10 ns} 1110 -150 0 0 0.2 0.2 {}
T {long pfets: off leakage at ff} 60 330 0 0 0.2 0.2 {}
T {level up to vg} 680 270 0 0 0.2 0.2 {}
T {ten pull-up gates in 10 ns} 1110 350 0 0 0.2 0.2 {}
T {wire load} 1200 60 0 0 0.2 0.2 {}
T {wire load} 1200 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MA1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -100 0 0 {name=MB1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MD1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -100 0 0 {name=ME1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 60 0 0 {name=MF1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 60 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 60 0 1 {name=MT1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -100 0 1 {name=MU1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -100 0 0 {name=MV1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -100 0 0 {name=MO1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 60 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MA2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 400 0 0 {name=MB2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MC2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=MD2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 400 0 0 {name=ME2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 560 0 0 {name=MF2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 560 0 0 {name=MS2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 560 0 1 {name=MT2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 400 0 1 {name=MU2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=MV2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 400 0 0 {name=MO2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 560 0 0 {name=MN2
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
C {capa.sym} 1180 10 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire load"}
C {capa.sym} 1180 510 0 0 {name=CW2 m=1 value=50f footprint=1206 device="wire load"}
N 20 -100 20 -130 {}
N 240 -100 240 -130 {}
N 20 120 20 150 {}
N 20 -130 20 -180 {}
N 240 -130 240 -180 {}
N 20 -70 20 -40 {}
N 240 -70 240 -40 {}
N 20 -40 240 -40 {}
N 240 -40 290 -40 {}
N 290 -40 340 -40 {}
N 20 -40 20 -10 {}
N 20 50 20 70 {}
N 20 70 20 90 {}
N 20 70 60 70 {}
N 20 150 20 200 {}
N -20 -100 -20 -40 {}
N -20 -40 -20 20 {}
N -20 -40 -60 -40 {}
N 290 -40 290 -10 {}
N 380 -100 380 -130 {}
N 380 60 380 90 {}
N 380 -130 380 -180 {}
N 380 90 380 200 {}
N 340 -100 340 -40 {}
N 340 -40 340 60 {}
N 380 -70 380 -20 {}
N 380 -20 380 30 {}
N 0 -180 20 -180 {}
N 20 -180 240 -180 {}
N 240 -180 380 -180 {}
N 660 -100 660 -130 {}
N 860 -100 860 -130 {}
N 660 60 660 90 {}
N 860 60 860 90 {}
N 380 -20 500 -20 {}
N 500 -20 560 -20 {}
N 560 -20 560 60 {}
N 560 60 620 60 {}
N 500 -20 500 10 {}
N 660 -70 660 -30 {}
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 860 -70 860 -50 {}
N 860 -50 860 0 {}
N 860 0 860 30 {}
N 700 -100 700 -50 {}
N 700 -50 860 -50 {}
N 820 -100 820 -30 {}
N 820 -30 660 -30 {}
N 660 0 700 0 {}
N 860 0 900 0 {}
N 660 -130 660 -180 {}
N 860 -130 860 -180 {}
N 660 90 660 200 {}
N 860 90 860 200 {}
N 1100 -100 1100 -130 {}
N 1100 60 1100 90 {}
N 1100 -130 1100 -180 {}
N 1100 90 1100 200 {}
N 1060 -100 1060 -20 {}
N 1060 -20 1060 60 {}
N 1060 -20 1020 -20 {}
N 1100 -70 1100 -20 {}
N 1100 -20 1100 30 {}
N 1100 -20 1180 -20 {}
N 1180 -20 1240 -20 {}
N 1180 40 1180 200 {}
N 660 -180 860 -180 {}
N 860 -180 1100 -180 {}
N 20 200 380 200 {}
N 380 200 660 200 {}
N 660 200 860 200 {}
N 860 200 1100 200 {}
N 1100 200 1180 200 {}
N 20 400 20 370 {}
N 240 400 240 370 {}
N 20 620 20 650 {}
N 20 370 20 320 {}
N 240 370 240 320 {}
N 20 430 20 460 {}
N 240 430 240 460 {}
N 20 460 240 460 {}
N 240 460 290 460 {}
N 290 460 340 460 {}
N 20 460 20 490 {}
N 20 550 20 570 {}
N 20 570 20 590 {}
N 20 570 60 570 {}
N 20 650 20 700 {}
N -20 400 -20 460 {}
N -20 460 -20 520 {}
N -20 460 -60 460 {}
N 290 460 290 490 {}
N 380 400 380 370 {}
N 380 560 380 590 {}
N 380 370 380 320 {}
N 380 590 380 700 {}
N 340 400 340 460 {}
N 340 460 340 560 {}
N 380 430 380 480 {}
N 380 480 380 530 {}
N 0 320 20 320 {}
N 20 320 240 320 {}
N 240 320 380 320 {}
N 660 400 660 370 {}
N 860 400 860 370 {}
N 660 560 660 590 {}
N 860 560 860 590 {}
N 380 480 500 480 {}
N 500 480 560 480 {}
N 560 480 560 560 {}
N 560 560 620 560 {}
N 500 480 500 510 {}
N 660 430 660 470 {}
N 660 470 660 500 {}
N 660 500 660 530 {}
N 860 430 860 450 {}
N 860 450 860 500 {}
N 860 500 860 530 {}
N 700 400 700 450 {}
N 700 450 860 450 {}
N 820 400 820 470 {}
N 820 470 660 470 {}
N 660 500 700 500 {}
N 860 500 900 500 {}
N 660 370 660 320 {}
N 860 370 860 320 {}
N 660 590 660 700 {}
N 860 590 860 700 {}
N 1100 400 1100 370 {}
N 1100 560 1100 590 {}
N 1100 370 1100 320 {}
N 1100 590 1100 700 {}
N 1060 400 1060 480 {}
N 1060 480 1060 560 {}
N 1060 480 1020 480 {}
N 1100 430 1100 480 {}
N 1100 480 1100 530 {}
N 1100 480 1180 480 {}
N 1180 480 1240 480 {}
N 1180 540 1180 700 {}
N 660 320 860 320 {}
N 860 320 1100 320 {}
N 20 700 380 700 {}
N 380 700 660 700 {}
N 660 700 860 700 {}
N 860 700 1100 700 {}
N 1100 700 1180 700 {}
C {lab_pin.sym} 60 70 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 20 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -40 0 0 {name=l3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 290 -10 1 1 {name=l6 sig_type=std_logic lab=na1}
C {lab_pin.sym} 0 -180 0 0 {name=l7 sig_type=std_logic lab=vout}
C {lab_pin.sym} 500 10 1 1 {name=l8 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 900 0 0 1 {name=l10 sig_type=std_logic lab=q1}
C {lab_pin.sym} 900 60 0 1 {name=l11 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1020 -20 0 0 {name=l12 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1240 -20 0 1 {name=l13 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 660 -180 0 0 {name=l14 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 570 0 1 {name=l16 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 520 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 460 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 200 400 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 620 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 290 490 1 1 {name=l21 sig_type=std_logic lab=na2}
C {lab_pin.sym} 0 320 0 0 {name=l22 sig_type=std_logic lab=vout}
C {lab_pin.sym} 500 510 1 1 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 700 500 0 1 {name=l24 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 900 500 0 1 {name=l25 sig_type=std_logic lab=q2}
C {lab_pin.sym} 900 560 0 1 {name=l26 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1020 480 0 0 {name=l27 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1240 480 0 1 {name=l28 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 660 320 0 0 {name=l29 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 700 0 0 {name=l30 sig_type=std_logic lab=vss}
