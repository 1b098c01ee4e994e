v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vss}
T {PTAT core} -60 -260 0 0 0.2 0.2 {}
T {reference for every 2/4 mirror} -230 -160 0 0 0.2 0.2 {}
T {8 units, n Ut ln 8 on the resistor} -230 140 0 0 0.2 0.2 {}
T {about 4 MOhm, 15 nA} 150 370 0 0 0.2 0.2 {}
T {start-up} 440 -260 0 0 0.2 0.2 {}
T {kicks the core as vout rises} 510 -120 0 0 0.2 0.2 {}
T {start-up injector} 700 60 0 0 0.2 0.2 {}
T {off once biased} 530 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 1 {name=MB1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MB2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MB3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 1 {name=MB4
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 220 0 0 {name=RB1
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 300 0 0 {name=RB2
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 380 0 0 {name=RB3
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 460 0 0 {name=RB4
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -60 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 20 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 160 0 0 {name=MS2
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
N -20 -130 -20 -200 {}
N 220 -130 220 -200 {}
N 20 -100 60 -100 {}
N 60 -100 100 -100 {}
N 100 -100 180 -100 {}
N -20 -70 -20 -40 {}
N -20 -40 -20 70 {}
N -20 -40 60 -40 {}
N 60 -40 60 -100 {}
N 220 -70 220 40 {}
N 220 40 220 70 {}
N 20 100 140 100 {}
N 140 100 180 100 {}
N 220 40 140 40 {}
N 140 40 140 100 {}
N -20 250 -20 270 {}
N -20 330 -20 350 {}
N -20 410 -20 430 {}
N -20 130 -20 190 {}
N -20 490 -20 560 {}
N 220 130 220 560 {}
N -20 -100 -20 -130 {}
N 220 -100 220 -130 {}
N 220 100 220 130 {}
N 100 -100 100 -160 {}
N 100 -160 300 -160 {}
N 220 40 300 40 {}
N 480 -90 480 -200 {}
N 480 -30 480 20 {}
N 480 20 480 130 {}
N 480 20 600 20 {}
N 480 190 480 560 {}
N 640 -10 640 -60 {}
N 640 50 640 100 {}
N -20 -200 220 -200 {}
N 220 -200 480 -200 {}
N -20 560 220 560 {}
N 220 560 480 560 {}
C {lab_pin.sym} -40 220 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 380 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 460 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -160 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 40 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 160 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -60 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 100 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 560 0 0 {name=l14 sig_type=std_logic lab=vss}
