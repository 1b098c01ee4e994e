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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MN2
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
C {capa.sym} 120 60 0 0 {name=CN m=1 value=30f footprint=1206 device="wire load"}
C {capa.sym} 300 60 0 0 {name=CO m=1 value=30f footprint=1206 device="wire load"}
N -60 0 -20 0 {}
N -20 -60 -20 60 {}
N 20 -30 20 30 {}
N 20 0 180 0 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 220 0 300 0 {}
N 120 0 120 30 {}
N 300 0 300 30 {}
N -60 -120 240 -120 {}
N 20 -120 20 -90 {}
N 20 -60 40 -60 {}
N 40 -60 40 -120 {}
N 220 -120 220 -90 {}
N 220 -60 240 -60 {}
N 240 -60 240 -120 {}
N -60 120 300 120 {}
N 20 90 20 120 {}
N 20 60 40 60 {}
N 40 60 40 120 {}
N 220 90 220 120 {}
N 220 60 240 60 {}
N 240 60 240 120 {}
N 120 90 120 120 {}
N 300 90 300 120 {}
C {lab_pin.sym} -60 0 0 0 {name=lw0 sig_type=std_logic lab=in}
C {lab_pin.sym} -60 -120 0 0 {name=lw1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -60 120 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=lw3 sig_type=std_logic lab=outb}
C {lab_pin.sym} 300 0 0 1 {name=lw4 sig_type=std_logic lab=out}
T {slow lines with a static load, so both stages are minimum size} -60 160 0 0 0.2 0.2 {}
T {wire loads} 100 140 0 0 0.2 0.2 {}
