v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=vss}
T {p-well on b: low nodes; 4 um, off at Vgs below 0} -60 110 0 0 0.2 0.2 {}
T {n-well on a: 10 kOhm at 0.72 V, ss; leak at ff sets the width} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 0 {name=MP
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
N 20 -30 20 -70 {}
N 20 -70 280 -70 {}
N 280 -70 280 -30 {}
N 20 30 20 70 {}
N 20 70 280 70 {}
N 280 70 280 30 {}
N 20 -70 -60 -70 {}
N 280 70 360 70 {}
N 20 0 20 30 {}
N 280 0 280 -30 {}
C {lab_pin.sym} -60 -70 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 70 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=enb}
