v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -330 0 0 {name=p2 lab=out}
C {opin.sym} -200 -360 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -390 0 0 {name=p4 lab=vout}
C {iopin.sym} -200 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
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
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vout}
T {slow line, static load} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MN1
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
C {lab_pin.sym} 270 -30 0 1 {name=l10 sig_type=std_logic lab=outb}
C {lab_pin.sym} 230 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 270 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {slow line, static load} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2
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
C {lab_pin.sym} 520 30 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=outb}
C {lab_pin.sym} 520 -30 0 1 {name=l16 sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 0 0 1 {name=l17 sig_type=std_logic lab=vout}
T {slow line, static load} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MN2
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
C {lab_pin.sym} 730 0 0 0 {name=l19 sig_type=std_logic lab=outb}
C {lab_pin.sym} 770 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {slow line, static load} 790 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=CO m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 -30 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {wire load} 1020 40 0 0 0.2 0.2 {}
C {capa.sym} 1250 0 0 0 {name=CN m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1250 -30 0 0 {name=l24 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1250 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire load} 1270 40 0 0 0.2 0.2 {}
