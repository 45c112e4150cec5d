v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch  NAND SR latch for the slicer outputs} -40 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=sb}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=rb}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
T {sb and rb load the slicer alike, each on the lower NMOS of its stack} -340 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=Nqs model=pmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l7 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {3 fins: sets q, one gate from sb} -40 -255 0 0 0.2 0.2 {}
C {pfet.sym} 150 -300 0 0 {name=Nqf model=pmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 170 -330 2 0 {name=l11 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l12 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 170 -270 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -300 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {3 fins: holds q} 110 -255 0 0 0.2 0.2 {}
C {nfet.sym} 150 -150 0 0 {name=Nqa model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 170 -180 2 0 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l16 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 170 -120 2 0 {name=l17 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 170 -150 2 0 {name=l18 sig_type=std_logic lab=vss}
T {4 fins: stack of two pulls q low} 110 -105 0 0 0.2 0.2 {}
C {nfet.sym} 150 0 0 0 {name=Nqb model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 170 -30 2 0 {name=l19 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 130 0 0 0 {name=l20 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 170 30 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {4 fins: sb input} 110 45 0 0 0.2 0.2 {}
C {pfet.sym} 400 -300 0 0 {name=Nrs model=pmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l24 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {3 fins: sets qb, one gate from rb} 360 -255 0 0 0.2 0.2 {}
C {pfet.sym} 550 -300 0 0 {name=Nrf model=pmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 570 -330 2 0 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l28 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 570 -270 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -300 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {3 fins: holds qb} 510 -255 0 0 0.2 0.2 {}
C {nfet.sym} 550 -150 0 0 {name=Nra model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 570 -180 2 0 {name=l31 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l32 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 570 -120 2 0 {name=l33 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 570 -150 2 0 {name=l34 sig_type=std_logic lab=vss}
T {4 fins: stack of two pulls qb low} 510 -105 0 0 0.2 0.2 {}
C {nfet.sym} 550 0 0 0 {name=Nrb model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 570 -30 2 0 {name=l35 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 530 0 0 0 {name=l36 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 570 30 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 0 2 0 {name=l38 sig_type=std_logic lab=vss}
T {4 fins: rb input} 510 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=Csq m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -130 2 0 {name=l39 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 800 -70 2 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load} 820 -105 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 20 0 0 {name=Csr m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -10 2 0 {name=l41 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 800 50 2 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 820 15 0 0 0.2 0.2 {}
