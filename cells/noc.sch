v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -550 0 0 {name=p1 lab=ck}
C {opin.sym} -200 -520 0 0 {name=p2 lab=phi1}
C {opin.sym} -200 -490 0 0 {name=p3 lab=phi2}
C {iopin.sym} -200 -460 0 0 {name=p4 lab=vin}
C {iopin.sym} -200 -430 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
W=0.84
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {clock inverter} -60 45 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as MP1} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP11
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vin}
T {nor, series pfets} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP12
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vin}
T {nor feedback from the buffered phase} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MN11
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
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nor pull-down} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=MN12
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
C {lab_pin.sym} 280 190 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 220 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 280 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MN11} 200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=MP13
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
C {lab_pin.sym} 540 250 0 1 {name=l25 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 220 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 190 0 1 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 220 0 1 {name=l28 sig_type=std_logic lab=vin}
T {predriver, pfet small: lvt pfets are far stronger below 0.5 V} 460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=MN13
W=16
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
C {lab_pin.sym} 800 190 0 1 {name=l29 sig_type=std_logic lab=m1}
C {lab_pin.sym} 760 220 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {predriver, sets the dead time with the driver pfet} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MP14
W=12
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
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 410 0 1 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=vin}
T {phase driver: 12 cell inputs and 0.2 pF, 5 ns at 0.5 V} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=MN14
W=36
L=0.35
nf=4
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
C {lab_pin.sym} 280 410 0 1 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 240 440 0 0 {name=l38 sig_type=std_logic lab=m1}
C {lab_pin.sym} 280 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {phase driver, nfet wide: the slow side at low vin} 200 485 0 0 0.2 0.2 {}
C {capa.sym} 520 440 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 410 0 1 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 520 470 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=MP21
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 470 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 760 440 0 0 {name=l44 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 800 410 0 1 {name=l45 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 440 0 1 {name=l46 sig_type=std_logic lab=vin}
T {nor, series pfets} 720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MP22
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 660 0 0 {name=l48 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 660 0 1 {name=l50 sig_type=std_logic lab=vin}
T {nor feedback from the buffered phase} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 660 0 0 {name=MN21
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
C {lab_pin.sym} 280 630 0 1 {name=l51 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 660 0 0 {name=l52 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 280 690 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l54 sig_type=std_logic lab=vss}
T {nor pull-down} 200 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=MN22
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
C {lab_pin.sym} 540 630 0 1 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 660 0 0 {name=l56 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 690 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l58 sig_type=std_logic lab=vss}
T {as MN21} 460 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 660 0 0 {name=MP23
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
C {lab_pin.sym} 800 690 0 1 {name=l59 sig_type=std_logic lab=m2}
C {lab_pin.sym} 760 660 0 0 {name=l60 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 630 0 1 {name=l61 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 660 0 1 {name=l62 sig_type=std_logic lab=vin}
T {predriver, pfet small: lvt pfets are far stronger below 0.5 V} 720 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=MN23
W=16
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
C {lab_pin.sym} 20 850 0 1 {name=l63 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 880 0 0 {name=l64 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 910 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l66 sig_type=std_logic lab=vss}
T {predriver, sets the dead time with the driver pfet} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 880 0 0 {name=MP24
W=12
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
C {lab_pin.sym} 280 910 0 1 {name=l67 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 240 880 0 0 {name=l68 sig_type=std_logic lab=m2}
C {lab_pin.sym} 280 850 0 1 {name=l69 sig_type=std_logic lab=vin}
C {lab_pin.sym} 280 880 0 1 {name=l70 sig_type=std_logic lab=vin}
T {phase driver: 12 cell inputs and 0.2 pF, 5 ns at 0.5 V} 200 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=MN24
W=36
L=0.35
nf=4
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
C {lab_pin.sym} 540 850 0 1 {name=l71 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 500 880 0 0 {name=l72 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 910 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l74 sig_type=std_logic lab=vss}
T {phase driver, nfet wide: the slow side at low vin} 460 925 0 0 0.2 0.2 {}
C {capa.sym} 780 880 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 850 0 1 {name=l75 sig_type=std_logic lab=m2}
C {lab_pin.sym} 780 910 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire load} 800 870 0 0 0.2 0.2 {}
T {cross-coupled nor from the buffered phases, so the gap holds at the cells} 0 -120 0 0 0.2 0.2 {}
