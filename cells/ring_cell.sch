v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vring}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NMP model=pmos_lvt l=20n nfin=64 m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vring}
T {64 fins: 4 GHz at about 0.13 mA of ring current, vring near 0.29 V} 80 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=NMN model=nmos_lvt l=20n nfin=64 m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {64 fins: matches the pull-up so that edges are symmetric} 80 190 0 0 0.2 0.2 {}
C {pfet.sym} 1100 0 0 0 {name=NNP model=pmos_lvt l=20n nfin=64 m=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l19 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l20 sig_type=std_logic lab=vring}
T {64 fins: same as NMP} 1180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1100 200 0 0 {name=NNN model=nmos_lvt l=20n nfin=64 m=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l23 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {64 fins: same as NMN} 1180 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 450 0 0 {name=NLPP model=pmos_lvt l=20n nfin=32 m=1}
C {devices/lab_pin.sym} 20 420 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 480 0 0 {name=l27 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 20 450 0 0 {name=l28 sig_type=std_logic lab=vring}
T {32 fins: half the main pair; the equal-output state is unstable at this ratio} 80 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 650 0 0 {name=NLPN model=nmos_lvt l=20n nfin=32 m=1}
C {devices/lab_pin.sym} 20 620 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 650 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 680 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 0 {name=l32 sig_type=std_logic lab=vss}
T {32 fins: half the main pair} 80 640 0 0 0.2 0.2 {}
C {pfet.sym} 1100 450 0 0 {name=NLNP model=pmos_lvt l=20n nfin=32 m=1}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l35 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l36 sig_type=std_logic lab=vring}
T {32 fins: same as NLPP} 1180 440 0 0 0.2 0.2 {}
C {nfet.sym} 1100 650 0 0 {name=NLNN model=nmos_lvt l=20n nfin=32 m=1}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l40 sig_type=std_logic lab=vss}
T {32 fins: same as NLPN} 1180 640 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=NFOOT model=nmos_lvt l=20n nfin=128 m=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l41 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 930 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l44 sig_type=std_logic lab=vss}
T {128 fins: footer of both main pull-downs, off when en is low} 80 890 0 0 0.2 0.2 {}
C {nfet.sym} 1100 900 0 0 {name=NFORCE model=nmos_lvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {12 fins: pulls outp low while en is low, beating the main pull-up at vring. outn has none, so the two outputs differ and the equal-output state can't hold} 1180 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 900 0 0 {name=CW1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l49 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load} 2240 890 0 0 0.2 0.2 {}
