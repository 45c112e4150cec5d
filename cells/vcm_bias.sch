v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_bias  input common mode at 0.64 VDD} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{720*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {top of 0.64 VDD divider, 0.25 mW} 30 -40 0 0 0.2 0.2 {}
C {devices/res.sym} 320 0 0 0 {name=R2 value="\{1190*res_scale\}" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=bottom}
T {switch on-resistance makes up the ratio} 350 -40 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=64 m=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l5 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 660 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {64 fins: 90 ohm on, small share of R2} 730 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 0 0 0 {name=C1 value="\{5p*cap_scale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {decoupling, 32 ohm at 1 GHz, 2.3 ns settling} 990 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 0 0 0 {name=C2 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load} 1310 -40 0 0 0.2 0.2 {}
