v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
T {PTAT core} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1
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
T {reference for every 2/4 mirror} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB2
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
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MB3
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
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MB4
W=1
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {8 units, n Ut ln 8 on the resistor} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=RB1
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {about 4 MOhm, 15 nA} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 0 0 0 {name=RB2
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RB3
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=RB4
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 30 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1000 -30 1000 -100 {}
N 800 30 800 100 {}
N -100 -100 -100 100 {}
N -100 -100 1000 -100 {}
N -100 100 800 100 {}
N 1200 -30 1200 -120 {}
N 1000 30 1000 120 {}
N -120 -120 -120 120 {}
N -120 -120 1200 -120 {}
N -120 120 1000 120 {}
N 1400 -30 1400 -140 {}
N 1200 30 1200 140 {}
N -140 -140 -140 140 {}
N -140 -140 1400 -140 {}
N -140 140 1200 140 {}
N 800 -30 800 -160 {}
N 620 30 620 160 {}
N -160 -160 -160 160 {}
N -160 -160 800 -160 {}
N -160 160 620 160 {}
N 420 -30 420 -180 {}
N 220 30 220 180 {}
N 380 0 380 180 {}
N 580 0 580 180 {}
N -180 -180 -180 180 {}
N -180 -180 420 -180 {}
N -180 180 580 180 {}
C {lab_pin.sym} -180 -180 0 0 {name=l13 sig_type=std_logic lab=vbn}
N 620 -30 620 -200 {}
N 20 30 20 200 {}
N -20 0 -20 200 {}
N 180 0 180 200 {}
N -200 -200 -200 200 {}
N -200 -200 620 -200 {}
N -200 200 180 200 {}
C {lab_pin.sym} -200 -200 0 0 {name=l14 sig_type=std_logic lab=vbp}
T {start-up} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {kicks the core as vout rises} -60 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l15 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MS1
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
T {start-up injector} 140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MS2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {off once biased} 340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l18 sig_type=std_logic lab=vss}
N 220 630 220 700 {}
N 380 600 380 700 {}
N 220 700 380 700 {}
C {lab_pin.sym} 220 700 0 0 {name=l19 sig_type=std_logic lab=vbn}
N 220 570 220 500 {}
C {lab_pin.sym} 220 500 0 0 {name=l20 sig_type=std_logic lab=vbp}
N 420 570 420 480 {}
N 0 630 0 720 {}
N 180 600 180 720 {}
N -100 480 -100 720 {}
N -100 480 420 480 {}
N -100 720 180 720 {}
