v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch  NAND SR latch for the slicer outputs} -340 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -440 0 0 {name=p1 lab=sb}
C {devices/ipin.sym} -300 -400 0 0 {name=p2 lab=rb}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -320 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p6 lab=vss}
T {sb and rb each drive one small PMOS and the lower NMOS of a stack, so both slicer outputs see the same load.} -340 -150 0 0 0.2 0.2 {}
T {The PMOS gate load depends on the held state, which shifts the next decision, so it is kept at 2 fins.} -340 -125 0 0 0.2 0.2 {}
C {pfet.sym} 0 -340 0 0 {name=Nqs model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l7 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l8 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -340 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {2 fins: sets q, small state-dependent load on sb} -40 -295 0 0 0.2 0.2 {}
C {pfet.sym} 200 -340 0 0 {name=Nqf model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l11 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l12 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 -310 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -340 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {2 fins: holds q} 160 -295 0 0 0.2 0.2 {}
C {nfet.sym} 200 -180 0 0 {name=Nqa model=nmos_lvt l=20n nfin=6 m=1}
C {devices/lab_pin.sym} 220 -210 2 0 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l16 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 -150 2 0 {name=l17 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 220 -180 2 0 {name=l18 sig_type=std_logic lab=vss}
T {6 fins: clears q one gate after qb rises} 160 -135 0 0 0.2 0.2 {}
C {nfet.sym} 200 -20 0 0 {name=Nqb model=nmos_lvt l=20n nfin=6 m=1}
C {devices/lab_pin.sym} 220 -50 2 0 {name=l19 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l20 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 10 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -20 2 0 {name=l22 sig_type=std_logic lab=vss}
T {6 fins: sb input, same load in either state} 160 25 0 0 0.2 0.2 {}
C {pfet.sym} 500 -340 0 0 {name=Nrs model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 520 -370 2 0 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l24 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 520 -310 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -340 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {2 fins: sets qb, matches Nqs} 460 -295 0 0 0.2 0.2 {}
C {pfet.sym} 700 -340 0 0 {name=Nrf model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l28 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 -310 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -340 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {2 fins: holds qb} 660 -295 0 0 0.2 0.2 {}
C {nfet.sym} 700 -180 0 0 {name=Nra model=nmos_lvt l=20n nfin=6 m=1}
C {devices/lab_pin.sym} 720 -210 2 0 {name=l31 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l32 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l33 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 720 -180 2 0 {name=l34 sig_type=std_logic lab=vss}
T {6 fins: matches Nqa} 660 -135 0 0 0.2 0.2 {}
C {nfet.sym} 700 -20 0 0 {name=Nrb model=nmos_lvt l=20n nfin=6 m=1}
C {devices/lab_pin.sym} 720 -50 2 0 {name=l35 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l36 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 10 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -20 2 0 {name=l38 sig_type=std_logic lab=vss}
T {6 fins: rb input, matches Nqb} 660 25 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 -120 0 0 {name=Csq m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 950 -150 2 0 {name=l39 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 950 -90 2 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load} 970 -125 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 0 0 0 {name=Csr m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 950 -30 2 0 {name=l41 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 950 30 2 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 970 -5 0 0 0.2 0.2 {}
