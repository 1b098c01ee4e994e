v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=74 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {135 pF of MIM over the accumulation capacitor} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MA
W=50
L=10
nf=5
mult=324
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 230 0 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 270 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {accumulation capacitor: gate on vin over an n-well at vss, 1.33 pF a unit at 0.36 V (tt), 430 pF in all} 290 40 0 0 0.2 0.2 {}
T {the kit's varactor model diverged in the step bench (log-cosh overflow), so a plain pfet stands in} 290 60 0 0 0.2 0.2 {}
