v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -390 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -330 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=vout}
C {iopin.sym} -300 -270 0 0 {name=p6 lab=vss}
T {input stage} -40 -260 0 0 0.2 0.2 {}
T {tail, 1:1 with the bias} 240 -170 0 0 0.2 0.2 {}
T {area for 7 mV offset at VIN} -60 60 0 0 0.2 0.2 {}
T {large for matching} 140 210 0 0 0.2 0.2 {}
T {hysteresis sink, 0.07 of M4} 580 300 0 0 0.2 0.2 {}
T {on above the threshold} 580 200 0 0 0.2 0.2 {}
T {second stage} 860 -260 0 0 0.2 0.2 {}
T {compares o1 with d1} 1000 40 0 0 0.2 0.2 {}
T {output} 1400 -260 0 0 0.2 0.2 {}
T {long to limit crowbar} 1700 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=MT
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=14
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 1 {name=M2
W=14
L=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 160 0 1 {name=M3
W=4
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 160 0 0 {name=M4
W=4
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=MH1
W=0.42
L=15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 0 {name=MH2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {capa.sym} 640 90 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 -120 0 0 {name=MT2
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 1 {name=MD1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MD2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 160 0 1 {name=ME1
W=0.42
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 160 0 0 {name=ME2
W=0.42
L=2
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
C {capa.sym} 1300 110 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 80 0 0 {name=MC1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -60 0 0 {name=MC2
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -60 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 80 0 0 {name=M12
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {capa.sym} 1560 40 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 1780 40 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
N 220 -150 220 -200 {}
N 220 -120 220 -150 {}
N 20 0 20 -30 {}
N 380 0 380 -30 {}
N 20 160 20 190 {}
N 380 160 380 190 {}
N 540 260 540 290 {}
N 20 -30 20 -60 {}
N 20 -60 220 -60 {}
N 220 -60 380 -60 {}
N 380 -60 380 -30 {}
N 220 -90 220 -60 {}
N 20 30 20 100 {}
N 20 100 20 130 {}
N 380 30 380 60 {}
N 380 60 380 130 {}
N 60 160 100 160 {}
N 100 160 340 160 {}
N 20 100 100 100 {}
N 100 100 100 160 {}
N 100 100 160 100 {}
N 380 60 540 60 {}
N 540 60 640 60 {}
N 540 130 540 60 {}
N 640 60 700 60 {}
N 540 190 540 230 {}
N 20 190 20 320 {}
N 380 190 380 320 {}
N 540 290 540 320 {}
N 640 120 640 320 {}
N 1050 -150 1050 -200 {}
N 1050 -120 1050 -150 {}
N 1180 0 1180 -30 {}
N 920 0 920 -30 {}
N 920 160 920 190 {}
N 1180 160 1180 190 {}
N 920 -30 920 -60 {}
N 920 -60 1050 -60 {}
N 1050 -60 1180 -60 {}
N 1180 -60 1180 -30 {}
N 1050 -90 1050 -60 {}
N 920 30 920 100 {}
N 920 100 920 130 {}
N 1180 30 1180 80 {}
N 1180 80 1180 130 {}
N 960 160 1000 160 {}
N 1000 160 1140 160 {}
N 920 100 1000 100 {}
N 1000 100 1000 160 {}
N 920 190 920 320 {}
N 1180 190 1180 320 {}
N 1300 140 1300 320 {}
N 1180 80 1300 80 {}
N 1300 80 1340 80 {}
N 1340 80 1380 80 {}
N 1380 80 1400 80 {}
N 1440 -90 1440 -200 {}
N 1440 -60 1440 -90 {}
N 1440 80 1440 110 {}
N 1680 -60 1680 -90 {}
N 1680 80 1680 110 {}
N 1440 -30 1440 10 {}
N 1440 10 1440 50 {}
N 1440 10 1490 10 {}
N 1490 10 1560 10 {}
N 1560 10 1640 10 {}
N 1640 -60 1640 10 {}
N 1640 10 1640 80 {}
N 1680 -90 1680 -200 {}
N 1680 -30 1680 10 {}
N 1680 10 1680 50 {}
N 1680 10 1780 10 {}
N 1780 10 1840 10 {}
N 1440 110 1440 320 {}
N 1560 70 1560 320 {}
N 1680 110 1680 320 {}
N 1780 70 1780 320 {}
N 220 -200 1050 -200 {}
N 1050 -200 1440 -200 {}
N 1440 -200 1680 -200 {}
N 20 320 380 320 {}
N 380 320 540 320 {}
N 540 320 640 320 {}
N 640 320 920 320 {}
N 920 320 1180 320 {}
N 1180 320 1300 320 {}
N 1300 320 1440 320 {}
N 1440 320 1560 320 {}
N 1560 320 1680 320 {}
N 1680 320 1780 320 {}
C {lab_pin.sym} 180 -120 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 160 100 0 1 {name=l4 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 60 0 1 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 500 160 0 0 {name=l6 sig_type=std_logic lab=out3}
C {lab_pin.sym} 540 160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1010 -120 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1340 80 3 1 {name=l12 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1400 -60 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1490 10 0 1 {name=l14 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1840 10 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -200 0 0 {name=l16 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 320 0 0 {name=l17 sig_type=std_logic lab=vss}
