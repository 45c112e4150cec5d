v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=CC m=1 value=\{2f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=a}
T {2f: couples the low-swing ring node to the rail inverter} 40 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 1100 0 0 0 {name=RB value=\{200k*res_scale\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l8 sig_type=std_logic lab=b}
T {200k: biases the first inverter at its own threshold, corner about 0.35 GHz} 1140 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 250 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 280 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins: small input load on the ring} 80 240 0 0 0.2 0.2 {}
C {nfet.sym} 1100 250 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 fins: same as NP1} 1180 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: taper} 80 490 0 0 0.2 0.2 {}
C {nfet.sym} 1100 500 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l21 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 fins: taper} 1180 490 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=NP3 model=pmos_lvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 750 0 0 {name=l26 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 780 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {12 fins: drives about 14 fF of slicer and demux clock load} 80 740 0 0 0.2 0.2 {}
C {nfet.sym} 1100 750 0 0 {name=NN3 model=nmos_lvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l30 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l32 sig_type=std_logic lab=vss}
T {12 fins: same as NP3} 1180 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 250 0 0 {name=CW0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l33 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load} 2240 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 500 0 0 {name=CW1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l35 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire load} 2240 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 750 0 0 {name=CW2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l37 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load} 2240 740 0 0 0.2 0.2 {}
