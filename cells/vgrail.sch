v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=phi1}
C {iopin.sym} -300 -530 0 0 {name=p2 lab=vin}
C {iopin.sym} -300 -500 0 0 {name=p3 lab=vout}
C {opin.sym} -300 -470 0 0 {name=p4 lab=vg}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=vss}
T {passes vout until vb reaches the stack} 470 -260 0 0 0.2 0.2 {}
T {stack sets the limit of vb} 300 190 0 0 0.2 0.2 {}
T {switched-capacitor pull-down, about f Cs} 620 130 0 0 0.2 0.2 {}
T {n-well on vout: off while n1 is at vout} 1240 -230 0 0 0.2 0.2 {}
T {plates in antiphase} 1550 80 0 0 0.2 0.2 {}
T {restores the low top to vin} 1660 150 0 0 0.2 0.2 {}
T {wide, short: passes vg at 0.7 V of vout, ss} 1660 -230 0 0 0.2 0.2 {}
T {restores the low top to vin} 1980 150 0 0 0.2 0.2 {}
T {wide, short: passes vg at 0.7 V of vout, ss} 2040 -230 0 0 0.2 0.2 {}
T {wire load} 2410 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 1 {name=MLIM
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 1 {name=MK1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 1 {name=MK2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 100 0 1 {name=MK3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 0 0 {name=MM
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -200 0 0 {name=MPD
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -200 0 1 {name=MPM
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -80 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 20 0 0 {name=MS2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 0 0 0 {name=CS model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -130 0 0 {name=CVB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -60 0 0 {name=MI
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 80 0 0 {name=MJ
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MDP1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 40 0 0 {name=MDN1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -100 0 0 {name=MDP2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 40 0 0 {name=MDN2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -30 1 0 {name=CF1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=3 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 40 0 1 {name=MR1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -100 0 1 {name=MX1
W=6
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -30 3 0 {name=CF2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=3 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 40 0 0 {name=MR2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=MX2
W=6
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -150 0 0 {name=CVG model=cap_mim_m3_1 W=31.5 L=31.5 MF=2 spiceprefix=X}
C {capa.sym} 2420 -150 0 0 {name=CW m=1 value=100f footprint=1206 device="wire load"}
N 80 -60 80 -90 {}
N 80 80 80 110 {}
N 80 -90 80 -300 {}
N 80 110 80 250 {}
N 40 -60 40 10 {}
N 40 10 40 80 {}
N 40 10 0 10 {}
N 80 -30 80 10 {}
N 80 10 80 50 {}
N 80 10 140 10 {}
N 420 -200 420 -230 {}
N 720 -200 720 -230 {}
N 1000 -200 1000 -230 {}
N 420 100 420 130 {}
N 1000 100 1000 130 {}
N 720 20 720 50 {}
N 420 -230 420 -300 {}
N 720 -230 720 -300 {}
N 1000 -230 1000 -300 {}
N 420 -170 420 -160 {}
N 420 -160 420 -150 {}
N 420 -150 420 -130 {}
N 420 -70 420 -60 {}
N 420 -60 420 -50 {}
N 420 -50 420 -30 {}
N 420 30 420 40 {}
N 420 40 420 50 {}
N 420 50 420 70 {}
N 420 130 420 250 {}
N 420 -150 460 -150 {}
N 460 -150 460 -100 {}
N 420 -50 460 -50 {}
N 460 -50 460 0 {}
N 420 50 460 50 {}
N 460 50 460 100 {}
N 420 -160 250 -160 {}
N 250 -160 200 -160 {}
N 250 -100 250 250 {}
N 460 -200 540 -200 {}
N 540 -200 540 -170 {}
N 540 -170 540 -140 {}
N 540 -140 720 -140 {}
N 720 -170 720 -140 {}
N 720 -140 720 -110 {}
N 720 -50 720 -30 {}
N 720 -30 720 -10 {}
N 720 -30 880 -30 {}
N 720 50 720 70 {}
N 880 30 880 60 {}
N 760 -200 940 -200 {}
N 940 -200 960 -200 {}
N 1000 -150 940 -150 {}
N 940 -150 940 -200 {}
N 1000 -170 1000 -150 {}
N 1000 -150 1000 -40 {}
N 1000 -40 1000 70 {}
N 460 100 960 100 {}
N 1000 130 1000 250 {}
N 0 -300 80 -300 {}
N 80 -300 420 -300 {}
N 420 -300 720 -300 {}
N 720 -300 1000 -300 {}
N 80 250 250 250 {}
N 250 250 420 250 {}
N 420 250 1000 250 {}
N 1220 40 1220 70 {}
N 1460 -100 1460 -130 {}
N 1460 40 1460 70 {}
N 1180 -100 1180 -30 {}
N 1180 -30 1180 40 {}
N 1180 -30 1140 -30 {}
N 1220 -70 1220 -30 {}
N 1220 -30 1220 10 {}
N 1420 -100 1420 -30 {}
N 1420 -30 1420 40 {}
N 1220 -30 1340 -30 {}
N 1340 -30 1420 -30 {}
N 1340 -30 1340 -60 {}
N 1460 -70 1460 -30 {}
N 1460 -30 1460 10 {}
N 1220 -130 1220 -160 {}
N 1460 -130 1460 -160 {}
N 1220 -160 1460 -160 {}
N 1220 70 1220 120 {}
N 1460 70 1460 120 {}
N 1220 120 1460 120 {}
N 1460 -30 1500 -30 {}
N 1630 -30 1600 -30 {}
N 1690 -30 1820 -30 {}
N 1820 -70 1820 -30 {}
N 1820 -30 1820 -10 {}
N 1820 -10 1820 10 {}
N 2020 -70 2020 -50 {}
N 2020 -50 2020 -30 {}
N 2020 -30 2020 -10 {}
N 2020 -10 2020 10 {}
N 1860 -100 1860 -50 {}
N 1860 -50 1860 40 {}
N 1980 -100 1980 -30 {}
N 1980 -30 1980 40 {}
N 1820 -30 1980 -30 {}
N 2020 -50 1860 -50 {}
N 2020 -30 2150 -30 {}
N 2210 -30 2240 -30 {}
N 1820 -100 1820 -130 {}
N 2020 -100 2020 -130 {}
N 1820 -130 1820 -180 {}
N 2020 -130 2020 -180 {}
N 1820 -180 2020 -180 {}
N 2020 -180 2320 -180 {}
N 2320 -180 2420 -180 {}
N 2420 -180 2480 -180 {}
N 2320 -120 2320 -90 {}
N 2420 -120 2420 -90 {}
N 1820 70 1820 120 {}
N 2020 70 2020 120 {}
N 1820 120 2020 120 {}
N 420 -60 380 -60 {}
N 420 40 380 40 {}
N 540 -170 510 -170 {}
N 1000 -40 1040 -40 {}
N 720 -50 760 -50 {}
N 1820 -10 1780 -10 {}
N 2020 -10 2060 -10 {}
C {lab_pin.sym} 0 10 0 0 {name=l1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 140 10 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -160 0 0 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} 680 -80 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 720 -80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 20 0 0 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 70 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -300 0 0 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 80 250 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1140 -30 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1340 -60 3 1 {name=l15 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -160 0 0 {name=l16 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 120 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2240 -30 0 1 {name=l20 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 40 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -180 0 1 {name=l23 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2320 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -90 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l26 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 -60 0 0 {name=l27 sig_type=std_logic lab=k1}
C {lab_pin.sym} 380 40 0 0 {name=l28 sig_type=std_logic lab=k2}
C {lab_pin.sym} 510 -170 0 0 {name=l29 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1040 -40 0 1 {name=l30 sig_type=std_logic lab=gm}
C {lab_pin.sym} 760 -50 0 1 {name=l31 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1780 -10 0 0 {name=l32 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2060 -10 0 1 {name=l33 sig_type=std_logic lab=t2}
