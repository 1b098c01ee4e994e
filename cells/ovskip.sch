v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=skip}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
T {divider} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {60 MOhm, trip 1.93 V} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R2
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R3
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R4
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=R5
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 0 0 0 {name=R6
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R7
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=R8
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=R9
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=R10
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1780 0 0 0 {name=l11 sig_type=std_logic lab=vss}
N 200 -30 200 -100 {}
N 0 30 0 100 {}
N -100 -100 -100 100 {}
N -100 -100 200 -100 {}
N -100 100 0 100 {}
N 1800 30 1800 120 {}
C {lab_pin.sym} 1800 120 0 0 {name=l12 sig_type=std_logic lab=r10}
N 400 -30 400 -120 {}
N 200 30 200 140 {}
N -120 -120 -120 140 {}
N -120 -120 400 -120 {}
N -120 140 200 140 {}
N 600 -30 600 -140 {}
N 400 30 400 160 {}
N -140 -140 -140 160 {}
N -140 -140 600 -140 {}
N -140 160 400 160 {}
C {lab_pin.sym} -140 -140 0 0 {name=l13 sig_type=std_logic lab=r3}
N 800 -30 800 -160 {}
N 600 30 600 180 {}
N -160 -160 -160 180 {}
N -160 -160 800 -160 {}
N -160 180 600 180 {}
N 1000 -30 1000 -180 {}
N 800 30 800 200 {}
N -180 -180 -180 200 {}
N -180 -180 1000 -180 {}
N -180 200 800 200 {}
N 1200 -30 1200 -200 {}
N 1000 30 1000 220 {}
N -200 -200 -200 220 {}
N -200 -200 1200 -200 {}
N -200 220 1000 220 {}
N 1400 -30 1400 -220 {}
N 1200 30 1200 240 {}
N -220 -220 -220 240 {}
N -220 -220 1400 -220 {}
N -220 240 1200 240 {}
N 1600 -30 1600 -240 {}
N 1400 30 1400 260 {}
N -240 -240 -240 260 {}
N -240 -240 1600 -240 {}
N -240 260 1400 260 {}
N 1800 -30 1800 -260 {}
N 1600 30 1600 280 {}
N -260 -260 -260 280 {}
N -260 -260 1800 -260 {}
N -260 280 1600 280 {}
T {divider, lower part} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=R11
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=R12
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 600 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=R13
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=R14
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 600 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=R15
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 600 0 0 {name=R16
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 600 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=R17
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {lower three set the trip} 1140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 600 0 0 {name=R18
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 600 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 600 0 0 {name=R19
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {compensates the tap} 1740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 1 {name=l24 sig_type=std_logic lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CB model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 630 0 1 {name=l25 sig_type=std_logic lab=vss}
N 0 570 0 500 {}
C {lab_pin.sym} 0 500 0 0 {name=l26 sig_type=std_logic lab=r10}
N 200 570 200 480 {}
N 0 630 0 700 {}
N -100 480 -100 700 {}
N -100 480 200 480 {}
N -100 700 0 700 {}
N 400 570 400 460 {}
N 200 630 200 720 {}
N -120 460 -120 720 {}
N -120 460 400 460 {}
N -120 720 200 720 {}
N 600 570 600 440 {}
N 400 630 400 740 {}
N -140 440 -140 740 {}
N -140 440 600 440 {}
N -140 740 400 740 {}
N 800 570 800 420 {}
N 600 630 600 760 {}
N -160 420 -160 760 {}
N -160 420 800 420 {}
N -160 760 600 760 {}
N 1000 570 1000 400 {}
N 800 630 800 780 {}
N -180 400 -180 780 {}
N -180 400 1000 400 {}
N -180 780 800 780 {}
N 1400 570 1400 380 {}
N 1200 630 1200 800 {}
N -200 380 -200 800 {}
N -200 380 1400 380 {}
N -200 800 1200 800 {}
N 1600 570 1600 360 {}
N 1400 630 1400 820 {}
N -220 360 -220 820 {}
N -220 360 1600 360 {}
N -220 820 1400 820 {}
N 1200 570 1200 340 {}
N 2000 570 2000 340 {}
N 1000 630 1000 840 {}
N 1800 630 1800 840 {}
N -240 340 -240 840 {}
N -240 340 2000 340 {}
N -240 840 1800 840 {}
C {lab_pin.sym} -240 340 0 0 {name=l27 sig_type=std_logic lab=tap}
T {input stage} -200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MT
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
T {tail, 1:1 with the bias} -60 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l28 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1200 0 1 {name=l29 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M1
W=4
L=2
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
T {small for a fast tap} 140 1250 0 0 0.2 0.2 {}
N 220 1200 240 1200 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 1 {name=M2
W=4
L=2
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
N 380 1200 360 1200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M3
W=1
L=4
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
T {mirror} 540 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 1 {name=M4
W=1
L=4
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
C {lab_pin.sym} 780 1230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MH1
W=0.42
L=20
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
T {hysteresis sink} 940 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MH2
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
T {on above the threshold} 1140 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1200 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1230 0 1 {name=l37 sig_type=std_logic lab=vss}
N 620 1170 620 1100 {}
N 220 1230 220 1300 {}
N 580 1200 580 1300 {}
N 820 1200 820 1300 {}
N 980 1200 980 1300 {}
N -100 1100 -100 1300 {}
N -100 1100 620 1100 {}
N -100 1300 980 1300 {}
C {lab_pin.sym} -100 1100 0 0 {name=l38 sig_type=std_logic lab=d1}
N 1020 1170 1020 1080 {}
N 1220 1230 1220 1320 {}
N -120 1080 -120 1320 {}
N -120 1080 1020 1080 {}
N -120 1320 1220 1320 {}
N 780 1170 780 1060 {}
N 1220 1170 1220 1060 {}
N 1400 1170 1400 1060 {}
N 380 1230 380 1340 {}
N -140 1060 -140 1340 {}
N -140 1060 1400 1060 {}
N -140 1340 380 1340 {}
C {lab_pin.sym} -140 1060 0 0 {name=l39 sig_type=std_logic lab=o1}
N 1180 1200 1180 1360 {}
C {lab_pin.sym} 1180 1360 0 0 {name=l40 sig_type=std_logic lab=sk3}
N 420 1200 420 1380 {}
C {lab_pin.sym} 420 1380 0 0 {name=l41 sig_type=std_logic lab=tap}
N 220 1170 220 1040 {}
N 380 1170 380 1040 {}
N 20 1230 20 1400 {}
N 240 1200 240 1400 {}
N 360 1200 360 1400 {}
N -160 1040 -160 1400 {}
N -160 1040 380 1040 {}
N -160 1400 360 1400 {}
N -20 1200 -20 1420 {}
C {lab_pin.sym} -20 1420 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 180 1200 180 1440 {}
C {lab_pin.sym} 180 1440 0 0 {name=l43 sig_type=std_logic lab=vref}
T {second stage} -200 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MT2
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
C {lab_pin.sym} 20 1770 0 1 {name=l44 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1800 0 1 {name=l45 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MD1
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
T {compares o1 with d1} 140 1850 0 0 0.2 0.2 {}
N 220 1800 240 1800 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 1 {name=MD2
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
N 380 1800 360 1800 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=ME1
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
C {lab_pin.sym} 620 1830 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 1 {name=ME2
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
C {lab_pin.sym} 780 1830 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1800 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1800 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1830 0 1 {name=l50 sig_type=std_logic lab=vss}
N 180 1800 180 1900 {}
C {lab_pin.sym} 180 1900 0 0 {name=l51 sig_type=std_logic lab=d1}
N 620 1770 620 1700 {}
N 380 1830 380 1920 {}
N 580 1800 580 1920 {}
N 820 1800 820 1920 {}
N -100 1700 -100 1920 {}
N -100 1700 620 1700 {}
N -100 1920 820 1920 {}
N 780 1770 780 1680 {}
N 1000 1770 1000 1680 {}
N 220 1830 220 1940 {}
N -120 1680 -120 1940 {}
N -120 1680 1000 1680 {}
N -120 1940 220 1940 {}
C {lab_pin.sym} -120 1680 0 0 {name=l52 sig_type=std_logic lab=e3}
N 420 1800 420 1960 {}
C {lab_pin.sym} 420 1960 0 0 {name=l53 sig_type=std_logic lab=o1}
N 220 1770 220 1660 {}
N 380 1770 380 1660 {}
N 20 1830 20 1980 {}
N 240 1800 240 1980 {}
N 360 1800 360 1980 {}
N -140 1660 -140 1980 {}
N -140 1660 380 1660 {}
N -140 1980 360 1980 {}
N -20 1800 -20 2000 {}
C {lab_pin.sym} -20 2000 0 0 {name=l54 sig_type=std_logic lab=vbp}
T {output} -200 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MC1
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
C {lab_pin.sym} 20 2430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=MC2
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
T {low while unbiased} 140 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2370 0 1 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 2400 0 1 {name=l58 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=MO1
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
C {lab_pin.sym} 420 2370 0 1 {name=l59 sig_type=std_logic lab=vout}
C {lab_pin.sym} 420 2400 0 1 {name=l60 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2400 0 0 {name=MO2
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
C {lab_pin.sym} 620 2430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2400 0 0 {name=MO3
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
T {long against leakage at ff} 740 2450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l63 sig_type=std_logic lab=vout}
C {lab_pin.sym} 820 2400 0 1 {name=l64 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2400 0 0 {name=MO4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 2430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2400 0 1 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2400 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 2430 0 1 {name=l68 sig_type=std_logic lab=vss}
N -20 2400 -20 2500 {}
C {lab_pin.sym} -20 2500 0 0 {name=l69 sig_type=std_logic lab=e3}
N 20 2370 20 2300 {}
N 1200 2370 1200 2300 {}
N 220 2430 220 2520 {}
N 380 2400 380 2520 {}
N 580 2400 580 2520 {}
N -100 2300 -100 2520 {}
N -100 2300 1200 2300 {}
N -100 2520 580 2520 {}
C {lab_pin.sym} -100 2300 0 0 {name=l70 sig_type=std_logic lab=sk3}
N 620 2370 620 2280 {}
N 1400 2370 1400 2280 {}
N 420 2430 420 2540 {}
N 780 2400 780 2540 {}
N 980 2400 980 2540 {}
N -120 2280 -120 2540 {}
N -120 2280 1400 2280 {}
N -120 2540 980 2540 {}
N 1020 2370 1020 2260 {}
N 820 2430 820 2560 {}
N -140 2260 -140 2560 {}
N -140 2260 1020 2260 {}
N -140 2560 820 2560 {}
C {lab_pin.sym} -140 2260 0 0 {name=l71 sig_type=std_logic lab=skip}
N 180 2400 180 2580 {}
C {lab_pin.sym} 180 2580 0 0 {name=l72 sig_type=std_logic lab=vbp}
