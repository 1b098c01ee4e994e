v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=tap_low}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=tap_high}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=lo1}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=lo2}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vss}
T {string} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {0.789 and 0.638 of VIN at the taps} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=vin}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R2
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R3
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=R4
L=107.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=R5
L=107.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 0 0 0 {name=R6
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R7
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=R8
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
N 200 -30 200 -100 {}
N 0 30 0 100 {}
N -100 -100 -100 100 {}
N -100 -100 200 -100 {}
N -100 100 0 100 {}
N 400 -30 400 -120 {}
N 200 30 200 120 {}
N -120 -120 -120 120 {}
N -120 -120 400 -120 {}
N -120 120 200 120 {}
N 800 -30 800 -140 {}
N 600 30 600 140 {}
N -140 -140 -140 140 {}
N -140 -140 800 -140 {}
N -140 140 600 140 {}
N 1200 -30 1200 -160 {}
N 1000 30 1000 160 {}
N -160 -160 -160 160 {}
N -160 -160 1200 -160 {}
N -160 160 1000 160 {}
N 1400 -30 1400 -180 {}
N 1200 30 1200 180 {}
N -180 -180 -180 180 {}
N -180 -180 1400 -180 {}
N -180 180 1200 180 {}
N 1400 30 1400 200 {}
C {lab_pin.sym} 1400 200 0 0 {name=l10 sig_type=std_logic lab=n8}
N 1000 -30 1000 -200 {}
N 800 30 800 220 {}
N -200 -200 -200 220 {}
N -200 -200 1000 -200 {}
N -200 220 800 220 {}
C {lab_pin.sym} -200 -200 0 0 {name=l11 sig_type=std_logic lab=tap_high}
N 600 -30 600 -220 {}
N 400 30 400 240 {}
N -220 -220 -220 240 {}
N -220 -220 600 -220 {}
N -220 240 400 240 {}
C {lab_pin.sym} -220 -220 0 0 {name=l12 sig_type=std_logic lab=tap_low}
T {string, lower part} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=R9
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 600 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 0 0 {name=R10
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=R11
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 600 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=R12
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=R13
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 600 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 600 0 0 {name=R14
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=R15
L=46.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {hysteresis, shorted while lo1 is high} 1140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 600 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 600 0 0 {name=R16
L=15.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {hysteresis, shorted while lo2 is high} 1340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 630 0 1 {name=l21 sig_type=std_logic lab=vss}
N 400 570 400 500 {}
N 200 630 200 700 {}
N -100 500 -100 700 {}
N -100 500 400 500 {}
N -100 700 200 700 {}
N 600 570 600 480 {}
N 400 630 400 720 {}
N -120 480 -120 720 {}
N -120 480 600 480 {}
N -120 720 400 720 {}
N 800 570 800 460 {}
N 600 630 600 740 {}
N -140 460 -140 740 {}
N -140 460 800 460 {}
N -140 740 600 740 {}
N 1000 570 1000 440 {}
N 800 630 800 760 {}
N -160 440 -160 760 {}
N -160 440 1000 440 {}
N -160 760 800 760 {}
N 1200 570 1200 420 {}
N 1000 630 1000 780 {}
N -180 420 -180 780 {}
N -180 420 1200 420 {}
N -180 780 1000 780 {}
C {lab_pin.sym} -180 420 0 0 {name=l22 sig_type=std_logic lab=n14}
N 1400 570 1400 400 {}
N 1200 630 1200 800 {}
N -200 400 -200 800 {}
N -200 400 1400 400 {}
N -200 800 1200 800 {}
C {lab_pin.sym} -200 400 0 0 {name=l23 sig_type=std_logic lab=n15}
N 0 570 0 380 {}
C {lab_pin.sym} 0 380 0 0 {name=l24 sig_type=std_logic lab=n8}
N 200 570 200 360 {}
N 0 630 0 820 {}
N -220 360 -220 820 {}
N -220 360 200 360 {}
N -220 820 0 820 {}
T {hysteresis switches and filters} -200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MS1
W=1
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
C {lab_pin.sym} 20 1200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MS2
W=1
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
C {lab_pin.sym} 220 1230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {tap filters} 340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1230 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C2 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1230 0 1 {name=l31 sig_type=std_logic lab=vss}
N -20 1200 -20 1300 {}
C {lab_pin.sym} -20 1300 0 0 {name=l32 sig_type=std_logic lab=lo1}
N 180 1200 180 1320 {}
C {lab_pin.sym} 180 1320 0 0 {name=l33 sig_type=std_logic lab=lo2}
N 20 1170 20 1100 {}
C {lab_pin.sym} 20 1100 0 0 {name=l34 sig_type=std_logic lab=n14}
N 220 1170 220 1080 {}
N 20 1230 20 1340 {}
N -100 1080 -100 1340 {}
N -100 1080 220 1080 {}
N -100 1340 20 1340 {}
C {lab_pin.sym} -100 1080 0 0 {name=l35 sig_type=std_logic lab=n15}
N 600 1170 600 1060 {}
N 1000 1170 1000 1060 {}
N 600 1060 1000 1060 {}
C {lab_pin.sym} 600 1060 0 0 {name=l36 sig_type=std_logic lab=tap_high}
N 400 1170 400 1040 {}
N 800 1170 800 1040 {}
N 400 1040 800 1040 {}
C {lab_pin.sym} 400 1040 0 0 {name=l37 sig_type=std_logic lab=tap_low}
