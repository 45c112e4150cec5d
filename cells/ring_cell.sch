v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_cell  differential ring stage with latch pair and enable force} -900 -420 0 0 0.4 0.4 {}
T {Main inverters drive outp and outn, the cross-coupled half-size pair holds them apart, and the main pull-downs share the footer NFOOT.} -900 -370 0 0 0.2 0.2 {}
T {64 fins: 4 GHz at about 0.13 mA} -620 -240 0 1 0.2 0.2 {}
T {of ring current, vring near 0.29 V} -620 -225 0 1 0.2 0.2 {}
T {64 fins: matches the pull-up} -620 -120 0 1 0.2 0.2 {}
T {so that edges are symmetric} -620 -105 0 1 0.2 0.2 {}
T {64 fins: same as NMP} 620 -240 0 0 0.2 0.2 {}
T {64 fins: same as NMN} 620 -120 0 0 0.2 0.2 {}
T {32 fins: half the main pair,} -140 -245 0 0 0.2 0.2 {}
T {so the equal-output state is unstable} -140 -230 0 0 0.2 0.2 {}
T {32 fins: same as NLPP} 140 -200 0 1 0.2 0.2 {}
T {32 fins: half the main pair} -140 -125 0 0 0.2 0.2 {}
T {32 fins: same as NLPN} 140 -95 0 1 0.2 0.2 {}
T {12 fins: pulls outp low while en is low,} -560 30 0 0 0.2 0.2 {}
T {beating the main pull-up at vring. outn has} -560 45 0 0 0.2 0.2 {}
T {none, so the two outputs differ and the equal-} -560 60 0 0 0.2 0.2 {}
T {output state can't hold.} -560 75 0 0 0.2 0.2 {}
T {128 fins: footer of both main} 40 55 0 0 0.2 0.2 {}
T {pull-downs, off when en is low} 40 70 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -900 240 0 0 0.2 0.2 {}
N -900 -300 -560 -300 {lab=vring}
N -560 -300 -200 -300 {lab=vring}
N -200 -300 200 -300 {lab=vring}
N 200 -300 560 -300 {lab=vring}
N -900 160 0 160 {lab=vss}
N -560 -220 -560 -250 {lab=vring}
N -560 -250 -560 -300 {lab=vring}
N -200 -220 -200 -250 {lab=vring}
N -200 -250 -200 -300 {lab=vring}
N -200 -100 -200 -70 {lab=vss}
N -200 -70 -200 -50 {lab=vss}
N -560 -190 -560 -160 {lab=outp}
N -560 -160 -560 -130 {lab=outp}
N -200 -190 -200 -160 {lab=outp}
N -200 -160 -200 -130 {lab=outp}
N -160 -220 -160 -100 {lab=outn}
N -600 -220 -600 -160 {lab=inp}
N -600 -160 -600 -100 {lab=inp}
N -600 -160 -700 -160 {lab=inp}
N -560 -70 -560 0 {lab=foot}
N -560 -160 -340 -160 {lab=outp}
N -340 -160 -270 -160 {lab=outp}
N -270 -160 -200 -160 {lab=outp}
N -200 -160 160 -160 {lab=outp}
N -270 -160 -270 -260 {lab=outp}
N 560 -220 560 -250 {lab=vring}
N 560 -250 560 -300 {lab=vring}
N 200 -220 200 -250 {lab=vring}
N 200 -250 200 -300 {lab=vring}
N 200 -100 200 -70 {lab=vss}
N 200 -70 200 -50 {lab=vss}
N 560 -190 560 -140 {lab=outn}
N 560 -140 560 -130 {lab=outn}
N 200 -190 200 -140 {lab=outn}
N 200 -140 200 -130 {lab=outn}
N 160 -220 160 -100 {lab=outp}
N 600 -220 600 -140 {lab=inn}
N 600 -140 600 -100 {lab=inn}
N 600 -140 700 -140 {lab=inn}
N 560 -70 560 0 {lab=foot}
N 560 -140 270 -140 {lab=outn}
N 270 -140 200 -140 {lab=outn}
N 200 -140 -160 -140 {lab=outn}
N 270 -140 270 -260 {lab=outn}
N -560 0 0 0 {lab=foot}
N 0 0 560 0 {lab=foot}
N -340 -160 -340 -130 {lab=outp}
N -340 -100 -340 -70 {lab=vss}
N -340 -70 -340 -50 {lab=vss}
N -380 -100 -430 -100 {lab=enb}
N 0 0 0 30 {lab=foot}
N 0 60 0 90 {lab=vss}
N 0 90 0 160 {lab=vss}
N -40 60 -140 60 {lab=en}
N -800 350 -840 350 {lab=vss}
C {devices/ipin.sym} -700 -160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 700 -140 0 1 {name=p2 lab=inn}
C {devices/opin.sym} -270 -260 0 1 {name=p3 lab=outp}
C {devices/opin.sym} 270 -260 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -140 60 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -430 -100 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -900 -300 0 1 {name=p7 lab=vring}
C {devices/iopin.sym} -900 160 0 1 {name=p8 lab=vss}
C {pfet.sym} -580 -220 2 1 {name=NMP model=pmos_lvt l=20n nfin=64 m=1}
C {nfet.sym} -580 -100 0 0 {name=NMN model=nmos_lvt l=20n nfin=64 m=1}
C {pfet.sym} -180 -220 2 0 {name=NLPP model=pmos_lvt l=20n nfin=32 m=1}
C {nfet.sym} -180 -100 0 1 {name=NLPN model=nmos_lvt l=20n nfin=32 m=1}
C {pfet.sym} 580 -220 2 0 {name=NNP model=pmos_lvt l=20n nfin=64 m=1}
C {nfet.sym} 580 -100 0 1 {name=NNN model=nmos_lvt l=20n nfin=64 m=1}
C {pfet.sym} 180 -220 2 1 {name=NLNP model=pmos_lvt l=20n nfin=32 m=1}
C {nfet.sym} 180 -100 0 0 {name=NLNN model=nmos_lvt l=20n nfin=32 m=1}
C {nfet.sym} -360 -100 0 0 {name=NFORCE model=nmos_lvt l=20n nfin=12 m=1}
C {nfet.sym} -20 60 0 0 {name=NFOOT model=nmos_lvt l=20n nfin=128 m=1}
C {devices/capa.sym} -800 320 0 0 {name=CW1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -560 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -50 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 0 0 0 {name=l5 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -340 -50 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 290 0 0 {name=l7 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -840 350 0 0 {name=l8 sig_type=std_logic lab=vss}
