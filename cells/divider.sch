v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -570 0 0 {name=p2 lab=tap_low}
C {opin.sym} -400 -540 0 0 {name=p3 lab=tap_high}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R1
L=95
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 30 0 1 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {upper leg, tap_low at 0.38 V in} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 0 0 0 {name=R2
L=95
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 30 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {upper leg, tap_low at 0.38 V in} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 0 0 0 {name=R3
L=95
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 30 0 1 {name=l12 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {upper leg, tap_low at 0.38 V in} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 0 0 0 {name=R4
L=102.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 -30 0 1 {name=l14 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 780 30 0 1 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} 760 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {middle leg, tap_high at 0.47 V in} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 0 0 0 {name=R5
L=102.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1040 30 0 1 {name=l18 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {middle leg, tap_high at 0.47 V in} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 0 0 0 {name=R6
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l20 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 1300 30 0 1 {name=l21 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 220 0 0 {name=R7
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l23 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 250 0 1 {name=l24 sig_type=std_logic lab=n7}
C {lab_pin.sym} -20 220 0 0 {name=l25 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 220 0 0 {name=R8
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 190 0 1 {name=l26 sig_type=std_logic lab=n7}
C {lab_pin.sym} 260 250 0 1 {name=l27 sig_type=std_logic lab=n8}
C {lab_pin.sym} 240 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 220 0 0 {name=R9
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 190 0 1 {name=l29 sig_type=std_logic lab=n8}
C {lab_pin.sym} 520 250 0 1 {name=l30 sig_type=std_logic lab=n9}
C {lab_pin.sym} 500 220 0 0 {name=l31 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 220 0 0 {name=R10
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 190 0 1 {name=l32 sig_type=std_logic lab=n9}
C {lab_pin.sym} 780 250 0 1 {name=l33 sig_type=std_logic lab=n10}
C {lab_pin.sym} 760 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 220 0 0 {name=R11
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 190 0 1 {name=l35 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1040 250 0 1 {name=l36 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1020 220 0 0 {name=l37 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 220 0 0 {name=R12
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 190 0 1 {name=l38 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1300 250 0 1 {name=l39 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1280 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 1340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 440 0 0 {name=R13
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 410 0 1 {name=l41 sig_type=std_logic lab=n12}
C {lab_pin.sym} 0 470 0 1 {name=l42 sig_type=std_logic lab=n13}
C {lab_pin.sym} -20 440 0 0 {name=l43 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 440 0 0 {name=R14
L=96.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 410 0 1 {name=l44 sig_type=std_logic lab=n13}
C {lab_pin.sym} 260 470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l46 sig_type=std_logic lab=vss}
T {lower leg, equal segments for ratio matching} 300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l47 sig_type=std_logic lab=tap_low}
C {lab_pin.sym} 520 470 0 1 {name=l48 sig_type=std_logic lab=vss}
T {tap_low filter, over 2 us at low R and C} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=C2 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 1 {name=l49 sig_type=std_logic lab=tap_high}
C {lab_pin.sym} 780 470 0 1 {name=l50 sig_type=std_logic lab=vss}
T {tap_high filter, over 2 us at low R and C} 820 480 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -30 0 0 {name=lw1 lab=tap_low}
C {lab_pin.sym} 2000 30 0 0 {name=lw2 lab=vss}
T {wire load} 2020 -10 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -30 0 0 {name=lw3 lab=tap_high}
C {lab_pin.sym} 2100 30 0 0 {name=lw4 lab=vss}
T {wire load} 2120 -10 0 0 0.2 0.2 {}
