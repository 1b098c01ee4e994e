v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -460 0 0 {name=p1 lab=in}
C {iopin.sym} -1400 -430 0 0 {name=p2 lab=out}
C {ipin.sym} -1400 -400 0 0 {name=p3 lab=phi1}
C {ipin.sym} -1400 -370 0 0 {name=p4 lab=phi2}
C {ipin.sym} -1400 -340 0 0 {name=p5 lab=bst1}
C {ipin.sym} -1400 -310 0 0 {name=p6 lab=bst2}
C {ipin.sym} -1400 -280 0 0 {name=p7 lab=pu1}
C {ipin.sym} -1400 -250 0 0 {name=p8 lab=pu2}
C {ipin.sym} -1400 -220 0 0 {name=p9 lab=run}
C {iopin.sym} -1400 -190 0 0 {name=p10 lab=vin}
C {iopin.sym} -1400 -160 0 0 {name=p11 lab=vout}
C {iopin.sym} -1400 -130 0 0 {name=p12 lab=vss}
T {p-well on in} -560 -40 0 0 0.2 0.2 {}
T {p-well on in} 460 -40 0 0 0.2 0.2 {}
T {n-well on out} -560 -370 0 0 0.2 0.2 {}
T {n-well on out} 460 -370 0 0 0.2 0.2 {}
T {24 pF drawn, 21.4 pF at ss} -860 100 0 0 0.2 0.2 {}
T {24 pF drawn, 21.4 pF at ss} 640 100 0 0 0.2 0.2 {}
T {six times its gate node with wiring} -560 20 0 0 0.2 0.2 {}
T {six times its gate node with wiring} 380 20 0 0 0.2 0.2 {}
T {six times its gate node with wiring} -560 -200 0 0 0.2 0.2 {}
T {six times its gate node with wiring} 380 -200 0 0 0.2 0.2 {}
T {long: holds the boost at ff} -380 -340 0 0 0.2 0.2 {}
T {long: holds the boost at ff} 200 -340 0 0 0.2 0.2 {}
T {x swings an eighth of vout: off level of the pfets} 1460 -110 0 0 0.2 0.2 {}
T {resets x to out in phase 2} 1740 -80 0 0 0.2 0.2 {}
T {tops up h in phase 1} 1200 -250 0 0 0.2 0.2 {}
T {long pfets: off leakage at ff} -960 310 0 0 0.2 0.2 {}
T {long pfets: off leakage at ff} -260 310 0 0 0.2 0.2 {}
T {gate on vg} -1000 -340 0 0 0.2 0.2 {}
T {4 um: plate near vin at 0.7 V of vout, ss} -1000 -320 0 0 0.2 0.2 {}
T {falls as phi2 rises} -900 60 0 0 0.2 0.2 {}
T {holds the idle plate low} -1160 30 0 0 0.2 0.2 {}
T {gate on vg} 860 -340 0 0 0.2 0.2 {}
T {falls as phi1 rises} 780 60 0 0 0.2 0.2 {}
T {holds the idle plate low} 1000 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -100 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -100 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -300 0 1 {name=MP1
W=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -300 0 0 {name=MP2
W=3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -170 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=30 MF=18 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -170 0 1 {name=C2 model=cap_mim_m3_1 W=22.2 L=30 MF=18 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -70 0 0 {name=CN1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=11 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -70 0 1 {name=CN2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=11 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -60 0 1 {name=MRN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -60 0 0 {name=MRN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -270 0 0 {name=CP1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=10 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -270 0 1 {name=CP2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=10 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -300 0 1 {name=MRP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -300 0 0 {name=MRP2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -220 0 0 {name=CX model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -220 0 0 {name=CD model=cap_mim_m3_1 W=2.5 L=2.5 MF=7 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -200 0 0 {name=MX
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MT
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -400 2 0 {name=CH model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 380 0 0 {name=MGA1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 380 0 0 {name=MGB1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 500 0 0 {name=MGC1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 600 0 0 {name=MGD1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 380 0 0 {name=MGE1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 540 0 0 {name=MGF1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 380 0 0 {name=MGA2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 380 0 0 {name=MGB2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 500 0 0 {name=MGC2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 600 0 0 {name=MGD2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 380 0 0 {name=MGE2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 540 0 0 {name=MGF2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 380 0 0 {name=MRA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 540 0 0 {name=MRB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -300 0 0 {name=MU1
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -100 0 0 {name=MD1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1060 -100 0 0 {name=MH1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -300 0 1 {name=MU2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -100 0 1 {name=MD2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -100 0 1 {name=MH2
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -980 380 -980 350 {}
N -760 380 -760 350 {}
N -980 600 -980 630 {}
N -620 380 -620 350 {}
N -620 540 -620 570 {}
N -980 350 -980 300 {}
N -760 350 -760 300 {}
N -620 350 -620 300 {}
N -980 630 -980 680 {}
N -620 570 -620 680 {}
N -980 410 -980 440 {}
N -760 410 -760 440 {}
N -980 440 -760 440 {}
N -760 440 -710 440 {}
N -710 440 -660 440 {}
N -980 440 -980 470 {}
N -980 530 -980 550 {}
N -980 550 -980 570 {}
N -980 550 -940 550 {}
N -1020 380 -1020 440 {}
N -1020 440 -1020 500 {}
N -1020 440 -1060 440 {}
N -710 440 -710 470 {}
N -660 380 -660 440 {}
N -660 440 -660 540 {}
N -620 410 -620 460 {}
N -620 460 -620 510 {}
N -620 460 -560 460 {}
N -1000 300 -980 300 {}
N -980 300 -760 300 {}
N -760 300 -620 300 {}
N -980 680 -620 680 {}
N -280 380 -280 350 {}
N -60 380 -60 350 {}
N -280 600 -280 630 {}
N 80 380 80 350 {}
N 80 540 80 570 {}
N -280 350 -280 300 {}
N -60 350 -60 300 {}
N 80 350 80 300 {}
N -280 630 -280 680 {}
N 80 570 80 680 {}
N -280 410 -280 440 {}
N -60 410 -60 440 {}
N -280 440 -60 440 {}
N -60 440 -10 440 {}
N -10 440 40 440 {}
N -280 440 -280 470 {}
N -280 530 -280 550 {}
N -280 550 -280 570 {}
N -280 550 -240 550 {}
N -320 380 -320 440 {}
N -320 440 -320 500 {}
N -320 440 -360 440 {}
N -10 440 -10 470 {}
N 40 380 40 440 {}
N 40 440 40 540 {}
N 80 410 80 460 {}
N 80 460 80 510 {}
N 80 460 140 460 {}
N -300 300 -280 300 {}
N -280 300 -60 300 {}
N -60 300 80 300 {}
N -280 680 80 680 {}
N 520 380 520 350 {}
N 520 540 520 570 {}
N 520 350 520 300 {}
N 520 570 520 680 {}
N 520 300 460 300 {}
N 520 680 460 680 {}
N 480 380 480 460 {}
N 480 460 480 540 {}
N 480 460 420 460 {}
N 520 410 520 460 {}
N 520 460 520 510 {}
N 520 460 600 460 {}
N -600 -300 -600 -330 {}
N -600 -100 -600 -70 {}
N -800 -100 -800 -70 {}
N -1040 -100 -1040 -70 {}
N -600 -330 -600 -460 {}
N -600 -70 -600 0 {}
N -600 -270 -600 -230 {}
N -600 -230 -600 -200 {}
N -600 -200 -600 -130 {}
N -600 -200 -700 -200 {}
N -600 -230 -560 -230 {}
N -800 -270 -800 -200 {}
N -800 -200 -800 -160 {}
N -800 -160 -800 -140 {}
N -800 -140 -800 -130 {}
N -700 -140 -800 -140 {}
N -1040 -130 -1040 -160 {}
N -1040 -160 -800 -160 {}
N -800 -200 -760 -200 {}
N -800 -330 -800 -360 {}
N -800 -70 -800 -50 {}
N -1040 -70 -1040 -50 {}
N -560 -100 -480 -100 {}
N -480 -100 -300 -100 {}
N -300 -100 -200 -100 {}
N -560 -300 -480 -300 {}
N -480 -300 -360 -300 {}
N -360 -300 -360 -260 {}
N -360 -260 -300 -260 {}
N -300 -260 -200 -260 {}
N -480 -40 -480 -20 {}
N -480 -240 -480 -220 {}
N -300 -100 -300 -70 {}
N -300 -260 -300 -230 {}
N 600 -300 600 -330 {}
N 600 -100 600 -70 {}
N 800 -100 800 -70 {}
N 1040 -100 1040 -70 {}
N 600 -330 600 -460 {}
N 600 -70 600 0 {}
N 600 -270 600 -230 {}
N 600 -230 600 -200 {}
N 600 -200 600 -130 {}
N 600 -200 700 -200 {}
N 600 -230 560 -230 {}
N 800 -270 800 -200 {}
N 800 -200 800 -160 {}
N 800 -160 800 -140 {}
N 800 -140 800 -130 {}
N 700 -140 800 -140 {}
N 1040 -130 1040 -160 {}
N 1040 -160 800 -160 {}
N 800 -200 760 -200 {}
N 800 -330 800 -360 {}
N 800 -70 800 -50 {}
N 1040 -70 1040 -50 {}
N 560 -100 480 -100 {}
N 480 -100 300 -100 {}
N 300 -100 200 -100 {}
N 560 -300 480 -300 {}
N 480 -300 360 -300 {}
N 360 -300 360 -260 {}
N 360 -260 300 -260 {}
N 300 -260 200 -260 {}
N 480 -40 480 -20 {}
N 480 -240 480 -220 {}
N 300 -100 300 -70 {}
N 300 -260 300 -230 {}
N -80 -60 -80 -30 {}
N 80 -60 80 -30 {}
N -80 -300 -80 -330 {}
N 80 -300 80 -330 {}
N -80 -30 -80 0 {}
N 80 -30 80 0 {}
N -200 -100 -80 -100 {}
N 200 -100 80 -100 {}
N -80 -120 -80 -100 {}
N -80 -100 -80 -90 {}
N 80 -110 80 -100 {}
N 80 -100 80 -90 {}
N -40 -60 -40 -110 {}
N -40 -110 80 -110 {}
N 40 -60 40 -120 {}
N 40 -120 -80 -120 {}
N -200 -260 -80 -260 {}
N 200 -260 80 -260 {}
N -80 -240 -80 -260 {}
N -80 -260 -80 -270 {}
N 80 -250 80 -260 {}
N 80 -260 80 -270 {}
N -40 -300 -40 -250 {}
N -40 -250 80 -250 {}
N 40 -300 40 -240 {}
N 40 -240 -80 -240 {}
N -80 -330 -80 -360 {}
N 80 -330 80 -360 {}
N -80 -360 80 -360 {}
N 80 -360 200 -360 {}
N -600 -460 600 -460 {}
N 600 -460 1420 -460 {}
N 1420 -460 2060 -460 {}
N 2060 -460 2100 -460 {}
N -600 0 -80 0 {}
N -80 0 80 0 {}
N 80 0 600 0 {}
N 1420 -300 1420 -330 {}
N 1780 -200 1780 -170 {}
N 1420 -330 1420 -350 {}
N 1420 -350 1420 -370 {}
N 1420 -430 1420 -460 {}
N 1420 -350 1380 -350 {}
N 1420 -270 1420 -250 {}
N 1420 -250 1520 -250 {}
N 1520 -250 1600 -250 {}
N 1600 -250 1780 -250 {}
N 1780 -250 1960 -250 {}
N 1780 -250 1780 -230 {}
N 1520 -190 1520 -170 {}
N 1780 -170 1780 -150 {}
N 1780 -150 1960 -150 {}
N 1960 -150 2060 -150 {}
N 2060 -150 2060 -460 {}
N 1960 -190 1960 -150 {}
N 1600 -250 1600 -280 {}
C {lab_pin.sym} -940 550 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} -980 500 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 440 0 0 {name=l3 sig_type=std_logic lab=bst1}
C {lab_pin.sym} -800 380 0 0 {name=l4 sig_type=std_logic lab=run}
C {lab_pin.sym} -1020 600 0 0 {name=l5 sig_type=std_logic lab=run}
C {lab_pin.sym} -710 470 1 1 {name=l6 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -560 460 0 1 {name=l7 sig_type=std_logic lab=b1}
C {lab_pin.sym} -1000 300 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -980 680 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 550 0 1 {name=l10 sig_type=std_logic lab=s2}
C {lab_pin.sym} -280 500 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 440 0 0 {name=l12 sig_type=std_logic lab=bst2}
C {lab_pin.sym} -100 380 0 0 {name=l13 sig_type=std_logic lab=run}
C {lab_pin.sym} -320 600 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} -10 470 1 1 {name=l15 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 140 460 0 1 {name=l16 sig_type=std_logic lab=b2}
C {lab_pin.sym} -300 300 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} -280 680 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 300 0 0 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} 460 680 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 460 0 0 {name=l21 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 460 0 1 {name=l22 sig_type=std_logic lab=runb}
C {lab_pin.sym} -560 -230 0 1 {name=l23 sig_type=std_logic lab=top1}
C {lab_pin.sym} -760 -200 0 1 {name=l24 sig_type=std_logic lab=bot1}
C {lab_pin.sym} -800 -360 3 1 {name=l25 sig_type=std_logic lab=vin}
C {lab_pin.sym} -800 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 -300 0 0 {name=l27 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -840 -100 0 0 {name=l28 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -1080 -100 0 0 {name=l29 sig_type=std_logic lab=runb}
C {lab_pin.sym} -800 -50 1 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -50 1 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -20 0 1 {name=l32 sig_type=std_logic lab=b2}
C {lab_pin.sym} -480 -220 0 1 {name=l33 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -300 -70 1 1 {name=l34 sig_type=std_logic lab=gn1}
C {lab_pin.sym} -300 -230 1 1 {name=l35 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 560 -230 0 0 {name=l36 sig_type=std_logic lab=top2}
C {lab_pin.sym} 760 -200 0 0 {name=l37 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 800 -360 3 1 {name=l38 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 -300 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=l40 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 840 -100 0 1 {name=l41 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1080 -100 0 1 {name=l42 sig_type=std_logic lab=runb}
C {lab_pin.sym} 800 -50 1 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -50 1 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -20 0 0 {name=l45 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 -220 0 0 {name=l46 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 300 -70 1 1 {name=l47 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 300 -230 1 1 {name=l48 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 200 -360 0 1 {name=l49 sig_type=std_logic lab=h}
C {lab_pin.sym} 2100 -460 0 1 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} -600 0 0 0 {name=l51 sig_type=std_logic lab=in}
C {lab_pin.sym} 1380 -350 0 0 {name=l52 sig_type=std_logic lab=h}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1740 -200 0 0 {name=l54 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1520 -170 0 1 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1600 -280 3 1 {name=l56 sig_type=std_logic lab=x}
