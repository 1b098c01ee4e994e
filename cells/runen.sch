v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vout}
C {opin.sym} -200 -330 0 0 {name=p2 lab=run}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPL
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MND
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MPC
W=0.42
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MNC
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MP2
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN2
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
C {capa.sym} 100 60 0 0 {name=CS m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 700 60 0 0 {name=CR m=1 value=100f footprint=1206 device="wire load"}
N 20 -30 20 30 {}
N -20 60 -20 0 {}
N -20 0 20 0 {}
N 20 0 180 0 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 220 0 380 0 {}
N 380 -60 380 60 {}
N 420 -30 420 30 {}
N 420 0 580 0 {}
N 580 -60 580 60 {}
N 620 -30 620 30 {}
N 620 0 700 0 {}
N 700 0 700 30 {}
N 100 0 100 30 {}
N -60 -120 640 -120 {}
N -60 120 700 120 {}
N -20 -60 -20 -120 {}
N 100 90 100 120 {}
N 700 90 700 120 {}
N 20 -120 20 -90 {}
N 20 -60 40 -60 {}
N 40 -60 40 -120 {}
N 20 90 20 120 {}
N 20 60 40 60 {}
N 40 60 40 120 {}
N 220 -120 220 -90 {}
N 220 -60 240 -60 {}
N 240 -60 240 -120 {}
N 220 90 220 120 {}
N 220 60 240 60 {}
N 240 60 240 120 {}
N 420 -120 420 -90 {}
N 420 -60 440 -60 {}
N 440 -60 440 -120 {}
N 420 90 420 120 {}
N 420 60 440 60 {}
N 440 60 440 120 {}
N 620 -120 620 -90 {}
N 620 -60 640 -60 {}
N 640 -60 640 -120 {}
N 620 90 620 120 {}
N 620 60 640 60 {}
N 640 60 640 120 {}
C {lab_pin.sym} -60 -120 0 0 {name=lw0 sig_type=std_logic lab=vout}
C {lab_pin.sym} -60 120 0 0 {name=lw1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=lw2 sig_type=std_logic lab=run}
C {lab_pin.sym} 60 0 0 1 {name=lw3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 0 0 1 {name=lw4 sig_type=std_logic lab=trip}
C {lab_pin.sym} 500 0 0 1 {name=lw5 sig_type=std_logic lab=tripb}
T {off: leakage biases the diode} -60 170 0 0 0.2 0.2 {}
T {diode: sense near 0.3 V at nA} -60 190 0 0 0.2 0.2 {}
T {trip near 0.58 V at tt, 0.50 V at ss, 0.74 V at ff} 160 170 0 0 0.2 0.2 {}
T {subthreshold sink, 9 nA at 1.5 V} 160 190 0 0 0.2 0.2 {}
T {buffers drive 20 gate pairs} 380 170 0 0 0.2 0.2 {}
T {long pfets: leakage at ff} 380 190 0 0 0.2 0.2 {}
T {wire loads} 80 150 0 0 0.2 0.2 {}
