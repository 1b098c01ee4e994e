v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=74 spiceprefix=X}
T {135 pF of MIM over the accumulation capacitor} -150 110 0 0 0.2 0.2 {}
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
T {accumulation capacitor: gate on vin over an n-well at vss, 1.33 pF a unit at 0.36 V (tt), 430 pF in all} -150 130 0 0 0.2 0.2 {}
T {the kit's varactor model diverged in the step bench (log-cosh overflow), so a plain pfet stands in} -150 150 0 0 0.2 0.2 {}
N 0 -30 0 -80 {lab=vin}
N 0 -80 200 -80 {lab=vin}
N 200 -80 200 0 {lab=vin}
N 200 0 230 0 {lab=vin}
N 0 30 0 80 {lab=vss}
N 0 80 300 80 {lab=vss}
N 270 30 270 80 {lab=vss}
N 270 -30 300 -30 {lab=vss}
N 300 -30 300 80 {lab=vss}
N 270 0 300 0 {lab=vss}
C {lab_pin.sym} 0 -80 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=vss}
