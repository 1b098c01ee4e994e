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
T {135 pF of MIM over the varactors} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 250 0 0 0 {name=CV model=cap_var_lvt W=50 L=10 VM=12 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 250 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 20 0 0 {name=l7 sig_type=std_logic lab=vss}
T {accumulation, 430 pF at 0.36 V; the symbol applies VM twice, so 144 units} 290 40 0 0 0.2 0.2 {}
