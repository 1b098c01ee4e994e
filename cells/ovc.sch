v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vin}
C {opin.sym} -600 -670 0 0 {name=p2 lab=vosc}
C {opin.sym} -600 -640 0 0 {name=p3 lab=nwell}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=sel0}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=sel1}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=sel2}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=vout}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=vref}
C {iopin.sym} -600 -460 0 0 {name=p9 lab=vss}
T {each band feeds vosc from vin through its own switch and resistor; a shunt regulator clamps vosc at a level set by a copy of the ring's nfet} -600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -60 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
N -380 -30 -380 0 {}
N -380 0 -380 30 {}
N -420 -60 -420 0 {}
N -420 0 -420 60 {}
N -380 -90 -380 -200 {}
N -380 90 -380 200 {}
C {lab_pin.sym} -380 -60 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -380 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l3 sig_type=std_logic lab=sel2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -60 0 0 {name=MS4
W=16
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
N -380 0 -240 0 {}
N -240 0 -240 -60 {}
N -240 -60 -220 -60 {}
N -180 -90 -180 -160 {}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -180 60 0 0 {name=R4
L=30
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -180 -30 -180 30 {}
C {lab_pin.sym} -200 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 90 0 1 {name=l6 sig_type=std_logic lab=vosc}
T {4S path: lowest drop at ss, 0.36 V; R4 limits the feed in reset at ff, 0.65 V, which sets the clock ceiling} -460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -60 0 0 {name=R3
L=68
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 100 -90 100 -160 {}
C {lab_pin.sym} 80 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 60 0 0 {name=MS3
W=10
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
N 100 -30 100 30 {}
C {lab_pin.sym} 60 60 0 0 {name=l8 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 100 90 0 1 {name=l9 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 100 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -60 0 0 {name=R2
L=420
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 300 -90 300 -160 {}
C {lab_pin.sym} 280 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 60 0 0 {name=MS2
W=10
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
N 300 -30 300 30 {}
C {lab_pin.sym} 260 60 0 0 {name=l12 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 300 90 0 1 {name=l13 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 300 60 0 1 {name=l14 sig_type=std_logic lab=vss}
T {2S at ss has only 0.08 V of headroom; the switches are wide for 0.45 V of gate drive at VOUT = 0.8 V} 60 260 0 0 0.2 0.2 {}
T {R2 drops vosc in 2S, which holds the tt clock at 0.5 V under 1.2 MHz} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MLK
W=64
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
N 620 -90 620 -200 {}
N 580 -60 580 -120 {}
N 580 -120 620 -120 {}
C {lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 60 0 0 {name=RLK
L=2700
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 620 -30 620 30 {}
C {lab_pin.sym} 600 60 0 1 {name=l16 sig_type=std_logic lab=vss}
N 620 90 620 140 {}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=nwell}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MLH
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -90 820 -200 {}
N 780 -60 780 -120 {}
N 780 -120 820 -120 {}
C {lab_pin.sym} 820 -60 0 1 {name=l18 sig_type=std_logic lab=vout}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 60 0 0 {name=RLH
L=1350
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 820 -30 820 30 {}
C {lab_pin.sym} 800 60 0 1 {name=l19 sig_type=std_logic lab=vss}
N 820 90 820 140 {}
C {lab_pin.sym} 820 -30 0 1 {name=l20 sig_type=std_logic lab=nwh}
T {nwell: near 0 V at ss, 0.7 V at tt and near VOUT at ff, where the lvt pfets leak} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 -60 0 0 {name=RA
L=2700
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 1120 -90 1120 -140 {}
C {lab_pin.sym} 1100 -60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -60 0 0 {name=MPL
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
N 1240 -90 1240 -140 {}
C {lab_pin.sym} 1200 -60 0 0 {name=l22 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 1240 -60 0 1 {name=l23 sig_type=std_logic lab=nwell}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=MSN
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
N 1120 -30 1120 40 {}
N 1120 40 1120 70 {}
N 1240 -30 1240 40 {}
N 1240 40 1120 40 {}
C {lab_pin.sym} 1080 100 0 0 {name=l24 sig_type=std_logic lab=vosc}
N 1120 130 1120 200 {}
C {lab_pin.sym} 1120 100 0 1 {name=l25 sig_type=std_logic lab=vref}
T {MPL adds the leakage of a ring pfet to the sensed current, so the level rises wherever the ring's pfets leak (before VOUT exists)} 1040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -60 0 0 {name=MQ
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
N 1240 40 1380 40 {}
N 1380 40 1380 -60 {}
N 1380 -60 1420 -60 {}
N 1460 -90 1460 -140 {}
C {lab_pin.sym} 1460 -60 0 1 {name=l26 sig_type=std_logic lab=nwh}
T {MQ's n-well on nwh: at ff a larger gate drive is needed, which raises the level} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 100 0 0 {name=RG
L=2700
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 1460 -30 1460 60 {}
N 1460 60 1460 70 {}
C {lab_pin.sym} 1440 100 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1460 130 1460 200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MH
W=40
L=0.35
nf=4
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
N 1460 -30 1460 0 {}
N 1460 0 1580 0 {}
N 1620 -30 1620 -140 {}
N 1620 30 1620 200 {}
C {lab_pin.sym} 1620 0 0 1 {name=l28 sig_type=std_logic lab=vref}
T {MH is wide: it sinks 0.8 uA at ff from 0.2 V of gate} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MH4
W=360
L=0.35
nf=36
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
N 1720 -30 1720 -140 {}
N 1680 0 1680 60 {}
N 1680 60 1460 60 {}
C {lab_pin.sym} 1720 0 0 1 {name=l35 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 120 0 0 {name=MSH
W=10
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
N 1720 30 1720 60 {}
N 1720 60 1720 90 {}
N 1720 150 1720 200 {}
C {lab_pin.sym} 1680 120 0 0 {name=l36 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1720 120 0 1 {name=l37 sig_type=std_logic lab=vss}
T {MH4 joins the shunt while the 4S or 3S path is selected. The controller's reset holds the 4S path at any input,} 1500 410 0 0 0.2 0.2 {}
T {so at ff, 0.65 V its feed gives about 2.5 uA, and 3S at ff with the n-well low needs it too; the 2S feed is weaker than its leakage} 1500 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 120 0 0 {name=MSH3
W=10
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
N 1860 90 1860 60 {}
N 1860 60 1720 60 {}
N 1860 150 1860 200 {}
N 1860 200 1800 200 {}
C {lab_pin.sym} 1820 120 0 0 {name=l38 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1860 120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1800 -30 1800 -140 {}
N 1800 30 1800 200 {}
N -380 -200 620 -200 {}
N 620 -200 820 -200 {}
C {lab_pin.sym} -380 -200 0 0 {name=l29 sig_type=std_logic lab=vout}
N -380 200 1120 200 {}
N 1120 200 1460 200 {}
N 1460 200 1620 200 {}
N 1620 200 1720 200 {}
N 1720 200 1800 200 {}
C {lab_pin.sym} -380 200 0 0 {name=l30 sig_type=std_logic lab=vss}
N -180 -160 100 -160 {}
N 100 -160 300 -160 {}
C {lab_pin.sym} -180 -160 0 0 {name=l31 sig_type=std_logic lab=vin}
N 620 140 820 140 {}
C {lab_pin.sym} 620 140 0 0 {name=l32 sig_type=std_logic lab=vss}
N 1120 -140 1240 -140 {}
N 1240 -140 1460 -140 {}
N 1460 -140 1620 -140 {}
N 1620 -140 1720 -140 {}
N 1720 -140 1800 -140 {}
C {lab_pin.sym} 1120 -140 0 0 {name=l33 sig_type=std_logic lab=vosc}
