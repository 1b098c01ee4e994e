v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -390 0 0 {name=p4 lab=vss}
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=a}
T {gate on vg, p-well on vin} 40 40 0 0 0.2 0.2 {}
