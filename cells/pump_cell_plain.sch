v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=phi1}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=phi2}
C {ipin.sym} -200 -420 0 0 {name=p5 lab=run}
C {iopin.sym} -200 -450 0 0 {name=p6 lab=vin}
C {iopin.sym} -200 -480 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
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
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=top1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=top2}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=in}
T {36 um: about 4.6 kOhm at tt, 0.5 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 30 0 1 {name=l12 sig_type=std_logic lab=top1}
C {lab_pin.sym} 230 0 0 0 {name=l13 sig_type=std_logic lab=top2}
C {lab_pin.sym} 270 -30 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 270 0 0 1 {name=l15 sig_type=std_logic lab=out}
T {16 um: about 4 kOhm at tt, 0.5 V} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=12 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=top1}
C {lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=bot1}
T {24 pF drawn, 21.4 pF at ss} 540 40 0 0 0.2 0.2 {}
C {capa.sym} 750 0 0 0 {name=CB1 m=1 value=300f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 -30 0 0 {name=l18 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 750 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire load} 770 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=CT1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 -30 0 0 {name=l20 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1000 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {wire load} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MG1A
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 30 0 1 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1270 -30 0 1 {name=l24 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1270 0 0 1 {name=l25 sig_type=std_logic lab=vin}
T {phase load limit 2 um} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MG1B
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
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 330 0 1 {name=l28 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {phase load limit 2 um} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 300 0 0 {name=MG1C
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
C {lab_pin.sym} 270 330 0 1 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 230 300 0 0 {name=l31 sig_type=std_logic lab=run}
C {lab_pin.sym} 270 270 0 1 {name=l32 sig_type=std_logic lab=vin}
C {lab_pin.sym} 270 300 0 1 {name=l33 sig_type=std_logic lab=vin}
T {static: run at or above vin keeps it off} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MG1D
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
C {lab_pin.sym} 520 270 0 1 {name=l34 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 300 0 0 {name=l35 sig_type=std_logic lab=run}
C {lab_pin.sym} 520 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l37 sig_type=std_logic lab=vss}
T {wide: run may only reach vin} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 300 0 0 {name=MT1A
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 770 330 0 1 {name=l38 sig_type=std_logic lab=h1}
C {lab_pin.sym} 730 300 0 0 {name=l39 sig_type=std_logic lab=g1}
C {lab_pin.sym} 770 270 0 1 {name=l40 sig_type=std_logic lab=vin}
C {lab_pin.sym} 770 300 0 1 {name=l41 sig_type=std_logic lab=vin}
T {taper} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MT1B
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
C {lab_pin.sym} 1020 270 0 1 {name=l42 sig_type=std_logic lab=h1}
C {lab_pin.sym} 980 300 0 0 {name=l43 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l45 sig_type=std_logic lab=vss}
T {taper, fast fall} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 300 0 0 {name=MT1C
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 330 0 1 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1230 300 0 0 {name=l47 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1270 270 0 1 {name=l48 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1270 300 0 1 {name=l49 sig_type=std_logic lab=vin}
T {taper, fast rise: plate falls first} 1290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MT1D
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
C {lab_pin.sym} 20 570 0 1 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 630 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l53 sig_type=std_logic lab=vss}
T {taper} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=MD1A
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
C {lab_pin.sym} 270 630 0 1 {name=l54 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 230 600 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 270 570 0 1 {name=l56 sig_type=std_logic lab=vin}
C {lab_pin.sym} 270 600 0 1 {name=l57 sig_type=std_logic lab=vin}
T {12 um: about 5.5 kOhm at tt} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MD1B
W=28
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
C {lab_pin.sym} 520 570 0 1 {name=l58 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 480 600 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 630 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l61 sig_type=std_logic lab=vss}
T {28 um: about 6 kOhm at tt} 540 640 0 0 0.2 0.2 {}
C {capa.sym} 750 600 0 0 {name=CD1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 570 0 0 {name=l62 sig_type=std_logic lab=d1}
C {lab_pin.sym} 750 630 0 0 {name=l63 sig_type=std_logic lab=vss}
T {wire load} 770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MN2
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
C {lab_pin.sym} 1020 570 0 1 {name=l64 sig_type=std_logic lab=top2}
C {lab_pin.sym} 980 600 0 0 {name=l65 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1020 630 0 1 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 600 0 1 {name=l67 sig_type=std_logic lab=in}
T {36 um: about 4.6 kOhm at tt, 0.5 V} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 600 0 0 {name=MP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 630 0 1 {name=l68 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1230 600 0 0 {name=l69 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1270 570 0 1 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 1270 600 0 1 {name=l71 sig_type=std_logic lab=out}
T {16 um: about 4 kOhm at tt, 0.5 V} 1290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=12 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l72 sig_type=std_logic lab=top2}
C {lab_pin.sym} 0 930 0 0 {name=l73 sig_type=std_logic lab=bot2}
T {24 pF drawn, 21.4 pF at ss} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 250 900 0 0 {name=CB2 m=1 value=300f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 870 0 0 {name=l74 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 250 930 0 0 {name=l75 sig_type=std_logic lab=vss}
T {wire load} 270 940 0 0 0.2 0.2 {}
C {capa.sym} 500 900 0 0 {name=CT2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 870 0 0 {name=l76 sig_type=std_logic lab=top2}
C {lab_pin.sym} 500 930 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire load} 520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 900 0 0 {name=MG2A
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 770 930 0 1 {name=l78 sig_type=std_logic lab=g2}
C {lab_pin.sym} 730 900 0 0 {name=l79 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 770 870 0 1 {name=l80 sig_type=std_logic lab=vin}
C {lab_pin.sym} 770 900 0 1 {name=l81 sig_type=std_logic lab=vin}
T {phase load limit 2 um} 790 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MG2B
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
C {lab_pin.sym} 1020 870 0 1 {name=l82 sig_type=std_logic lab=g2}
C {lab_pin.sym} 980 900 0 0 {name=l83 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1020 930 0 1 {name=l84 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 900 0 1 {name=l85 sig_type=std_logic lab=vss}
T {phase load limit 2 um} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 900 0 0 {name=MG2C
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
C {lab_pin.sym} 1270 930 0 1 {name=l86 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1230 900 0 0 {name=l87 sig_type=std_logic lab=run}
C {lab_pin.sym} 1270 870 0 1 {name=l88 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1270 900 0 1 {name=l89 sig_type=std_logic lab=vin}
T {static: run at or above vin keeps it off} 1290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MG2D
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
C {lab_pin.sym} 20 1170 0 1 {name=l90 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1200 0 0 {name=l91 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l93 sig_type=std_logic lab=vss}
T {wide: run may only reach vin} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1200 0 0 {name=MT2A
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 1230 0 1 {name=l94 sig_type=std_logic lab=h2}
C {lab_pin.sym} 230 1200 0 0 {name=l95 sig_type=std_logic lab=g2}
C {lab_pin.sym} 270 1170 0 1 {name=l96 sig_type=std_logic lab=vin}
C {lab_pin.sym} 270 1200 0 1 {name=l97 sig_type=std_logic lab=vin}
T {taper} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MT2B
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
C {lab_pin.sym} 520 1170 0 1 {name=l98 sig_type=std_logic lab=h2}
C {lab_pin.sym} 480 1200 0 0 {name=l99 sig_type=std_logic lab=g2}
C {lab_pin.sym} 520 1230 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l101 sig_type=std_logic lab=vss}
T {taper, fast fall} 540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 1200 0 0 {name=MT2C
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 770 1230 0 1 {name=l102 sig_type=std_logic lab=d2}
C {lab_pin.sym} 730 1200 0 0 {name=l103 sig_type=std_logic lab=h2}
C {lab_pin.sym} 770 1170 0 1 {name=l104 sig_type=std_logic lab=vin}
C {lab_pin.sym} 770 1200 0 1 {name=l105 sig_type=std_logic lab=vin}
T {taper, fast rise: plate falls first} 790 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MT2D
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
C {lab_pin.sym} 1020 1170 0 1 {name=l106 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 1200 0 0 {name=l107 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1020 1230 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l109 sig_type=std_logic lab=vss}
T {taper} 1040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 1200 0 0 {name=MD2A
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
C {lab_pin.sym} 1270 1230 0 1 {name=l110 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1230 1200 0 0 {name=l111 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1270 1170 0 1 {name=l112 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1270 1200 0 1 {name=l113 sig_type=std_logic lab=vin}
T {12 um: about 5.5 kOhm at tt} 1290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MD2B
W=28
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
C {lab_pin.sym} 20 1470 0 1 {name=l114 sig_type=std_logic lab=bot2}
C {lab_pin.sym} -20 1500 0 0 {name=l115 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 1530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l117 sig_type=std_logic lab=vss}
T {28 um: about 6 kOhm at tt} 40 1540 0 0 0.2 0.2 {}
C {capa.sym} 250 1500 0 0 {name=CD2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 250 1470 0 0 {name=l118 sig_type=std_logic lab=d2}
C {lab_pin.sym} 250 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
T {wire load} 270 1540 0 0 0.2 0.2 {}
C {capa.sym} 500 1500 0 0 {name=CI m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 1470 0 0 {name=l120 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 1530 0 0 {name=l121 sig_type=std_logic lab=vss}
T {wire load} 520 1540 0 0 0.2 0.2 {}
C {capa.sym} 750 1500 0 0 {name=CO m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 1470 0 0 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 750 1530 0 0 {name=l123 sig_type=std_logic lab=vss}
T {wire load} 770 1540 0 0 0.2 0.2 {}
