v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -550 0 0 {name=p1 lab=ro}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=vosc}
C {iopin.sym} -200 -490 0 0 {name=p3 lab=vin}
C {opin.sym} -200 -460 0 0 {name=p4 lab=ck}
C {iopin.sym} -200 -430 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
W=0.42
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=rob}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ro}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vosc}
T {as the ring's pfet} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN1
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
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=rob}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ro}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vosc}
T {a ring stage's size: loads ro as one stage does} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2
W=0.42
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
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=rod}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=rob}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vosc}
T {as MP1} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MN2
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
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=rod}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=rob}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vosc}
T {drives the mirror input at fan-out 2} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MN3
W=4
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
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=rod}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vosc}
T {mirror input, twice a ring stage} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=MN4
W=4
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
C {lab_pin.sym} 280 190 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 220 0 0 {name=l22 sig_type=std_logic lab=rob}
C {lab_pin.sym} 280 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l24 sig_type=std_logic lab=vosc}
T {pull-down of the shifted node, as MN3} 200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 250 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 220 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 190 0 1 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 220 0 1 {name=l28 sig_type=std_logic lab=vin}
T {mirror diode on vin} 460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=MP4
W=0.42
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 250 0 1 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 760 220 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 190 0 1 {name=l31 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 220 0 1 {name=l32 sig_type=std_logic lab=vin}
T {mirror output, no fight with MN4 when ro is low} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MP5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 410 0 1 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=vin}
T {first vin inverter} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=MN5
W=4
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
C {lab_pin.sym} 280 410 0 1 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 240 440 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {fan-out 2 into MN6 at 0.36 V} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=MP6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 470 0 1 {name=l41 sig_type=std_logic lab=ck}
C {lab_pin.sym} 500 440 0 0 {name=l42 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 410 0 1 {name=l43 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 440 0 1 {name=l44 sig_type=std_logic lab=vin}
T {drives the noc inputs} 460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=MN6
W=8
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
C {lab_pin.sym} 800 410 0 1 {name=l45 sig_type=std_logic lab=ck}
C {lab_pin.sym} 760 440 0 0 {name=l46 sig_type=std_logic lab=c}
C {lab_pin.sym} 800 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {nfet wide: the slow side at low vin} 720 485 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 630 0 1 {name=l49 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 690 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load} 20 650 0 0 0.2 0.2 {}
C {capa.sym} 260 660 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 630 0 1 {name=l51 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 690 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire load} 280 650 0 0 0.2 0.2 {}
T {current-mirror level shifter: no contention, so any vosc below vin shifts} 0 -120 0 0 0.2 0.2 {}
