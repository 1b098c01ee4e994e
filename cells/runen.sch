v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vout}
C {opin.sym} -200 -330 0 0 {name=p2 lab=run}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPL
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
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vout}
T {off: leakage biases the diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MND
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 -30 0 1 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} 230 0 0 0 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 270 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {diode: sense near 0.3 V at nA} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPC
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 1 {name=l12 sig_type=std_logic lab=trip}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 0 0 1 {name=l15 sig_type=std_logic lab=vout}
T {long: trip near 0.78 V of VOUT} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MNC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 770 -30 0 1 {name=l16 sig_type=std_logic lab=trip}
C {lab_pin.sym} 730 0 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 770 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {subthreshold sink, 9 nA at 1.5 V} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP1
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
C {lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=vout}
T {buffer} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 -30 0 1 {name=l24 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1230 0 0 0 {name=l25 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1270 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {buffer} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP2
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
C {lab_pin.sym} 20 330 0 1 {name=l28 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 300 0 0 {name=l29 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 20 270 0 1 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 300 0 1 {name=l31 sig_type=std_logic lab=vout}
T {drives 20 gate pairs} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 300 0 0 {name=MN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 270 0 1 {name=l32 sig_type=std_logic lab=run}
C {lab_pin.sym} 230 300 0 0 {name=l33 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 270 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=l35 sig_type=std_logic lab=vss}
T {drives 20 gate pairs} 290 340 0 0 0.2 0.2 {}
C {capa.sym} 500 300 0 0 {name=CR m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 270 0 0 {name=l36 sig_type=std_logic lab=run}
C {lab_pin.sym} 500 330 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire load} 520 340 0 0 0.2 0.2 {}
C {capa.sym} 750 300 0 0 {name=CS m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 750 270 0 0 {name=l38 sig_type=std_logic lab=sense}
C {lab_pin.sym} 750 330 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire load} 770 340 0 0 0.2 0.2 {}
