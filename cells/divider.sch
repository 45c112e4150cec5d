v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=ck1}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=ck2}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=ck3}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=ck4}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=ck5}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=ck6}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=ck7}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=load_a}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=load_b}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=clk1g}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP10 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk1g}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: input stage pull-up} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=NP20 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=n1_0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: cuts the input stage at the edge} 300 50 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=NN10 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l9 sig_type=std_logic lab=n1_0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=clk1g}
C {devices/lab_pin.sym} 740 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: input stage pull-down} 660 50 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=NP30 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 -30 2 0 {name=l13 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1100 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 1020 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=NN20 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 170 2 0 {name=l17 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=n1_0}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 sig_type=std_logic lab=y2_0}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: fast evaluate for hold} -60 250 0 0 0.2 0.2 {}
C {nfet.sym} 360 200 0 0 {name=NN30 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 380 170 2 0 {name=l21 sig_type=std_logic lab=y2_0}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 380 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: evaluate foot} 300 250 0 0 0.2 0.2 {}
C {pfet.sym} 720 200 0 0 {name=NP40 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 740 170 2 0 {name=l25 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} 740 230 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 fin(s): drives the output inverter} 660 250 0 0 0.2 0.2 {}
C {nfet.sym} 1080 200 0 0 {name=NN40 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1100 170 2 0 {name=l29 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l30 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} 1100 230 2 0 {name=l31 sig_type=std_logic lab=z3_0}
C {devices/lab_pin.sym} 1100 200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {2 fin(s): output stage} 1020 250 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=NN50 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 370 2 0 {name=l33 sig_type=std_logic lab=z3_0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 20 430 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fin(s): output stage foot} -60 450 0 0 0.2 0.2 {}
C {pfet.sym} 360 400 0 0 {name=NP50 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 380 370 2 0 {name=l37 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 380 430 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {4 fins: load_a drives 16 flop clocks} 300 450 0 0 0.2 0.2 {}
C {nfet.sym} 720 400 0 0 {name=NN60 model=nmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 740 370 2 0 {name=l41 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 700 400 0 0 {name=l42 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 740 430 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {3 fins: load_a drives 16 flop clocks} 660 450 0 0 0.2 0.2 {}
C {pfet.sym} 1080 400 0 0 {name=NP11 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 370 2 0 {name=l45 sig_type=std_logic lab=x1_1}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l46 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 1100 430 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: input stage pull-up} 1020 450 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NP21 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 570 2 0 {name=l49 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 20 630 2 0 {name=l51 sig_type=std_logic lab=x1_1}
C {devices/lab_pin.sym} 20 600 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: cuts the input stage at the edge} -60 650 0 0 0.2 0.2 {}
C {nfet.sym} 360 600 0 0 {name=NN11 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 570 2 0 {name=l53 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l54 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 380 630 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 600 2 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: input stage pull-down} 300 650 0 0 0.2 0.2 {}
C {pfet.sym} 720 600 0 0 {name=NP31 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 570 2 0 {name=l57 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l58 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 740 630 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 600 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 660 650 0 0 0.2 0.2 {}
C {nfet.sym} 1080 600 0 0 {name=NN21 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1100 570 2 0 {name=l61 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l62 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 1100 630 2 0 {name=l63 sig_type=std_logic lab=y2_1}
C {devices/lab_pin.sym} 1100 600 2 0 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: fast evaluate for hold} 1020 650 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=NN31 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 770 2 0 {name=l65 sig_type=std_logic lab=y2_1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 20 830 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: evaluate foot} -60 850 0 0 0.2 0.2 {}
C {pfet.sym} 360 800 0 0 {name=NP41 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 770 2 0 {name=l69 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 340 800 0 0 {name=l70 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 380 830 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin(s): drives the output inverter} 300 850 0 0 0.2 0.2 {}
C {nfet.sym} 720 800 0 0 {name=NN41 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 770 2 0 {name=l73 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 700 800 0 0 {name=l74 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 740 830 2 0 {name=l75 sig_type=std_logic lab=z3_1}
C {devices/lab_pin.sym} 740 800 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin(s): output stage} 660 850 0 0 0.2 0.2 {}
C {nfet.sym} 1080 800 0 0 {name=NN51 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 770 2 0 {name=l77 sig_type=std_logic lab=z3_1}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l78 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1100 830 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 800 2 0 {name=l80 sig_type=std_logic lab=vss}
T {1 fin(s): output stage foot} 1020 850 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=NP51 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 970 2 0 {name=l81 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fins: q1 drives the clk1g inverter} -60 1050 0 0 0.2 0.2 {}
C {nfet.sym} 360 1000 0 0 {name=NN61 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 970 2 0 {name=l85 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l86 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 380 1030 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1000 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fins: q1 drives the clk1g inverter} 300 1050 0 0 0.2 0.2 {}
C {pfet.sym} 720 1000 0 0 {name=NP12 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 740 970 2 0 {name=l89 sig_type=std_logic lab=x1_2}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l90 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 740 1030 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1000 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: input stage pull-up} 660 1050 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1000 0 0 {name=NP22 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1100 970 2 0 {name=l93 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l94 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 1100 1030 2 0 {name=l95 sig_type=std_logic lab=x1_2}
C {devices/lab_pin.sym} 1100 1000 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: cuts the input stage at the edge} 1020 1050 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=NN12 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l97 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: input stage pull-down} -60 1250 0 0 0.2 0.2 {}
C {pfet.sym} 360 1200 0 0 {name=NP32 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 380 1170 2 0 {name=l101 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l102 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 380 1230 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: precharge} 300 1250 0 0 0.2 0.2 {}
C {nfet.sym} 720 1200 0 0 {name=NN22 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 740 1170 2 0 {name=l105 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l106 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 740 1230 2 0 {name=l107 sig_type=std_logic lab=y2_2}
C {devices/lab_pin.sym} 740 1200 2 0 {name=l108 sig_type=std_logic lab=vss}
T {2 fins: fast evaluate for hold} 660 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1200 0 0 {name=NN32 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1100 1170 2 0 {name=l109 sig_type=std_logic lab=y2_2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l110 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 1100 1230 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1200 2 0 {name=l112 sig_type=std_logic lab=vss}
T {2 fins: evaluate foot} 1020 1250 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=NP42 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l113 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {2 fin(s): drives the output inverter} -60 1450 0 0 0.2 0.2 {}
C {nfet.sym} 360 1400 0 0 {name=NN42 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 380 1370 2 0 {name=l117 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l118 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 380 1430 2 0 {name=l119 sig_type=std_logic lab=z3_2}
C {devices/lab_pin.sym} 380 1400 2 0 {name=l120 sig_type=std_logic lab=vss}
T {2 fin(s): output stage} 300 1450 0 0 0.2 0.2 {}
C {nfet.sym} 720 1400 0 0 {name=NN52 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 740 1370 2 0 {name=l121 sig_type=std_logic lab=z3_2}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l122 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 740 1430 2 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1400 2 0 {name=l124 sig_type=std_logic lab=vss}
T {2 fin(s): output stage foot} 660 1450 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1400 0 0 {name=NP52 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1100 1370 2 0 {name=l125 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l126 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 1100 1430 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1400 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {4 fins: load_b drives 16 flop clocks} 1020 1450 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=NN62 model=nmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l129 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l132 sig_type=std_logic lab=vss}
T {3 fins: load_b drives 16 flop clocks} -60 1650 0 0 0.2 0.2 {}
C {pfet.sym} 360 1600 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 380 1570 2 0 {name=l133 sig_type=std_logic lab=clk1g}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l134 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 380 1630 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1600 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {2 fins: clk1g output and counter feedback} 300 1650 0 0 0.2 0.2 {}
C {nfet.sym} 720 1600 0 0 {name=NN7 model=nmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 740 1570 2 0 {name=l137 sig_type=std_logic lab=clk1g}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l138 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 740 1630 2 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1600 2 0 {name=l140 sig_type=std_logic lab=vss}
T {2 fins: clk1g output and counter feedback} 660 1650 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1600 0 0 {name=NPD0 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1100 1570 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l142 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1100 1630 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1600 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck0 matches ck1} 1020 1650 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=NND0 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l148 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck0 matches ck1} -60 1850 0 0 0.2 0.2 {}
C {pfet.sym} 360 1800 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 380 1770 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l150 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 380 1830 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1800 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck2 matches ck1} 300 1850 0 0 0.2 0.2 {}
C {nfet.sym} 720 1800 0 0 {name=NND2 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 740 1770 2 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l154 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 740 1830 2 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1800 2 0 {name=l156 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck2 matches ck1} 660 1850 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1800 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1100 1770 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l158 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 1100 1830 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1800 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck3 matches ck1} 1020 1850 0 0 0.2 0.2 {}
C {nfet.sym} 0 2000 0 0 {name=NND3 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l164 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck3 matches ck1} -60 2050 0 0 0.2 0.2 {}
C {pfet.sym} 360 2000 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 380 1970 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l166 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 380 2030 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2000 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck4 matches ck1} 300 2050 0 0 0.2 0.2 {}
C {nfet.sym} 720 2000 0 0 {name=NND4 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 740 1970 2 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l170 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 740 2030 2 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2000 2 0 {name=l172 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck4 matches ck1} 660 2050 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2000 0 0 {name=NPD6 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1100 1970 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l174 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 1100 2030 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2000 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck6 matches ck1} 1020 2050 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=NND6 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 sig_type=std_logic lab=ck6}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l180 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck6 matches ck1} -60 2250 0 0 0.2 0.2 {}
C {pfet.sym} 360 2200 0 0 {name=NPD7 model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 380 2170 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l182 sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 380 2230 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2200 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {4 fins: dummy gate load, ck7 matches ck1} 300 2250 0 0 0.2 0.2 {}
C {nfet.sym} 720 2200 0 0 {name=NND7 model=nmos_lvt l=20n nfin=7 m=1}
C {devices/lab_pin.sym} 740 2170 2 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l186 sig_type=std_logic lab=ck7}
C {devices/lab_pin.sym} 740 2230 2 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2200 2 0 {name=l188 sig_type=std_logic lab=vss}
T {7 fins: dummy gate load, ck7 matches ck1} 660 2250 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2200 0 0 {name=NPD5 model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1100 2170 2 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l190 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 1100 2230 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2200 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {2 fins: dummy gate load, ck5 matches ck1} 1020 2250 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=NND5 model=nmos_lvt l=20n nfin=3 m=1}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l196 sig_type=std_logic lab=vss}
T {3 fins: dummy gate load, ck5 matches ck1} -60 2450 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l197 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 2700 0 0 {name=C2 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 160 2670 0 0 {name=l199 sig_type=std_logic lab=n1_0}
C {devices/lab_pin.sym} 160 2730 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 2700 0 0 {name=C3 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l201 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 2700 0 0 {name=C4 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 480 2670 0 0 {name=l203 sig_type=std_logic lab=y2_0}
C {devices/lab_pin.sym} 480 2730 0 0 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 2700 0 0 {name=C5 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 640 2670 0 0 {name=l205 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 640 2730 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2700 0 0 {name=C6 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l207 sig_type=std_logic lab=z3_0}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 2700 0 0 {name=C7 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 960 2670 0 0 {name=l209 sig_type=std_logic lab=x1_1}
C {devices/lab_pin.sym} 960 2730 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 2700 0 0 {name=C8 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 1120 2670 0 0 {name=l211 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 1120 2730 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2840 0 0 {name=C9 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 2810 0 0 {name=l213 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 2840 0 0 {name=C10 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 160 2810 0 0 {name=l215 sig_type=std_logic lab=y2_1}
C {devices/lab_pin.sym} 160 2870 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 2840 0 0 {name=C11 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 320 2810 0 0 {name=l217 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 320 2870 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 2840 0 0 {name=C12 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 480 2810 0 0 {name=l219 sig_type=std_logic lab=z3_1}
C {devices/lab_pin.sym} 480 2870 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 2840 0 0 {name=C13 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 640 2810 0 0 {name=l221 sig_type=std_logic lab=x1_2}
C {devices/lab_pin.sym} 640 2870 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2840 0 0 {name=C14 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 800 2810 0 0 {name=l223 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 960 2840 0 0 {name=C15 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 960 2810 0 0 {name=l225 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 960 2870 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 2840 0 0 {name=C16 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 1120 2810 0 0 {name=l227 sig_type=std_logic lab=y2_2}
C {devices/lab_pin.sym} 1120 2870 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2980 0 0 {name=C17 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l229 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 2980 0 0 {name=C18 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 160 2950 0 0 {name=l231 sig_type=std_logic lab=z3_2}
C {devices/lab_pin.sym} 160 3010 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 2980 0 0 {name=C19 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 320 2950 0 0 {name=l233 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 320 3010 0 0 {name=l234 sig_type=std_logic lab=vss}
T {divider  4 GHz phase to 1 GHz load clocks and clk1g} -400 -280 0 0 0.4 0.4 {}
T {The two-bit Johnson counter on ck1 (load_a, q1) divides by four and has no unused state, so it starts from any state.} -400 3160 0 0 0.25 0.25 {}
T {load_b is load_a retimed by ck5, half a 4 GHz cycle later. clk1g is the inverse of q1.} -400 3190 0 0 0.25 0.25 {}
T {Dummy gates on the other six phases give every phase the same load as ck1 once the shift registers are added.} -400 3220 0 0 0.25 0.25 {}
