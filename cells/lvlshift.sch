v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=inb}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=vref}
C {opin.sym} -400 -410 0 0 {name=p4 lab=out}
C {opin.sym} -400 -380 0 0 {name=p5 lab=outb}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=vout}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
T {current-mirror level shifter: in (vosc swing) pulls the diode a, the mirror lifts b, inb pulls b down} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=PA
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=PB
W=1.26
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
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N -20 -100 -20 -160 {}
N -20 -160 180 -160 {}
N 180 -160 280 -160 {}
N 280 -160 280 -100 {}
N 20 0 60 0 {}
N 60 0 60 -160 {}
N -20 -160 -20 -100 {}
N 280 -160 280 -100 {}
C {lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=inb}
N 20 130 20 200 {}
C {lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=vref}
N 320 130 320 200 {}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vref}
N 20 -130 20 -240 {}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=vout}
N 320 -130 320 -240 {}
C {lab_pin.sym} 320 -100 0 1 {name=l6 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=PR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 160 -70 160 -40 {}
N 160 -40 60 -40 {}
N 160 -130 160 -240 {}
C {lab_pin.sym} 160 -100 0 1 {name=l7 sig_type=std_logic lab=vout}
C {lab_pin.sym} 120 -100 0 0 {name=l8 sig_type=std_logic lab=outb}
T {PR lifts a once the output has switched, so the mirror draws no current while in stays high} 100 -290 0 0 0.2 0.2 {}
T {PB is three times PA: b rises in about 100 ns at ss from 0.35 V of input} -40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 480 -60 480 0 {}
N 480 0 480 60 {}
N 520 -90 520 -240 {}
N 520 90 520 240 {}
C {lab_pin.sym} 520 -60 0 1 {name=l9 sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 60 0 1 {name=l10 sig_type=std_logic lab=vss}
N 320 0 480 0 {}
T {long first stage: b moves slowly, so its crowbar current is kept small} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -60 0 0 {name=MP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 60 0 0 {name=MN2
W=0.42
L=0.5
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
N 680 -30 680 0 {}
N 680 0 680 30 {}
N 640 -60 640 0 {}
N 640 0 640 60 {}
N 680 -90 680 -240 {}
N 680 90 680 240 {}
C {lab_pin.sym} 680 -60 0 1 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 60 0 1 {name=l12 sig_type=std_logic lab=vss}
N 520 0 640 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -60 0 0 {name=MP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 60 0 0 {name=MN3
W=0.42
L=0.15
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
N 840 -30 840 0 {}
N 840 0 840 30 {}
N 800 -60 800 0 {}
N 800 0 800 60 {}
N 840 -90 840 -240 {}
N 840 90 840 240 {}
C {lab_pin.sym} 840 -60 0 1 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 840 60 0 1 {name=l14 sig_type=std_logic lab=vss}
N 680 0 800 0 {}
C {lab_pin.sym} 680 0 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 0 0 1 {name=l16 sig_type=std_logic lab=outb}
N 20 200 320 200 {}
C {lab_pin.sym} 20 200 0 0 {name=l17 sig_type=std_logic lab=vss}
N 20 -240 160 -240 {}
N 160 -240 320 -240 {}
N 320 -240 520 -240 {}
N 520 -240 680 -240 {}
N 680 -240 840 -240 {}
C {lab_pin.sym} 20 -240 0 0 {name=l18 sig_type=std_logic lab=vout}
N 520 240 680 240 {}
N 680 240 840 240 {}
C {lab_pin.sym} 520 240 0 0 {name=l19 sig_type=std_logic lab=vss}
