v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch  NAND SR latch for the slicer outputs} -680 -470 0 0 0.4 0.4 {}
T {sb and rb each drive one small PMOS and the lower NMOS of a stack, so both slicer outputs see the same load.} -680 -420 0 0 0.2 0.2 {}
T {The PMOS gate load depends on the held state, which shifts the next decision, so it is kept at 2 fins.} -680 -400 0 0 0.2 0.2 {}
T {2 fins: sets q, small} -370 -95 0 1 0.2 0.2 {}
T {state-dependent load on sb} -370 -80 0 1 0.2 0.2 {}
T {2 fins: sets qb, matches Nqs} 370 -95 0 0 0.2 0.2 {}
T {2 fins: holds q} -140 -245 0 0 0.2 0.2 {}
T {2 fins: holds qb} 140 -245 0 1 0.2 0.2 {}
T {6 fins: clears q one} -140 -115 0 0 0.2 0.2 {}
T {gate after qb rises} -140 -100 0 0 0.2 0.2 {}
T {6 fins: matches Nqa} 140 -115 0 1 0.2 0.2 {}
T {6 fins: sb input, same} -130 -10 0 0 0.2 0.2 {}
T {load in either state} -130 5 0 0 0.2 0.2 {}
T {6 fins: rb input,} 130 -10 0 1 0.2 0.2 {}
T {matches Nqb} 130 5 0 1 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -680 180 0 0 0.2 0.2 {}
N -680 -320 -360 -320 {lab=vdd}
N -360 -320 -200 -320 {lab=vdd}
N -200 -320 200 -320 {lab=vdd}
N 200 -320 360 -320 {lab=vdd}
N -680 100 -200 100 {lab=vss}
N -200 100 200 100 {lab=vss}
N -360 -240 -360 -270 {lab=vdd}
N -360 -270 -360 -320 {lab=vdd}
N -200 -240 -200 -270 {lab=vdd}
N -200 -270 -200 -320 {lab=vdd}
N -200 0 -200 30 {lab=vss}
N -200 30 -200 100 {lab=vss}
N -200 -210 -200 -170 {lab=q}
N -200 -170 -200 -130 {lab=q}
N -360 -210 -360 -170 {lab=q}
N -360 -170 -200 -170 {lab=q}
N -200 -170 160 -170 {lab=q}
N -360 -170 -360 -120 {lab=q}
N -160 -240 -160 -100 {lab=qb}
N -200 -70 -200 -30 {lab=sq}
N -400 -240 -560 -240 {lab=sb}
N -560 -240 -620 -240 {lab=sb}
N -560 -240 -560 0 {lab=sb}
N -560 0 -240 0 {lab=sb}
N 360 -240 360 -270 {lab=vdd}
N 360 -270 360 -320 {lab=vdd}
N 200 -240 200 -270 {lab=vdd}
N 200 -270 200 -320 {lab=vdd}
N 200 0 200 30 {lab=vss}
N 200 30 200 100 {lab=vss}
N 200 -210 200 -150 {lab=qb}
N 200 -150 200 -130 {lab=qb}
N 360 -210 360 -150 {lab=qb}
N 360 -150 200 -150 {lab=qb}
N 200 -150 -160 -150 {lab=qb}
N 360 -150 360 -120 {lab=qb}
N 160 -240 160 -100 {lab=q}
N 200 -70 200 -30 {lab=sr}
N 400 -240 560 -240 {lab=rb}
N 560 -240 620 -240 {lab=rb}
N 560 -240 560 0 {lab=rb}
N 560 0 240 0 {lab=rb}
N -580 290 -480 290 {lab=vss}
N -580 290 -620 290 {lab=vss}
C {devices/ipin.sym} -620 -240 0 0 {name=p1 lab=sb}
C {devices/ipin.sym} 620 -240 0 1 {name=p2 lab=rb}
C {devices/opin.sym} -360 -120 0 1 {name=p3 lab=q}
C {devices/opin.sym} 360 -120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -680 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -680 100 0 1 {name=p6 lab=vss}
C {pfet.sym} -380 -240 2 1 {name=Nqs model=pmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} -180 -240 2 0 {name=Nqf model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} -180 -100 0 1 {name=Nqa model=nmos_lvt l=20n nfin=6 m=1}
C {nfet.sym} -220 0 0 0 {name=Nqb model=nmos_lvt l=20n nfin=6 m=1}
C {pfet.sym} 380 -240 2 0 {name=Nrs model=pmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 180 -240 2 1 {name=Nrf model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 180 -100 0 0 {name=Nra model=nmos_lvt l=20n nfin=6 m=1}
C {nfet.sym} 220 0 0 1 {name=Nrb model=nmos_lvt l=20n nfin=6 m=1}
C {devices/capa.sym} -580 260 0 0 {name=Csq m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/capa.sym} -480 260 0 0 {name=Csr m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -200 -30 0 0 {name=l2 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -580 230 0 0 {name=l5 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -480 230 0 0 {name=l6 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -620 290 0 0 {name=l7 sig_type=std_logic lab=vss}
