v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=clk}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vout}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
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
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vout}
T {bias mirror, long for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MB2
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
C {lab_pin.sym} 280 30 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 0 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -30 0 1 {name=l12 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 0 0 1 {name=l13 sig_type=std_logic lab=vout}
T {bias mirror, 1:1} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MB3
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
C {lab_pin.sym} 540 -30 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {PTAT core unit, subthreshold} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MB4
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
C {lab_pin.sym} 800 -30 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l20 sig_type=std_logic lab=rs}
C {lab_pin.sym} 800 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {PTAT core, 8 units: nUt ln8 across RB} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 0 0 0 {name=RB1
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l22 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1040 30 0 1 {name=l23 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sets the bias, about 15 nA} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 0 0 0 {name=RB2
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l25 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1300 30 0 1 {name=l26 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1280 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sets the bias, about 15 nA} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 220 0 0 {name=RB3
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l28 sig_type=std_logic lab=r2}
C {lab_pin.sym} 0 250 0 1 {name=l29 sig_type=std_logic lab=r3}
C {lab_pin.sym} -20 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sets the bias, about 15 nA} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 220 0 0 {name=RB4
L=170
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 190 0 1 {name=l31 sig_type=std_logic lab=r3}
C {lab_pin.sym} 260 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {sets the bias, about 15 nA} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=MS1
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
C {lab_pin.sym} 540 190 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 220 0 0 {name=l35 sig_type=std_logic lab=xs}
C {lab_pin.sym} 540 250 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 220 0 1 {name=l37 sig_type=std_logic lab=vss}
T {start-up injector} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=MS2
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
C {lab_pin.sym} 800 190 0 1 {name=l38 sig_type=std_logic lab=xs}
C {lab_pin.sym} 760 220 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l41 sig_type=std_logic lab=vss}
T {turns start-up off once biased} 820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 220 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 1 {name=l42 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1040 250 0 1 {name=l43 sig_type=std_logic lab=xs}
T {kicks start-up as vout rises} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=M1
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
C {lab_pin.sym} 1320 250 0 1 {name=l44 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1280 220 0 0 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 1320 190 0 1 {name=l46 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1320 220 0 1 {name=l47 sig_type=std_logic lab=vin}
T {input inverter on VIN} 1340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M2
W=0.84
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
C {lab_pin.sym} 20 410 0 1 {name=l48 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 440 0 0 {name=l49 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l51 sig_type=std_logic lab=vss}
T {input inverter on VIN} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 440 0 0 {name=M3
W=4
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
C {lab_pin.sym} 280 410 0 1 {name=l52 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 440 0 0 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l55 sig_type=std_logic lab=vss}
T {pull-down, beats the limited pull-up at tt} 300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=M4
W=4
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
C {lab_pin.sym} 540 410 0 1 {name=l56 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 440 0 0 {name=l57 sig_type=std_logic lab=inb}
C {lab_pin.sym} 540 470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l59 sig_type=std_logic lab=vss}
T {pull-down, beats the limited pull-up at tt} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=M5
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
C {lab_pin.sym} 800 470 0 1 {name=l60 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 440 0 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 410 0 1 {name=l62 sig_type=std_logic lab=ca}
C {lab_pin.sym} 800 440 0 1 {name=l63 sig_type=std_logic lab=vout}
T {cross-coupled pull-up} 820 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 440 0 0 {name=M6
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
C {lab_pin.sym} 1060 470 0 1 {name=l64 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 440 0 0 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 410 0 1 {name=l66 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 440 0 1 {name=l67 sig_type=std_logic lab=vout}
T {cross-coupled pull-up} 1080 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 440 0 0 {name=M9
W=2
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
C {lab_pin.sym} 1320 470 0 1 {name=l68 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1280 440 0 0 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 410 0 1 {name=l70 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1320 440 0 1 {name=l71 sig_type=std_logic lab=vout}
T {limits the pull-up to about 8x bias} 1340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M10
W=2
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
C {lab_pin.sym} 20 690 0 1 {name=l72 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 660 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 660 0 1 {name=l75 sig_type=std_logic lab=vout}
T {limits the pull-up to about 8x bias} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 660 0 0 {name=M7
W=0.42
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
C {lab_pin.sym} 280 690 0 1 {name=l76 sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 660 0 0 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 630 0 1 {name=l78 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 660 0 1 {name=l79 sig_type=std_logic lab=vout}
T {output inverter, long to limit crowbar} 300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M8
W=0.42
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
C {lab_pin.sym} 540 630 0 1 {name=l80 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 660 0 0 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 690 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l83 sig_type=std_logic lab=vss}
T {output inverter, long to limit crowbar} 560 700 0 0 0.2 0.2 {}
C {capa.sym} 780 660 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 630 0 1 {name=l84 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 690 0 1 {name=l85 sig_type=std_logic lab=vss}
T {wire load} 820 700 0 0 0.2 0.2 {}
C {capa.sym} 1040 660 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 630 0 1 {name=l86 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 690 0 1 {name=l87 sig_type=std_logic lab=vss}
T {wire load} 1080 700 0 0 0.2 0.2 {}
C {capa.sym} 1300 660 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 630 0 1 {name=l88 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 690 0 1 {name=l89 sig_type=std_logic lab=vss}
T {wire load} 1340 700 0 0 0.2 0.2 {}
