v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vosc}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=nwell}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=vref}
C {opin.sym} -300 -310 0 0 {name=p4 lab=ro}
C {opin.sym} -300 -280 0 0 {name=p5 lab=rob}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {three stages; the nfets' p-wells sit at VREF and the pfets' n-wells on nwell, which ovc pulls towards VOUT only where the pfets leak (ff)} -300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP1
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
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -90 20 -140 {}
N 20 90 20 140 {}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP2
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
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 180 -60 180 0 {}
N 180 0 180 60 {}
N 220 -90 220 -140 {}
N 220 90 220 140 {}
C {lab_pin.sym} 220 -60 0 1 {name=l3 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 220 60 0 1 {name=l4 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN3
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
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 380 -60 380 0 {}
N 380 0 380 60 {}
N 420 -90 420 -140 {}
N 420 90 420 140 {}
C {lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 420 60 0 1 {name=l6 sig_type=std_logic lab=vref}
N 20 0 180 0 {}
C {lab_pin.sym} 100 0 1 0 {name=l8 sig_type=std_logic lab=s1}
N 220 0 380 0 {}
N 420 0 480 0 {}
N 480 0 480 200 {}
N 480 200 -60 200 {}
N -60 200 -60 0 {}
N -60 0 -20 0 {}
C {lab_pin.sym} 480 0 0 1 {name=l7 sig_type=std_logic lab=ro}
T {L = 0.35 um nfet: at ss, 0 C it gives five times the current of L = 0.15 um for the same width} -60 240 0 0 0.2 0.2 {}
T {rob comes from its own inverter on ro, so the level shifter's set and reset are half a period apart (doc/failures.md, slow start at tt)} -60 270 0 0 0.2 0.2 {}
N 20 -140 220 -140 {}
N 220 -140 420 -140 {}
C {lab_pin.sym} 20 -140 0 0 {name=l9 sig_type=std_logic lab=vosc}
N 20 140 220 140 {}
N 220 140 420 140 {}
C {lab_pin.sym} 20 140 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -60 0 0 {name=MP4
W=1.26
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 60 0 0 {name=MN4
W=0.84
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
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 620 -60 620 0 {}
N 620 0 620 60 {}
N 660 -90 660 -140 {}
N 660 90 660 140 {}
N 420 -140 660 -140 {}
N 420 140 660 140 {}
N 480 0 620 0 {}
N 660 0 720 0 {}
C {lab_pin.sym} 660 -60 0 1 {name=l11 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 660 60 0 1 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 0 0 1 {name=l13 sig_type=std_logic lab=rob}
T {MP4, MN4 at the ring's L = 0.35 um; the pfet wider, because rob's rise resets the level shifter through its 2 um input gate} 560 -200 0 0 0.2 0.2 {}
