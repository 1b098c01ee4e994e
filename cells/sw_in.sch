v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=vss}
T {gate on vg, p-well on vin} -60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=8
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
N 20 0 20 30 {}
N 20 30 20 60 {}
N 20 60 -60 60 {}
N 20 -30 20 -60 {}
N 20 -60 100 -60 {}
C {lab_pin.sym} -60 60 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 -60 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
