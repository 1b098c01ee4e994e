v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -530 0 0 {name=p2 lab=vref}
C {iopin.sym} -300 -500 0 0 {name=p3 lab=skip}
C {iopin.sym} -300 -470 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=vss}
T {divider} -40 -420 0 0 0.2 0.2 {}
T {60 MOhm, trip 1.93 V} -230 -280 0 0 0.2 0.2 {}
T {divider, lower part} 330 -320 0 0 0.2 0.2 {}
T {lower three set the trip} 400 420 0 0 0.2 0.2 {}
T {over-compensates: the tap leads a fast ramp} 440 90 0 0 0.2 0.2 {}
T {input stage} 660 -420 0 0 0.2 0.2 {}
T {tail, 1:1 with the bias} 940 -170 0 0 0.2 0.2 {}
T {small for a fast tap} 1160 -40 0 0 0.2 0.2 {}
T {mirror} 840 210 0 0 0.2 0.2 {}
T {hysteresis sink} 1280 300 0 0 0.2 0.2 {}
T {on above the threshold} 1280 200 0 0 0.2 0.2 {}
T {second stage} 1560 -420 0 0 0.2 0.2 {}
T {compares o1 with d1} 1700 40 0 0 0.2 0.2 {}
T {output} 2100 -420 0 0 0.2 0.2 {}
T {low while unbiased} 2060 -120 0 0 0.2 0.2 {}
T {long against leakage at ff} 2620 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -240 0 0 {name=R1
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -160 0 0 {name=R2
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -80 0 0 {name=R3
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R4
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 80 0 0 {name=R5
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=R6
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 240 0 0 {name=R7
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=R8
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R9
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=R10
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -240 0 0 {name=R11
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -160 0 0 {name=R12
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -80 0 0 {name=R13
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 0 0 0 {name=R14
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 80 0 0 {name=R15
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 160 0 0 {name=R16
L=560
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 240 0 0 {name=R17
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 320 0 0 {name=R18
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 400 0 0 {name=R19
L=554
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 120 0 0 {name=CT model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 280 0 0 {name=CB model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -120 0 0 {name=MT
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M1
W=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 1 {name=M2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 160 0 1 {name=M3
W=1
L=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 160 0 0 {name=M4
W=1
L=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 260 0 0 {name=MH1
W=0.42
L=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 160 0 0 {name=MH2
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
C {capa.sym} 1340 90 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1730 -120 0 0 {name=MT2
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 1 {name=MD1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MD2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 160 0 1 {name=ME1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 160 0 0 {name=ME2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {capa.sym} 2000 110 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 80 0 0 {name=MC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -60 0 0 {name=MC2
W=2
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -60 0 0 {name=MO1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 80 0 0 {name=MO2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -60 0 0 {name=MO3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 80 0 0 {name=MO4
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
C {capa.sym} 2260 40 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 2480 40 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
N -20 -240 -40 -240 {}
N -20 -160 -40 -160 {}
N 0 -210 0 -190 {}
N -20 -80 -40 -80 {}
N 0 -130 0 -110 {}
N -20 0 -40 0 {}
N 0 -50 0 -40 {}
N 0 -40 0 -30 {}
N -20 80 -40 80 {}
N 0 30 0 50 {}
N -20 160 -40 160 {}
N 0 110 0 130 {}
N -20 240 -40 240 {}
N 0 190 0 210 {}
N -20 320 -40 320 {}
N 0 270 0 290 {}
N -20 400 -40 400 {}
N 0 350 0 370 {}
N -20 480 -40 480 {}
N 0 430 0 450 {}
N 280 -240 260 -240 {}
N 280 -160 260 -160 {}
N 300 -210 300 -190 {}
N 280 -80 260 -80 {}
N 300 -130 300 -110 {}
N 280 0 260 0 {}
N 300 -50 300 -30 {}
N 280 80 260 80 {}
N 300 30 300 50 {}
N 280 160 260 160 {}
N 300 110 300 130 {}
N 280 240 260 240 {}
N 300 190 300 200 {}
N 300 200 300 210 {}
N 280 320 260 320 {}
N 300 270 300 290 {}
N 280 400 260 400 {}
N 300 350 300 370 {}
N -40 -240 -40 -160 {}
N -40 -160 -40 -80 {}
N -40 -80 -40 0 {}
N -40 0 -40 80 {}
N -40 80 -40 160 {}
N -40 160 -40 240 {}
N -40 240 -40 320 {}
N -40 320 -40 400 {}
N -40 400 -40 480 {}
N 260 -240 260 -160 {}
N 260 -160 260 -80 {}
N 260 -80 260 0 {}
N 260 0 260 80 {}
N 260 80 260 160 {}
N 260 160 260 240 {}
N 260 240 260 320 {}
N 260 320 260 400 {}
N 260 400 260 680 {}
N 0 -270 0 -340 {}
N 0 510 0 550 {}
N 0 550 220 550 {}
N 220 550 220 -300 {}
N 220 -300 300 -300 {}
N 300 -300 300 -270 {}
N 300 430 300 680 {}
N -40 480 -40 680 {}
N 0 -40 40 -40 {}
N 0 550 0 580 {}
N 300 200 540 200 {}
N 540 200 620 200 {}
N 540 90 540 -340 {}
N 540 150 540 200 {}
N 540 200 540 250 {}
N 540 310 540 680 {}
N 920 -150 920 -340 {}
N 920 -120 920 -150 {}
N 720 0 720 -30 {}
N 1080 0 1080 -30 {}
N 720 160 720 190 {}
N 1080 160 1080 190 {}
N 1240 260 1240 290 {}
N 720 -30 720 -60 {}
N 720 -60 920 -60 {}
N 920 -60 1080 -60 {}
N 1080 -60 1080 -30 {}
N 920 -90 920 -60 {}
N 720 30 720 100 {}
N 720 100 720 130 {}
N 1080 30 1080 60 {}
N 1080 60 1080 130 {}
N 760 160 800 160 {}
N 800 160 1040 160 {}
N 720 100 800 100 {}
N 800 100 800 160 {}
N 800 100 860 100 {}
N 1080 60 1240 60 {}
N 1240 60 1340 60 {}
N 1240 130 1240 60 {}
N 1340 60 1400 60 {}
N 1240 190 1240 230 {}
N 720 190 720 680 {}
N 1080 190 1080 680 {}
N 1240 290 1240 680 {}
N 1340 120 1340 680 {}
N 1750 -150 1750 -340 {}
N 1750 -120 1750 -150 {}
N 1880 0 1880 -30 {}
N 1620 0 1620 -30 {}
N 1620 160 1620 190 {}
N 1880 160 1880 190 {}
N 1620 -30 1620 -60 {}
N 1620 -60 1750 -60 {}
N 1750 -60 1880 -60 {}
N 1880 -60 1880 -30 {}
N 1750 -90 1750 -60 {}
N 1620 30 1620 100 {}
N 1620 100 1620 130 {}
N 1880 30 1880 80 {}
N 1880 80 1880 130 {}
N 1660 160 1700 160 {}
N 1700 160 1840 160 {}
N 1620 100 1700 100 {}
N 1700 100 1700 160 {}
N 1620 190 1620 680 {}
N 1880 190 1880 680 {}
N 2000 140 2000 680 {}
N 1880 80 2000 80 {}
N 2000 80 2040 80 {}
N 2040 80 2080 80 {}
N 2080 80 2100 80 {}
N 2140 -90 2140 -340 {}
N 2140 -60 2140 -90 {}
N 2140 80 2140 110 {}
N 2380 -60 2380 -90 {}
N 2380 80 2380 110 {}
N 2600 -60 2600 -90 {}
N 2600 80 2600 110 {}
N 2140 -30 2140 10 {}
N 2140 10 2140 50 {}
N 2140 10 2190 10 {}
N 2190 10 2260 10 {}
N 2260 10 2340 10 {}
N 2340 -60 2340 10 {}
N 2340 10 2340 80 {}
N 2380 -90 2380 -340 {}
N 2380 -30 2380 10 {}
N 2380 10 2380 50 {}
N 2380 10 2480 10 {}
N 2480 10 2560 10 {}
N 2560 -60 2560 10 {}
N 2560 10 2560 80 {}
N 2600 -90 2600 -340 {}
N 2600 -30 2600 10 {}
N 2600 10 2600 50 {}
N 2600 10 2680 10 {}
N 2140 110 2140 680 {}
N 2260 70 2260 680 {}
N 2380 110 2380 680 {}
N 2480 70 2480 680 {}
N 2600 110 2600 680 {}
N 0 -340 540 -340 {}
N 540 -340 920 -340 {}
N 920 -340 1750 -340 {}
N 1750 -340 2140 -340 {}
N 2140 -340 2380 -340 {}
N 2380 -340 2600 -340 {}
N -40 680 260 680 {}
N 260 680 300 680 {}
N 300 680 540 680 {}
N 540 680 720 680 {}
N 720 680 1080 680 {}
N 1080 680 1240 680 {}
N 1240 680 1340 680 {}
N 1340 680 1620 680 {}
N 1620 680 1880 680 {}
N 1880 680 2000 680 {}
N 2000 680 2140 680 {}
N 2140 680 2260 680 {}
N 2260 680 2380 680 {}
N 2380 680 2480 680 {}
N 2480 680 2600 680 {}
C {lab_pin.sym} 40 -40 0 1 {name=l1 sig_type=std_logic lab=r3}
C {lab_pin.sym} 0 580 1 1 {name=l2 sig_type=std_logic lab=r10}
C {lab_pin.sym} 620 200 0 1 {name=l3 sig_type=std_logic lab=tap}
C {lab_pin.sym} 880 -120 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 0 0 1 {name=l6 sig_type=std_logic lab=tap}
C {lab_pin.sym} 860 100 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 60 0 1 {name=l8 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1200 160 0 0 {name=l9 sig_type=std_logic lab=sk3}
C {lab_pin.sym} 1240 160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 260 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1710 -120 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1920 0 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2040 80 3 1 {name=l15 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2100 -60 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2190 10 0 1 {name=l17 sig_type=std_logic lab=sk3}
C {lab_pin.sym} 2680 10 0 1 {name=l18 sig_type=std_logic lab=skip}
C {lab_pin.sym} 0 -340 0 0 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} -40 680 0 0 {name=l20 sig_type=std_logic lab=vss}
