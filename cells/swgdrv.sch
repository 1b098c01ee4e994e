v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -330 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -200 -390 0 0 {name=p4 lab=vout}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vout}
T {long pfets: off leakage at ff} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 -30 0 1 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 230 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MS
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
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=outb}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {level up to vg} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MT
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
C {lab_pin.sym} 770 -30 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 730 0 0 0 {name=l19 sig_type=std_logic lab=inb}
C {lab_pin.sym} 770 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MU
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 30 0 1 {name=l24 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1020 0 0 1 {name=l25 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MV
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1270 -30 0 1 {name=l26 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1230 0 0 0 {name=l27 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1270 30 0 1 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 1270 0 0 1 {name=l29 sig_type=std_logic lab=vg}
C {capa.sym} 0 300 0 0 {name=CO m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 270 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire load} 40 340 0 0 0.2 0.2 {}
