v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -560 0 0 {name=p1 lab=vin}
C {iopin.sym} -500 -530 0 0 {name=p2 lab=tap_low}
C {iopin.sym} -500 -500 0 0 {name=p3 lab=tap_high}
C {iopin.sym} -500 -470 0 0 {name=p4 lab=lo1}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=lo2}
C {iopin.sym} -500 -410 0 0 {name=p6 lab=vss}
T {string} -40 -540 0 0 0.2 0.2 {}
T {0.789 and 0.638 of VIN at the taps} 160 -290 0 0 0.2 0.2 {}
T {string, lower part} -260 200 0 0 0.2 0.2 {}
T {hysteresis, shorted while lo1 is high} 440 700 0 0 0.2 0.2 {}
T {hysteresis, shorted while lo2 is high} 440 810 0 0 0.2 0.2 {}
T {hysteresis switches and filters} 240 600 0 0 0.2 0.2 {}
T {tap filters} 380 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -400 0 0 {name=R1
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -320 0 0 {name=R2
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -240 0 0 {name=R3
L=91.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -160 0 0 {name=R4
L=107.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -80 0 0 {name=R5
L=107.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R6
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 80 0 0 {name=R7
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=R8
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 240 0 0 {name=R9
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=R10
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R11
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=R12
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 560 0 0 {name=R13
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 640 0 0 {name=R14
L=90.99
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 720 0 0 {name=R15
L=46.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=R16
L=15.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 720 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MS2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -170 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -10 0 0 {name=C2 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {capa.sym} 520 -170 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 520 -10 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
N -20 -400 -40 -400 {}
N -20 -320 -40 -320 {}
N 0 -370 0 -350 {}
N -20 -240 -40 -240 {}
N 0 -290 0 -270 {}
N -20 -160 -40 -160 {}
N 0 -210 0 -200 {}
N 0 -200 0 -190 {}
N -20 -80 -40 -80 {}
N 0 -130 0 -110 {}
N -20 0 -40 0 {}
N 0 -50 0 -40 {}
N 0 -40 0 -30 {}
N -20 80 -40 80 {}
N 0 30 0 50 {}
N -20 160 -40 160 {}
N 0 110 0 130 {}
N -20 240 -40 240 {}
N 0 190 0 200 {}
N 0 200 0 210 {}
N -20 320 -40 320 {}
N -20 400 -40 400 {}
N 0 350 0 370 {}
N -20 480 -40 480 {}
N 0 430 0 450 {}
N -20 560 -40 560 {}
N 0 510 0 530 {}
N -20 640 -40 640 {}
N 0 590 0 610 {}
N -20 720 -40 720 {}
N 0 670 0 680 {}
N 0 680 0 690 {}
N -20 800 -40 800 {}
N 0 750 0 760 {}
N 0 760 0 770 {}
N 0 270 0 290 {}
N -40 -400 -40 -320 {}
N -40 -320 -40 -240 {}
N -40 -240 -40 -160 {}
N -40 -160 -40 -80 {}
N -40 -80 -40 0 {}
N -40 0 -40 80 {}
N -40 80 -40 160 {}
N -40 160 -40 240 {}
N -40 240 -40 320 {}
N -40 320 -40 400 {}
N -40 400 -40 480 {}
N -40 480 -40 560 {}
N -40 560 -40 640 {}
N -40 640 -40 720 {}
N -40 720 -40 800 {}
N -40 800 -40 880 {}
N 0 200 40 200 {}
N 160 680 160 700 {}
N 160 760 160 780 {}
N 0 830 0 880 {}
N 0 -430 0 -470 {}
N 0 -470 -80 -470 {}
N 0 680 160 680 {}
N 160 680 320 680 {}
N 320 680 320 690 {}
N 320 750 320 760 {}
N 320 760 320 770 {}
N 320 760 160 760 {}
N 160 760 0 760 {}
N 320 830 320 880 {}
N 320 800 320 830 {}
N -40 880 0 880 {}
N 0 880 320 880 {}
N 0 -200 400 -200 {}
N 400 -200 520 -200 {}
N 520 -200 600 -200 {}
N 400 -140 400 -110 {}
N 520 -140 520 -110 {}
N 0 -40 400 -40 {}
N 400 -40 520 -40 {}
N 520 -40 600 -40 {}
N 400 20 400 50 {}
N 520 20 520 50 {}
C {lab_pin.sym} 40 200 0 1 {name=l1 sig_type=std_logic lab=n8}
C {lab_pin.sym} 160 700 1 1 {name=l2 sig_type=std_logic lab=n14}
C {lab_pin.sym} 160 780 1 1 {name=l3 sig_type=std_logic lab=n15}
C {lab_pin.sym} -80 -470 0 0 {name=l4 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 720 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l6 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 280 800 0 0 {name=l7 sig_type=std_logic lab=lo2}
C {lab_pin.sym} -40 880 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -200 0 1 {name=l9 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 400 -110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -40 0 1 {name=l12 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 400 50 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l14 sig_type=std_logic lab=vss}
