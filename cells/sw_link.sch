v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -390 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -450 0 0 {name=p6 lab=vss}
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
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=b}
T {p-well on b: low nodes; 4 um, off at Vgs below 0} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MP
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
C {lab_pin.sym} 270 30 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 230 0 0 0 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 270 0 0 1 {name=l14 sig_type=std_logic lab=a}
T {n-well on a: 10 kOhm at 0.72 V, ss; leak at ff sets the width} 290 40 0 0 0.2 0.2 {}
