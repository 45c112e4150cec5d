v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff_c  true single-phase clock flop, rising edge, 11 devices} -400 -340 0 0 0.4 0.4 {}
T {1 fin: input pull-up, least load on the} 80 -138 0 0 0.2 0.2 {}
T {SR latch} 80 -123 0 0 0.2 0.2 {}
T {1 fin: opens the input} 160 -8 0 0 0.2 0.2 {}
T {stage while the clock is} 160 7 0 0 0.2 0.2 {}
T {high} 160 22 0 0 0.2 0.2 {}
T {1 fin: input pull-down} 80 122 0 0 0.2 0.2 {}
T {1 fin: precharges n2 while the} 510 -138 0 0 0.2 0.2 {}
T {clock is low} 510 -123 0 0 0.2 0.2 {}
T {2 fins: fast n2 discharge keeps the hold} 480 -8 0 0 0.2 0.2 {}
T {time short} 480 7 0 0 0.2 0.2 {}
T {2 fins: clocked foot, at the bottom} 510 122 0 0 0.2 0.2 {}
T {to avoid charge sharing on n2} 510 137 0 0 0.2 0.2 {}
T {1 fin: qb pull-up} 880 -138 0 0 0.2 0.2 {}
T {1 fin: qb pull-down, weak against the n2} 880 -8 0 0 0.2 0.2 {}
T {discharge to keep the edge glitch small} 880 7 0 0 0.2 0.2 {}
T {1 fin: clocked foot of the output} 910 122 0 0 0.2 0.2 {}
T {stage} 910 137 0 0 0.2 0.2 {}
T {1 fin: static q, drives two to four gates} 1280 -138 0 0 0.2 0.2 {}
T {1 fin: static q, drives two to four gates} 1280 122 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -400 260 0 0 0.2 0.2 {}
N 0 -130 0 -160 {lab=vdd}
N 0 -160 0 -200 {lab=vdd}
N 400 -130 400 -160 {lab=vdd}
N 400 -160 400 -200 {lab=vdd}
N 800 -130 800 -160 {lab=vdd}
N 800 -160 800 -200 {lab=vdd}
N 1200 -130 1200 -160 {lab=vdd}
N 1200 -160 1200 -200 {lab=vdd}
N 0 130 0 160 {lab=vss}
N 0 160 0 200 {lab=vss}
N 400 130 400 160 {lab=vss}
N 400 160 400 200 {lab=vss}
N 800 130 800 160 {lab=vss}
N 800 160 800 200 {lab=vss}
N 1200 130 1200 160 {lab=vss}
N 1200 160 1200 200 {lab=vss}
N 0 -100 0 -65 {lab=x1}
N 0 -65 0 -30 {lab=x1}
N 0 30 0 65 {lab=n1}
N 0 65 0 100 {lab=n1}
N -40 -130 -80 -130 {lab=d}
N -80 -130 -80 0 {lab=d}
N -80 0 -80 130 {lab=d}
N -80 130 -40 130 {lab=d}
N 0 65 320 65 {lab=n1}
N 320 65 320 0 {lab=n1}
N 320 0 360 0 {lab=n1}
N 400 -100 400 -65 {lab=n2}
N 400 -65 400 -30 {lab=n2}
N 400 30 400 65 {lab=y2}
N 400 65 400 100 {lab=y2}
N 400 -65 760 -65 {lab=n2}
N 760 -130 760 -65 {lab=n2}
N 760 -65 760 0 {lab=n2}
N 800 -100 800 -65 {lab=qb}
N 800 -65 800 -30 {lab=qb}
N 800 30 800 65 {lab=z3}
N 800 65 800 100 {lab=z3}
N 800 -65 1160 -65 {lab=qb}
N 1160 -130 1160 -65 {lab=qb}
N 1160 -65 1160 130 {lab=qb}
N 1200 -100 1200 0 {lab=q}
N 1200 0 1200 100 {lab=q}
N 40 0 100 0 {lab=clk}
N 440 -130 460 -130 {lab=clk}
N 440 130 460 130 {lab=clk}
N 840 130 860 130 {lab=clk}
N -100 -200 0 -200 {lab=vdd}
N 0 -200 400 -200 {lab=vdd}
N 400 -200 800 -200 {lab=vdd}
N 800 -200 1200 -200 {lab=vdd}
N -100 200 0 200 {lab=vss}
N 0 200 400 200 {lab=vss}
N 400 200 800 200 {lab=vss}
N 800 200 1200 200 {lab=vss}
N -80 0 -180 0 {lab=d}
N 1200 0 1340 0 {lab=q}
N -300 370 -200 370 {lab=vss}
N -200 370 -100 370 {lab=vss}
N -100 370 0 370 {lab=vss}
N 0 370 100 370 {lab=vss}
N 100 370 200 370 {lab=vss}
N -300 370 -340 370 {lab=vss}
C {devices/ipin.sym} 100 0 0 1 {name=p1 lab=clk}
C {devices/ipin.sym} -180 0 0 0 {name=p2 lab=d}
C {devices/opin.sym} 1340 0 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -100 -200 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -100 200 0 1 {name=p5 lab=vss}
C {pfet.sym} -20 -130 2 1 {name=NP1 model=pmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 20 0 2 0 {name=NP2 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} -20 130 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 420 -130 2 0 {name=NP3 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 380 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 420 130 0 1 {name=NN3 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 780 -130 2 1 {name=NP4 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 780 0 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 820 130 0 1 {name=NN5 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1180 -130 2 1 {name=NP5 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1180 130 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/capa.sym} -300 340 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {devices/capa.sym} -200 340 0 0 {name=C2 m=1 value=\{wire_cap\}}
C {devices/capa.sym} -100 340 0 0 {name=C3 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 0 340 0 0 {name=C4 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 100 340 0 0 {name=C5 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 200 340 0 0 {name=C6 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -65 0 1 {name=l4 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 320 65 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 400 65 0 1 {name=l6 sig_type=std_logic lab=y2}
C {devices/lab_wire.sym} 760 -65 0 0 {name=l7 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 800 65 0 1 {name=l8 sig_type=std_logic lab=z3}
C {devices/lab_wire.sym} 1160 -65 0 0 {name=l9 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 460 130 0 1 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 130 0 1 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -300 310 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -200 310 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -100 310 0 0 {name=l15 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 310 0 0 {name=l16 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 100 310 0 0 {name=l17 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 200 310 0 0 {name=l18 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} -340 370 0 0 {name=l19 sig_type=std_logic lab=vss}
