v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=d}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: input pull-up, least load on the SR latch} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: opens the input stage while the clock is high} 300 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 740 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: input pull-down} 660 50 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 -30 2 0 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1100 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: precharges n2 while the clock is low} 1020 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: fast n2 discharge keeps the hold time short} -60 250 0 0 0.2 0.2 {}
C {nfet.sym} 360 200 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 380 170 2 0 {name=l21 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: clocked foot, at the bottom to avoid charge sharing on n2} 300 250 0 0 0.2 0.2 {}
C {pfet.sym} 720 200 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 170 2 0 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 740 230 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: qb pull-up} 660 250 0 0 0.2 0.2 {}
C {nfet.sym} 1080 200 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 170 2 0 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1100 230 2 0 {name=l31 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: qb pull-down, weak against the n2 discharge to keep the edge glitch small} 1020 250 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NN5 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 370 2 0 {name=l33 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 430 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: clocked foot of the output stage} -60 450 0 0 0.2 0.2 {}
C {pfet.sym} 360 400 0 0 {name=NP5 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 370 2 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 430 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: static q, drives two to four gates} 300 450 0 0 0.2 0.2 {}
C {nfet.sym} 720 400 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 370 2 0 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 430 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: static q, drives two to four gates} 660 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 670 0 0 {name=l45 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 0 730 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 700 0 0 {name=C2 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 160 670 0 0 {name=l47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 160 730 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 700 0 0 {name=C3 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 320 670 0 0 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 730 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 700 0 0 {name=C4 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 480 670 0 0 {name=l51 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 480 730 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 700 0 0 {name=C5 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 640 670 0 0 {name=l53 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 640 730 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 700 0 0 {name=C6 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 800 670 0 0 {name=l55 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 800 730 0 0 {name=l56 sig_type=std_logic lab=vss}
T {dff_c  true single-phase clock flop, rising edge, 11 devices} -400 -280 0 0 0.4 0.4 {}
