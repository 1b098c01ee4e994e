v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -490 0 0 {name=p1 lab=vosc}
C {opin.sym} -200 -460 0 0 {name=p2 lab=ro}
C {iopin.sym} -200 -430 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ro}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vosc}
T {narrow lvt pfet, strong at low vosc; L = 0.5 keeps its leakage under the nfet at ff} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=r1}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vosc}
T {as MP1} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=r3}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=r2}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vosc}
T {as MP1} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=r4}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=r3}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vosc}
T {as MP1} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vosc}
T {as MP1} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MN1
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
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=ro}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=vosc}
T {p-well on vosc: forward bias, about 6x current at 0.3 V} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=MN2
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
C {lab_pin.sym} 280 190 0 1 {name=l25 sig_type=std_logic lab=r2}
C {lab_pin.sym} 240 220 0 0 {name=l26 sig_type=std_logic lab=r1}
C {lab_pin.sym} 280 250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l28 sig_type=std_logic lab=vosc}
T {as MN1} 200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=MN3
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
C {lab_pin.sym} 540 190 0 1 {name=l29 sig_type=std_logic lab=r3}
C {lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=r2}
C {lab_pin.sym} 540 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l32 sig_type=std_logic lab=vosc}
T {as MN1} 460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 220 0 0 {name=MN4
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
C {lab_pin.sym} 800 190 0 1 {name=l33 sig_type=std_logic lab=r4}
C {lab_pin.sym} 760 220 0 0 {name=l34 sig_type=std_logic lab=r3}
C {lab_pin.sym} 800 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l36 sig_type=std_logic lab=vosc}
T {as MN1} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=MN5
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
C {lab_pin.sym} 1060 190 0 1 {name=l37 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1020 220 0 0 {name=l38 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1060 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l40 sig_type=std_logic lab=vosc}
T {as MN1} 980 265 0 0 0.2 0.2 {}
C {capa.sym} 0 440 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 410 0 1 {name=l41 sig_type=std_logic lab=ro}
C {lab_pin.sym} 0 470 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 20 430 0 0 0.2 0.2 {}
C {capa.sym} 260 440 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 410 0 1 {name=l43 sig_type=std_logic lab=r1}
C {lab_pin.sym} 260 470 0 1 {name=l44 sig_type=std_logic lab=vss}
T {wire load} 280 430 0 0 0.2 0.2 {}
C {capa.sym} 520 440 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 410 0 1 {name=l45 sig_type=std_logic lab=r2}
C {lab_pin.sym} 520 470 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire load} 540 430 0 0 0.2 0.2 {}
C {capa.sym} 780 440 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 410 0 1 {name=l47 sig_type=std_logic lab=r3}
C {lab_pin.sym} 780 470 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire load} 800 430 0 0 0.2 0.2 {}
C {capa.sym} 1040 440 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 410 0 1 {name=l49 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1040 470 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire load} 1060 430 0 0 0.2 0.2 {}
T {five stages: a three-stage ring stalls at ff, where the lvt pfet hardly turns off} 0 -120 0 0 0.2 0.2 {}
