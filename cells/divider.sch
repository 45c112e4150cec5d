v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider  4 GHz phase to 1 GHz load clocks and clk1g} -400 -460 0 0 0.4 0.4 {}
T {The two-bit Johnson counter on ck1 (load_a, q1) divides by four and has no unused state, so it starts from any state.} -400 -410 0 0 0.25 0.25 {}
T {load_b is load_a retimed by ck5, half a 4 GHz cycle later. clk1g is the inverse of q1.} -400 -385 0 0 0.25 0.25 {}
T {Dummy gates on the other six phases give every phase the same load as ck1 once the shift registers are added.} -400 -360 0 0 0.25 0.25 {}
T {1 fin: input stage pull-up} 80 -138 0 0 0.2 0.2 {}
T {1 fin: cuts the input} 160 -8 0 0 0.2 0.2 {}
T {stage at the edge} 160 7 0 0 0.2 0.2 {}
T {1 fin: input stage pull-down} 80 122 0 0 0.2 0.2 {}
T {1 fin: precharge} 510 -138 0 0 0.2 0.2 {}
T {2 fins: fast evaluate for hold} 480 -8 0 0 0.2 0.2 {}
T {2 fins: evaluate foot} 510 122 0 0 0.2 0.2 {}
T {2 fins: drives the output inverter} 880 -138 0 0 0.2 0.2 {}
T {2 fins: output stage} 880 -8 0 0 0.2 0.2 {}
T {2 fins: output stage foot} 910 122 0 0 0.2 0.2 {}
T {4 fins: load_a drives 16 flop clocks} 1280 -138 0 0 0.2 0.2 {}
T {3 fins: load_a drives 16 flop clocks} 1280 122 0 0 0.2 0.2 {}
T {1 fin: input stage pull-up} 1880 -138 0 0 0.2 0.2 {}
T {1 fin: cuts the input stage at the} 1910 -8 0 0 0.2 0.2 {}
T {edge} 1910 7 0 0 0.2 0.2 {}
T {1 fin: input stage pull-down} 1880 122 0 0 0.2 0.2 {}
T {1 fin: precharge} 2310 -138 0 0 0.2 0.2 {}
T {2 fins: fast evaluate for hold} 2280 -8 0 0 0.2 0.2 {}
T {2 fins: evaluate foot} 2310 122 0 0 0.2 0.2 {}
T {1 fin: drives the output inverter} 2680 -138 0 0 0.2 0.2 {}
T {1 fin: output stage} 2680 -8 0 0 0.2 0.2 {}
T {1 fin: output stage foot} 2710 122 0 0 0.2 0.2 {}
T {1 fin: q1 drives the clk1g inverter} 3080 -138 0 0 0.2 0.2 {}
T {1 fin: q1 drives the clk1g inverter} 3080 122 0 0 0.2 0.2 {}
T {2 fins: clk1g output and} 3480 -138 0 0 0.2 0.2 {}
T {counter feedback} 3480 -123 0 0 0.2 0.2 {}
T {2 fins: same as NP6} 3480 122 0 0 0.2 0.2 {}
T {1 fin: input stage pull-up} 80 562 0 0 0.2 0.2 {}
T {1 fin: cuts the input} 160 692 0 0 0.2 0.2 {}
T {stage at the edge} 160 707 0 0 0.2 0.2 {}
T {1 fin: input stage pull-down} 80 822 0 0 0.2 0.2 {}
T {1 fin: precharge} 510 562 0 0 0.2 0.2 {}
T {2 fins: fast evaluate for hold} 480 692 0 0 0.2 0.2 {}
T {2 fins: evaluate foot} 510 822 0 0 0.2 0.2 {}
T {2 fins: drives the output inverter} 880 562 0 0 0.2 0.2 {}
T {2 fins: output stage} 880 692 0 0 0.2 0.2 {}
T {2 fins: output stage foot} 910 822 0 0 0.2 0.2 {}
T {4 fins: load_b drives 16 flop clocks} 1280 562 0 0 0.2 0.2 {}
T {3 fins: load_b drives 16 flop clocks} 1280 822 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 140 1222 0 0 0.2 0.2 {}
T {load, ck0 matches ck1} 140 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 140 1362 0 0 0.2 0.2 {}
T {load, ck0 matches ck1} 140 1377 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 540 1222 0 0 0.2 0.2 {}
T {load, ck2 matches ck1} 540 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 540 1362 0 0 0.2 0.2 {}
T {load, ck2 matches ck1} 540 1377 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 940 1222 0 0 0.2 0.2 {}
T {load, ck3 matches ck1} 940 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 940 1362 0 0 0.2 0.2 {}
T {load, ck3 matches ck1} 940 1377 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 1340 1222 0 0 0.2 0.2 {}
T {load, ck4 matches ck1} 1340 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 1340 1362 0 0 0.2 0.2 {}
T {load, ck4 matches ck1} 1340 1377 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 1740 1222 0 0 0.2 0.2 {}
T {load, ck6 matches ck1} 1740 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 1740 1362 0 0 0.2 0.2 {}
T {load, ck6 matches ck1} 1740 1377 0 0 0.2 0.2 {}
T {4 fins: dummy gate} 2140 1222 0 0 0.2 0.2 {}
T {load, ck7 matches ck1} 2140 1237 0 0 0.2 0.2 {}
T {7 fins: dummy gate} 2140 1362 0 0 0.2 0.2 {}
T {load, ck7 matches ck1} 2140 1377 0 0 0.2 0.2 {}
T {2 fins: dummy gate} 2540 1222 0 0 0.2 0.2 {}
T {load, ck5 matches ck1} 2540 1237 0 0 0.2 0.2 {}
T {3 fins: dummy gate} 2540 1362 0 0 0.2 0.2 {}
T {load, ck5 matches ck1} 2540 1377 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -400 1600 0 0 0.2 0.2 {}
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
N 0 -100 0 -65 {lab=x1_0}
N 0 -65 0 -30 {lab=x1_0}
N 0 30 0 65 {lab=n1_0}
N 0 65 0 100 {lab=n1_0}
N -40 -130 -80 -130 {lab=clk1g}
N -80 -130 -80 0 {lab=clk1g}
N -80 0 -80 130 {lab=clk1g}
N -80 130 -40 130 {lab=clk1g}
N 0 65 320 65 {lab=n1_0}
N 320 65 320 0 {lab=n1_0}
N 320 0 360 0 {lab=n1_0}
N 400 -100 400 -65 {lab=n2_0}
N 400 -65 400 -30 {lab=n2_0}
N 400 30 400 65 {lab=y2_0}
N 400 65 400 100 {lab=y2_0}
N 400 -65 760 -65 {lab=n2_0}
N 760 -130 760 -65 {lab=n2_0}
N 760 -65 760 0 {lab=n2_0}
N 800 -100 800 -65 {lab=qb_0}
N 800 -65 800 -30 {lab=qb_0}
N 800 30 800 65 {lab=z3_0}
N 800 65 800 100 {lab=z3_0}
N 800 -65 1160 -65 {lab=qb_0}
N 1160 -130 1160 -65 {lab=qb_0}
N 1160 -65 1160 130 {lab=qb_0}
N 1200 -100 1200 0 {lab=load_a}
N 1200 0 1200 100 {lab=load_a}
N 40 0 100 0 {lab=ck1}
N 440 -130 460 -130 {lab=ck1}
N 440 130 460 130 {lab=ck1}
N 840 130 860 130 {lab=ck1}
N -100 -200 0 -200 {lab=vdd}
N 0 -200 400 -200 {lab=vdd}
N 400 -200 800 -200 {lab=vdd}
N 800 -200 1200 -200 {lab=vdd}
N -100 200 0 200 {lab=vss}
N 0 200 400 200 {lab=vss}
N 400 200 800 200 {lab=vss}
N 800 200 1200 200 {lab=vss}
N 1800 -130 1800 -160 {lab=vdd}
N 1800 -160 1800 -200 {lab=vdd}
N 2200 -130 2200 -160 {lab=vdd}
N 2200 -160 2200 -200 {lab=vdd}
N 2600 -130 2600 -160 {lab=vdd}
N 2600 -160 2600 -200 {lab=vdd}
N 3000 -130 3000 -160 {lab=vdd}
N 3000 -160 3000 -200 {lab=vdd}
N 1800 130 1800 160 {lab=vss}
N 1800 160 1800 200 {lab=vss}
N 2200 130 2200 160 {lab=vss}
N 2200 160 2200 200 {lab=vss}
N 2600 130 2600 160 {lab=vss}
N 2600 160 2600 200 {lab=vss}
N 3000 130 3000 160 {lab=vss}
N 3000 160 3000 200 {lab=vss}
N 1800 -100 1800 -65 {lab=x1_1}
N 1800 -65 1800 -30 {lab=x1_1}
N 1800 30 1800 65 {lab=n1_1}
N 1800 65 1800 100 {lab=n1_1}
N 1760 -130 1720 -130 {lab=load_a}
N 1720 -130 1720 0 {lab=load_a}
N 1720 0 1720 130 {lab=load_a}
N 1720 130 1760 130 {lab=load_a}
N 1800 65 2120 65 {lab=n1_1}
N 2120 65 2120 0 {lab=n1_1}
N 2120 0 2160 0 {lab=n1_1}
N 2200 -100 2200 -65 {lab=n2_1}
N 2200 -65 2200 -30 {lab=n2_1}
N 2200 30 2200 65 {lab=y2_1}
N 2200 65 2200 100 {lab=y2_1}
N 2200 -65 2560 -65 {lab=n2_1}
N 2560 -130 2560 -65 {lab=n2_1}
N 2560 -65 2560 0 {lab=n2_1}
N 2600 -100 2600 -65 {lab=qb_1}
N 2600 -65 2600 -30 {lab=qb_1}
N 2600 30 2600 65 {lab=z3_1}
N 2600 65 2600 100 {lab=z3_1}
N 2600 -65 2960 -65 {lab=qb_1}
N 2960 -130 2960 -65 {lab=qb_1}
N 2960 -65 2960 130 {lab=qb_1}
N 3000 -100 3000 0 {lab=q1}
N 3000 0 3000 100 {lab=q1}
N 1840 0 1860 0 {lab=ck1}
N 2240 -130 2260 -130 {lab=ck1}
N 2240 130 2260 130 {lab=ck1}
N 2640 130 2660 130 {lab=ck1}
N 1700 -200 1800 -200 {lab=vdd}
N 1800 -200 2200 -200 {lab=vdd}
N 2200 -200 2600 -200 {lab=vdd}
N 2600 -200 3000 -200 {lab=vdd}
N 1700 200 1800 200 {lab=vss}
N 1800 200 2200 200 {lab=vss}
N 2200 200 2600 200 {lab=vss}
N 2600 200 3000 200 {lab=vss}
N 1700 -200 1200 -200 {lab=vdd}
N 1700 200 1200 200 {lab=vss}
N 1200 0 1300 0 {lab=load_a}
N 1300 0 1720 0 {lab=load_a}
N 1300 0 1300 80 {lab=load_a}
N 3000 -200 3400 -200 {lab=vdd}
N 3000 200 3400 200 {lab=vss}
N 3400 -130 3400 -160 {lab=vdd}
N 3400 -160 3400 -200 {lab=vdd}
N 3400 130 3400 160 {lab=vss}
N 3400 160 3400 200 {lab=vss}
N 3000 0 3360 0 {lab=q1}
N 3360 -130 3360 0 {lab=q1}
N 3360 0 3360 130 {lab=q1}
N 3400 -100 3400 0 {lab=clk1g}
N 3400 0 3400 100 {lab=clk1g}
N 3400 0 3540 0 {lab=clk1g}
N 3540 0 3540 280 {lab=clk1g}
N 3540 280 -180 280 {lab=clk1g}
N -180 280 -180 0 {lab=clk1g}
N -180 0 -80 0 {lab=clk1g}
N 3540 0 3640 0 {lab=clk1g}
N 0 570 0 540 {lab=vdd}
N 0 540 0 500 {lab=vdd}
N 400 570 400 540 {lab=vdd}
N 400 540 400 500 {lab=vdd}
N 800 570 800 540 {lab=vdd}
N 800 540 800 500 {lab=vdd}
N 1200 570 1200 540 {lab=vdd}
N 1200 540 1200 500 {lab=vdd}
N 0 830 0 860 {lab=vss}
N 0 860 0 900 {lab=vss}
N 400 830 400 860 {lab=vss}
N 400 860 400 900 {lab=vss}
N 800 830 800 860 {lab=vss}
N 800 860 800 900 {lab=vss}
N 1200 830 1200 860 {lab=vss}
N 1200 860 1200 900 {lab=vss}
N 0 600 0 635 {lab=x1_2}
N 0 635 0 670 {lab=x1_2}
N 0 730 0 765 {lab=n1_2}
N 0 765 0 800 {lab=n1_2}
N -40 570 -80 570 {lab=load_a}
N -80 570 -80 700 {lab=load_a}
N -80 700 -80 830 {lab=load_a}
N -80 830 -40 830 {lab=load_a}
N 0 765 320 765 {lab=n1_2}
N 320 765 320 700 {lab=n1_2}
N 320 700 360 700 {lab=n1_2}
N 400 600 400 635 {lab=n2_2}
N 400 635 400 670 {lab=n2_2}
N 400 730 400 765 {lab=y2_2}
N 400 765 400 800 {lab=y2_2}
N 400 635 760 635 {lab=n2_2}
N 760 570 760 635 {lab=n2_2}
N 760 635 760 700 {lab=n2_2}
N 800 600 800 635 {lab=qb_2}
N 800 635 800 670 {lab=qb_2}
N 800 730 800 765 {lab=z3_2}
N 800 765 800 800 {lab=z3_2}
N 800 635 1160 635 {lab=qb_2}
N 1160 570 1160 635 {lab=qb_2}
N 1160 635 1160 830 {lab=qb_2}
N 1200 600 1200 700 {lab=load_b}
N 1200 700 1200 800 {lab=load_b}
N 40 700 100 700 {lab=ck5}
N 440 570 460 570 {lab=ck5}
N 440 830 460 830 {lab=ck5}
N 840 830 860 830 {lab=ck5}
N -100 500 0 500 {lab=vdd}
N 0 500 400 500 {lab=vdd}
N 400 500 800 500 {lab=vdd}
N 800 500 1200 500 {lab=vdd}
N -100 900 0 900 {lab=vss}
N 0 900 400 900 {lab=vss}
N 400 900 800 900 {lab=vss}
N 800 900 1200 900 {lab=vss}
N -80 700 -140 700 {lab=load_a}
N 1200 700 1340 700 {lab=load_b}
N -100 1100 60 1100 {lab=vdd}
N 60 1100 460 1100 {lab=vdd}
N 460 1100 860 1100 {lab=vdd}
N 860 1100 1260 1100 {lab=vdd}
N 1260 1100 1660 1100 {lab=vdd}
N 1660 1100 2060 1100 {lab=vdd}
N 2060 1100 2460 1100 {lab=vdd}
N -100 1500 60 1500 {lab=vss}
N 60 1500 460 1500 {lab=vss}
N 460 1500 860 1500 {lab=vss}
N 860 1500 1260 1500 {lab=vss}
N 1260 1500 1660 1500 {lab=vss}
N 1660 1500 2060 1500 {lab=vss}
N 2060 1500 2460 1500 {lab=vss}
N 60 1230 60 1200 {lab=vdd}
N 60 1200 60 1100 {lab=vdd}
N 60 1370 60 1400 {lab=vss}
N 60 1400 60 1500 {lab=vss}
N 60 1260 60 1280 {lab=vdd}
N 60 1340 60 1320 {lab=vss}
N 20 1230 20 1300 {lab=ck0}
N 20 1300 20 1370 {lab=ck0}
N 20 1300 -40 1300 {lab=ck0}
N 460 1230 460 1200 {lab=vdd}
N 460 1200 460 1100 {lab=vdd}
N 460 1370 460 1400 {lab=vss}
N 460 1400 460 1500 {lab=vss}
N 460 1260 460 1280 {lab=vdd}
N 460 1340 460 1320 {lab=vss}
N 420 1230 420 1300 {lab=ck2}
N 420 1300 420 1370 {lab=ck2}
N 420 1300 360 1300 {lab=ck2}
N 860 1230 860 1200 {lab=vdd}
N 860 1200 860 1100 {lab=vdd}
N 860 1370 860 1400 {lab=vss}
N 860 1400 860 1500 {lab=vss}
N 860 1260 860 1280 {lab=vdd}
N 860 1340 860 1320 {lab=vss}
N 820 1230 820 1300 {lab=ck3}
N 820 1300 820 1370 {lab=ck3}
N 820 1300 760 1300 {lab=ck3}
N 1260 1230 1260 1200 {lab=vdd}
N 1260 1200 1260 1100 {lab=vdd}
N 1260 1370 1260 1400 {lab=vss}
N 1260 1400 1260 1500 {lab=vss}
N 1260 1260 1260 1280 {lab=vdd}
N 1260 1340 1260 1320 {lab=vss}
N 1220 1230 1220 1300 {lab=ck4}
N 1220 1300 1220 1370 {lab=ck4}
N 1220 1300 1160 1300 {lab=ck4}
N 1660 1230 1660 1200 {lab=vdd}
N 1660 1200 1660 1100 {lab=vdd}
N 1660 1370 1660 1400 {lab=vss}
N 1660 1400 1660 1500 {lab=vss}
N 1660 1260 1660 1280 {lab=vdd}
N 1660 1340 1660 1320 {lab=vss}
N 1620 1230 1620 1300 {lab=ck6}
N 1620 1300 1620 1370 {lab=ck6}
N 1620 1300 1560 1300 {lab=ck6}
N 2060 1230 2060 1200 {lab=vdd}
N 2060 1200 2060 1100 {lab=vdd}
N 2060 1370 2060 1400 {lab=vss}
N 2060 1400 2060 1500 {lab=vss}
N 2060 1260 2060 1280 {lab=vdd}
N 2060 1340 2060 1320 {lab=vss}
N 2020 1230 2020 1300 {lab=ck7}
N 2020 1300 2020 1370 {lab=ck7}
N 2020 1300 1960 1300 {lab=ck7}
N 2460 1230 2460 1200 {lab=vdd}
N 2460 1200 2460 1100 {lab=vdd}
N 2460 1370 2460 1400 {lab=vss}
N 2460 1400 2460 1500 {lab=vss}
N 2460 1260 2460 1280 {lab=vdd}
N 2460 1340 2460 1320 {lab=vss}
N 2420 1230 2420 1300 {lab=ck5}
N 2420 1300 2420 1370 {lab=ck5}
N 2420 1300 2360 1300 {lab=ck5}
N -300 1710 -200 1710 {lab=vss}
N -200 1710 -100 1710 {lab=vss}
N -100 1710 0 1710 {lab=vss}
N 0 1710 100 1710 {lab=vss}
N 100 1710 200 1710 {lab=vss}
N 200 1710 300 1710 {lab=vss}
N 300 1710 400 1710 {lab=vss}
N 400 1710 500 1710 {lab=vss}
N 500 1710 600 1710 {lab=vss}
N 600 1710 700 1710 {lab=vss}
N 700 1710 800 1710 {lab=vss}
N 800 1710 900 1710 {lab=vss}
N 900 1710 1000 1710 {lab=vss}
N 1000 1710 1100 1710 {lab=vss}
N 1100 1710 1200 1710 {lab=vss}
N 1200 1710 1300 1710 {lab=vss}
N 1300 1710 1400 1710 {lab=vss}
N 1400 1710 1500 1710 {lab=vss}
N -300 1710 -340 1710 {lab=vss}
C {devices/ipin.sym} -40 1300 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} 100 0 0 1 {name=p2 lab=ck1}
C {devices/ipin.sym} 360 1300 0 0 {name=p3 lab=ck2}
C {devices/ipin.sym} 760 1300 0 0 {name=p4 lab=ck3}
C {devices/ipin.sym} 1160 1300 0 0 {name=p5 lab=ck4}
C {devices/ipin.sym} 100 700 0 1 {name=p6 lab=ck5}
C {devices/ipin.sym} 1560 1300 0 0 {name=p7 lab=ck6}
C {devices/ipin.sym} 1960 1300 0 0 {name=p8 lab=ck7}
C {devices/opin.sym} 1300 80 0 0 {name=p9 lab=load_a}
C {devices/opin.sym} 1340 700 0 0 {name=p10 lab=load_b}
C {devices/opin.sym} 3640 0 0 0 {name=p11 lab=clk1g}
C {devices/iopin.sym} -100 -200 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} -100 200 0 1 {name=p13 lab=vss}
C {pfet.sym} -20 -130 2 1 {name=NP10 model=pmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 20 0 2 0 {name=NP20 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} -20 130 0 0 {name=NN10 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 420 -130 2 0 {name=NP30 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 380 0 0 0 {name=NN20 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 420 130 0 1 {name=NN30 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 780 -130 2 1 {name=NP40 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 780 0 0 0 {name=NN40 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 820 130 0 1 {name=NN50 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 1180 -130 2 1 {name=NP50 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 1180 130 0 0 {name=NN60 model=nmos_lvt l=20n nfin=3 m=1}
C {pfet.sym} 1780 -130 2 1 {name=NP11 model=pmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1820 0 2 0 {name=NP21 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1780 130 0 0 {name=NN11 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 2220 -130 2 0 {name=NP31 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2180 0 0 0 {name=NN21 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 2220 130 0 1 {name=NN31 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 2580 -130 2 1 {name=NP41 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2580 0 0 0 {name=NN41 model=nmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2620 130 0 1 {name=NN51 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 2980 -130 2 1 {name=NP51 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2980 130 0 0 {name=NN61 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 3380 -130 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 3380 130 0 0 {name=NN7 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} -20 570 2 1 {name=NP12 model=pmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 20 700 2 0 {name=NP22 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} -20 830 0 0 {name=NN12 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 420 570 2 0 {name=NP32 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 380 700 0 0 {name=NN22 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 420 830 0 1 {name=NN32 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 780 570 2 1 {name=NP42 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 780 700 0 0 {name=NN42 model=nmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 820 830 0 1 {name=NN52 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 1180 570 2 1 {name=NP52 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 1180 830 0 0 {name=NN62 model=nmos_lvt l=20n nfin=3 m=1}
C {pfet.sym} 40 1230 2 1 {name=NPD0 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 40 1370 0 0 {name=NND0 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 440 1230 2 1 {name=NPD2 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 440 1370 0 0 {name=NND2 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 840 1230 2 1 {name=NPD3 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 840 1370 0 0 {name=NND3 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 1240 1230 2 1 {name=NPD4 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 1240 1370 0 0 {name=NND4 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 1640 1230 2 1 {name=NPD6 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 1640 1370 0 0 {name=NND6 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 2040 1230 2 1 {name=NPD7 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 2040 1370 0 0 {name=NND7 model=nmos_lvt l=20n nfin=7 m=1}
C {pfet.sym} 2440 1230 2 1 {name=NPD5 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} 2440 1370 0 0 {name=NND5 model=nmos_lvt l=20n nfin=3 m=1}
C {devices/capa.sym} -300 1680 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {devices/capa.sym} -200 1680 0 0 {name=C2 m=1 value=\{wire_cap\}}
C {devices/capa.sym} -100 1680 0 0 {name=C3 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 0 1680 0 0 {name=C4 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 100 1680 0 0 {name=C5 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 200 1680 0 0 {name=C6 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 300 1680 0 0 {name=C7 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 400 1680 0 0 {name=C8 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 500 1680 0 0 {name=C9 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 600 1680 0 0 {name=C10 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 700 1680 0 0 {name=C11 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 800 1680 0 0 {name=C12 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 900 1680 0 0 {name=C13 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1000 1680 0 0 {name=C14 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1100 1680 0 0 {name=C15 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1200 1680 0 0 {name=C16 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1300 1680 0 0 {name=C17 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1400 1680 0 0 {name=C18 m=1 value=\{wire_cap\}}
C {devices/capa.sym} 1500 1680 0 0 {name=C19 m=1 value=\{wire_cap\}}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -65 0 1 {name=l4 sig_type=std_logic lab=x1_0}
C {devices/lab_wire.sym} 320 65 0 0 {name=l5 sig_type=std_logic lab=n1_0}
C {devices/lab_wire.sym} 400 65 0 1 {name=l6 sig_type=std_logic lab=y2_0}
C {devices/lab_wire.sym} 760 -65 0 0 {name=l7 sig_type=std_logic lab=n2_0}
C {devices/lab_wire.sym} 800 65 0 1 {name=l8 sig_type=std_logic lab=z3_0}
C {devices/lab_wire.sym} 1160 -65 0 0 {name=l9 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l10 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 460 130 0 1 {name=l11 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 860 130 0 1 {name=l12 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1800 -65 0 1 {name=l16 sig_type=std_logic lab=x1_1}
C {devices/lab_wire.sym} 2120 65 0 0 {name=l17 sig_type=std_logic lab=n1_1}
C {devices/lab_wire.sym} 2200 65 0 1 {name=l18 sig_type=std_logic lab=y2_1}
C {devices/lab_wire.sym} 2560 -65 0 0 {name=l19 sig_type=std_logic lab=n2_1}
C {devices/lab_wire.sym} 2600 65 0 1 {name=l20 sig_type=std_logic lab=z3_1}
C {devices/lab_wire.sym} 2960 -65 0 0 {name=l21 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l22 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l23 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l24 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l25 sig_type=std_logic lab=ck1}
C {devices/lab_wire.sym} 3360 0 0 0 {name=l26 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 0 700 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 700 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 700 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 635 0 1 {name=l30 sig_type=std_logic lab=x1_2}
C {devices/lab_wire.sym} 320 765 0 0 {name=l31 sig_type=std_logic lab=n1_2}
C {devices/lab_wire.sym} 400 765 0 1 {name=l32 sig_type=std_logic lab=y2_2}
C {devices/lab_wire.sym} 760 635 0 0 {name=l33 sig_type=std_logic lab=n2_2}
C {devices/lab_wire.sym} 800 765 0 1 {name=l34 sig_type=std_logic lab=z3_2}
C {devices/lab_wire.sym} 1160 635 0 0 {name=l35 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 460 570 0 1 {name=l36 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 460 830 0 1 {name=l37 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} 860 830 0 1 {name=l38 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} -100 500 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 900 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 700 0 0 {name=l41 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} -100 1100 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 1280 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1280 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1320 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1280 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1320 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 1280 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1320 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 1280 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 1320 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 1280 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 1320 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 1300 0 0 {name=l58 sig_type=std_logic lab=ck5}
C {devices/lab_pin.sym} -300 1650 0 0 {name=l59 sig_type=std_logic lab=x1_0}
C {devices/lab_pin.sym} -200 1650 0 0 {name=l60 sig_type=std_logic lab=n1_0}
C {devices/lab_pin.sym} -100 1650 0 0 {name=l61 sig_type=std_logic lab=n2_0}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l62 sig_type=std_logic lab=y2_0}
C {devices/lab_pin.sym} 100 1650 0 0 {name=l63 sig_type=std_logic lab=qb_0}
C {devices/lab_pin.sym} 200 1650 0 0 {name=l64 sig_type=std_logic lab=z3_0}
C {devices/lab_pin.sym} 300 1650 0 0 {name=l65 sig_type=std_logic lab=x1_1}
C {devices/lab_pin.sym} 400 1650 0 0 {name=l66 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l67 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 600 1650 0 0 {name=l68 sig_type=std_logic lab=y2_1}
C {devices/lab_pin.sym} 700 1650 0 0 {name=l69 sig_type=std_logic lab=qb_1}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l70 sig_type=std_logic lab=z3_1}
C {devices/lab_pin.sym} 900 1650 0 0 {name=l71 sig_type=std_logic lab=x1_2}
C {devices/lab_pin.sym} 1000 1650 0 0 {name=l72 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 1100 1650 0 0 {name=l73 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l74 sig_type=std_logic lab=y2_2}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l75 sig_type=std_logic lab=qb_2}
C {devices/lab_pin.sym} 1400 1650 0 0 {name=l76 sig_type=std_logic lab=z3_2}
C {devices/lab_pin.sym} 1500 1650 0 0 {name=l77 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -340 1710 0 0 {name=l78 sig_type=std_logic lab=vss}
