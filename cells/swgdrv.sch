v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=in}
C {opin.sym} -200 -390 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -200 -330 0 0 {name=p4 lab=vout}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=vss}
T {long pfets: off leakage at ff} -200 -110 0 0 0.2 0.2 {}
T {level up to vg} 340 -240 0 0 0.2 0.2 {}
T {wire load} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 60 0 0 {name=MS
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 60 0 1 {name=MT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -100 0 1 {name=MU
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -100 0 0 {name=MV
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
C {capa.sym} 620 30 0 0 {name=CO m=1 value=30f footprint=1206 device="wire load"}
N 120 -100 120 -130 {}
N 120 60 120 90 {}
N 120 -130 120 -180 {}
N 120 90 120 200 {}
N 80 -100 80 -20 {}
N 80 -20 80 60 {}
N 80 -20 20 -20 {}
N 120 -70 120 -20 {}
N 120 -20 120 30 {}
N 120 -20 180 -20 {}
N 120 -180 20 -180 {}
N 300 -100 300 -130 {}
N 500 -100 500 -130 {}
N 300 60 300 90 {}
N 500 60 500 90 {}
N 300 -70 300 -30 {}
N 300 -30 300 0 {}
N 300 0 300 30 {}
N 500 -70 500 -50 {}
N 500 -50 500 0 {}
N 500 0 500 30 {}
N 340 -100 340 -50 {}
N 340 -50 500 -50 {}
N 460 -100 460 -30 {}
N 460 -30 300 -30 {}
N 300 0 340 0 {}
N 500 0 620 0 {}
N 620 0 680 0 {}
N 300 -130 300 -180 {}
N 500 -130 500 -180 {}
N 300 90 300 200 {}
N 500 90 500 200 {}
N 620 60 620 200 {}
N 300 -180 500 -180 {}
N 120 200 300 200 {}
N 300 200 500 200 {}
N 500 200 620 200 {}
C {lab_pin.sym} 20 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 -20 0 1 {name=l2 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 -180 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=outb}
C {lab_pin.sym} 260 60 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 60 0 1 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} 680 0 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -180 0 0 {name=l8 sig_type=std_logic lab=vg}
C {lab_pin.sym} 120 200 0 0 {name=l9 sig_type=std_logic lab=vss}
