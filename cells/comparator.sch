v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vout}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
T {input stage} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT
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
T {tail, 1:1 with the bias} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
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
T {area for 7 mV offset at VIN} 140 50 0 0 0.2 0.2 {}
N 220 0 240 0 {}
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
N 380 0 360 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3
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
T {large for matching} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 1 {name=M4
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
C {lab_pin.sym} 780 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MH1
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
T {hysteresis sink, 0.07 of M4} 940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MH2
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
T {on above the threshold} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 1400 0 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 30 0 1 {name=l10 sig_type=std_logic lab=vss}
N 620 -30 620 -100 {}
N 220 30 220 100 {}
N 580 0 580 100 {}
N 820 0 820 100 {}
N 980 0 980 100 {}
N -100 -100 -100 100 {}
N -100 -100 620 -100 {}
N -100 100 980 100 {}
C {lab_pin.sym} -100 -100 0 0 {name=l11 sig_type=std_logic lab=d1}
N 1020 -30 1020 -120 {}
N 1220 30 1220 120 {}
N -120 -120 -120 120 {}
N -120 -120 1020 -120 {}
N -120 120 1220 120 {}
N 420 0 420 140 {}
C {lab_pin.sym} 420 140 0 0 {name=l12 sig_type=std_logic lab=inn}
N 180 0 180 160 {}
C {lab_pin.sym} 180 160 0 0 {name=l13 sig_type=std_logic lab=inp}
N 780 -30 780 -140 {}
N 1220 -30 1220 -140 {}
N 1400 -30 1400 -140 {}
N 380 30 380 180 {}
N -140 -140 -140 180 {}
N -140 -140 1400 -140 {}
N -140 180 380 180 {}
C {lab_pin.sym} -140 -140 0 0 {name=l14 sig_type=std_logic lab=o1}
N 1180 0 1180 200 {}
C {lab_pin.sym} 1180 200 0 0 {name=l15 sig_type=std_logic lab=out3}
N 220 -30 220 -160 {}
N 380 -30 380 -160 {}
N 20 30 20 220 {}
N 240 0 240 220 {}
N 360 0 360 220 {}
N -160 -160 -160 220 {}
N -160 -160 380 -160 {}
N -160 220 360 220 {}
N -20 0 -20 240 {}
C {lab_pin.sym} -20 240 0 0 {name=l16 sig_type=std_logic lab=vbp}
T {second stage} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MT2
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
C {lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 600 0 1 {name=l18 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MD1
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
T {compares o1 with d1} 140 650 0 0 0.2 0.2 {}
N 220 600 240 600 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 1 {name=MD2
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
N 380 600 360 600 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=ME1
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
C {lab_pin.sym} 620 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 1 {name=ME2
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
C {lab_pin.sym} 780 630 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1000 600 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 630 0 1 {name=l23 sig_type=std_logic lab=vss}
N 180 600 180 700 {}
C {lab_pin.sym} 180 700 0 0 {name=l24 sig_type=std_logic lab=d1}
N 620 570 620 500 {}
N 380 630 380 720 {}
N 580 600 580 720 {}
N 820 600 820 720 {}
N -100 500 -100 720 {}
N -100 500 620 500 {}
N -100 720 820 720 {}
N 420 600 420 740 {}
C {lab_pin.sym} 420 740 0 0 {name=l25 sig_type=std_logic lab=o1}
N 780 570 780 480 {}
N 1000 570 1000 480 {}
N 220 630 220 760 {}
N -120 480 -120 760 {}
N -120 480 1000 480 {}
N -120 760 220 760 {}
C {lab_pin.sym} -120 480 0 0 {name=l26 sig_type=std_logic lab=out2}
N 220 570 220 460 {}
N 380 570 380 460 {}
N 20 630 20 780 {}
N 240 600 240 780 {}
N 360 600 360 780 {}
N -140 460 -140 780 {}
N -140 460 380 460 {}
N -140 780 360 780 {}
N -20 600 -20 800 {}
C {lab_pin.sym} -20 800 0 0 {name=l27 sig_type=std_logic lab=vbp}
T {output} -200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MC1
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
C {lab_pin.sym} 20 1230 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MC2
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
C {lab_pin.sym} 220 1170 0 1 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 1200 0 1 {name=l31 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M11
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
T {long to limit crowbar} 340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l32 sig_type=std_logic lab=vout}
C {lab_pin.sym} 420 1200 0 1 {name=l33 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M12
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
C {lab_pin.sym} 620 1230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 800 1200 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1200 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1230 0 1 {name=l37 sig_type=std_logic lab=vss}
N 620 1170 620 1100 {}
N 1000 1170 1000 1100 {}
N 420 1230 420 1300 {}
N -100 1100 -100 1300 {}
N -100 1100 1000 1100 {}
N -100 1300 420 1300 {}
C {lab_pin.sym} -100 1100 0 0 {name=l38 sig_type=std_logic lab=out}
N -20 1200 -20 1320 {}
C {lab_pin.sym} -20 1320 0 0 {name=l39 sig_type=std_logic lab=out2}
N 20 1170 20 1080 {}
N 800 1170 800 1080 {}
N 220 1230 220 1340 {}
N 380 1200 380 1340 {}
N 580 1200 580 1340 {}
N -120 1080 -120 1340 {}
N -120 1080 800 1080 {}
N -120 1340 580 1340 {}
C {lab_pin.sym} -120 1080 0 0 {name=l40 sig_type=std_logic lab=out3}
N 180 1200 180 1360 {}
C {lab_pin.sym} 180 1360 0 0 {name=l41 sig_type=std_logic lab=vbp}
