v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_bias  tail reference that tracks the load resistors} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 90 -40 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 410 -40 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {48 fins: 20 mV drop at 0.12 mA} 730 -40 0 0 0.2 0.2 {}
C {devices/res.sym} 960 0 0 0 {name=R1 value="\{3300*res_scale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=vbn}
T {sets tail current, scales as the loads} 990 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=128 m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {128 fins: one eighth of a tail} 1370 -40 0 0 0.2 0.2 {}
C {devices/res.sym} 0 200 0 0 {name=R2 value="\{320*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {eight times the tail degeneration} 30 160 0 0 0.2 0.2 {}
C {nfet.sym} 320 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 340 170 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 200 0 0 {name=l22 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 340 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {holds the tails off when disabled} 410 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 200 0 0 {name=C1 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l25 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} 640 230 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load} 670 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 200 0 0 {name=C2 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 960 230 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire load} 990 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 200 0 0 {name=C3 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l29 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire load} 1310 160 0 0 0.2 0.2 {}
