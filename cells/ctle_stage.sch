v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage  CTLE stage with split tails, RS and CS banks} -200 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=peak3}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=peak2}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=peak1}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=peak0}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=gain2}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=gain1}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=gain0}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{160*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outn}
T {160 ohm: 0.15 V drop, CM near 0.55 V} 30 -40 0 0 0.2 0.2 {}
C {devices/res.sym} 320 0 0 0 {name=R2 value="\{160*res_scale\}" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=outp}
T {160 ohm: 0.15 V drop, CM near 0.55 V} 350 -40 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=256 m=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 660 30 0 1 {name=l7 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {256 fins slvt: gm/Id near 16, 1.3 mV sigma} 730 -40 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=256 m=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {256 fins slvt: gm/Id near 16, 1.3 mV sigma} 1050 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1024 m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1024 fins: tail mismatch times RS/2 stays small} 1370 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=1024 m=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1024 fins: tail mismatch times RS/2 stays small} 90 160 0 0 0.2 0.2 {}
C {devices/res.sym} 320 200 0 0 {name=R3 value="\{40*res_scale\}" m=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=vss}
T {tail degeneration, divides mismatch by 2} 350 160 0 0 0.2 0.2 {}
C {devices/res.sym} 640 200 0 0 {name=R4 value="\{40*res_scale\}" m=1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l23 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 640 230 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail degeneration, divides mismatch by 2} 670 160 0 0 0.2 0.2 {}
C {devices/res.sym} 960 200 0 0 {name=R5 value="\{600*res_scale\}" m=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l25 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 960 230 0 0 {name=l26 sig_type=std_logic lab=srcn}
T {RS with every gain bit off} 990 160 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 200 0 0 {name=R6 value="\{700*res_scale\}" m=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l27 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l28 sig_type=std_logic lab=rsp0}
T {gain0 branch half} 1310 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N5 model=nmos_lvt l=20n nfin=128 m=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=gain0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {128 fins: on-resistance near 5% of the branch} 90 360 0 0 0.2 0.2 {}
C {devices/res.sym} 320 400 0 0 {name=R7 value="\{700*res_scale\}" m=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l33 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l34 sig_type=std_logic lab=srcn}
T {gain0 branch half} 350 360 0 0 0.2 0.2 {}
C {devices/res.sym} 640 400 0 0 {name=R8 value="\{350*res_scale\}" m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l35 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 640 430 0 0 {name=l36 sig_type=std_logic lab=rsp1}
T {gain1 branch half} 670 360 0 0 0.2 0.2 {}
C {nfet.sym} 960 400 0 0 {name=N6 model=nmos_lvt l=20n nfin=256 m=1}
C {devices/lab_pin.sym} 980 370 0 1 {name=l37 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l38 sig_type=std_logic lab=gain1}
C {devices/lab_pin.sym} 980 430 0 1 {name=l39 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 980 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {256 fins: on-resistance near 5% of the branch} 1050 360 0 0 0.2 0.2 {}
C {devices/res.sym} 1280 400 0 0 {name=R9 value="\{350*res_scale\}" m=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l41 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l42 sig_type=std_logic lab=srcn}
T {gain1 branch half} 1310 360 0 0 0.2 0.2 {}
C {devices/res.sym} 0 600 0 0 {name=R10 value="\{175*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l43 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l44 sig_type=std_logic lab=rsp2}
T {gain2 branch half} 30 560 0 0 0.2 0.2 {}
C {nfet.sym} 320 600 0 0 {name=N7 model=nmos_lvt l=20n nfin=512 m=1}
C {devices/lab_pin.sym} 340 570 0 1 {name=l45 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l46 sig_type=std_logic lab=gain2}
C {devices/lab_pin.sym} 340 630 0 1 {name=l47 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 340 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {512 fins: on-resistance near 5% of the branch} 410 560 0 0 0.2 0.2 {}
C {devices/res.sym} 640 600 0 0 {name=R11 value="\{175*res_scale\}" m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l49 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 640 630 0 0 {name=l50 sig_type=std_logic lab=srcn}
T {gain2 branch half} 670 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 600 0 0 {name=C1 value="\{40f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l51 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 960 630 0 0 {name=l52 sig_type=std_logic lab=csp0}
T {peak0 weight 1, 40 fF per side} 990 560 0 0 0.2 0.2 {}
C {nfet.sym} 1280 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l53 sig_type=std_logic lab=csp0}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l54 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {48 fins: on-resistance and cap zero near 35 GHz} 1370 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=C2 value="\{40f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l57 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l58 sig_type=std_logic lab=csn0}
T {peak0 weight 1, 40 fF per side} 30 760 0 0 0.2 0.2 {}
C {nfet.sym} 320 800 0 0 {name=N9 model=nmos_lvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 340 770 0 1 {name=l59 sig_type=std_logic lab=csn0}
C {devices/lab_pin.sym} 300 800 0 0 {name=l60 sig_type=std_logic lab=peak0}
C {devices/lab_pin.sym} 340 830 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l62 sig_type=std_logic lab=vss}
T {48 fins: on-resistance and cap zero near 35 GHz} 410 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 800 0 0 {name=C3 value="\{80f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l63 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 640 830 0 0 {name=l64 sig_type=std_logic lab=csp1}
T {peak1 weight 2, 80 fF per side} 670 760 0 0 0.2 0.2 {}
C {nfet.sym} 960 800 0 0 {name=N10 model=nmos_lvt l=20n nfin=96 m=1}
C {devices/lab_pin.sym} 980 770 0 1 {name=l65 sig_type=std_logic lab=csp1}
C {devices/lab_pin.sym} 940 800 0 0 {name=l66 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 980 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {96 fins: on-resistance and cap zero near 35 GHz} 1050 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 800 0 0 {name=C4 value="\{80f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l69 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l70 sig_type=std_logic lab=csn1}
T {peak1 weight 2, 80 fF per side} 1310 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N11 model=nmos_lvt l=20n nfin=96 m=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l71 sig_type=std_logic lab=csn1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l72 sig_type=std_logic lab=peak1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l74 sig_type=std_logic lab=vss}
T {96 fins: on-resistance and cap zero near 35 GHz} 90 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1000 0 0 {name=C5 value="\{160f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l75 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l76 sig_type=std_logic lab=csp2}
T {peak2 weight 4, 160 fF per side} 350 960 0 0 0.2 0.2 {}
C {nfet.sym} 640 1000 0 0 {name=N12 model=nmos_lvt l=20n nfin=192 m=1}
C {devices/lab_pin.sym} 660 970 0 1 {name=l77 sig_type=std_logic lab=csp2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l78 sig_type=std_logic lab=peak2}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {192 fins: on-resistance and cap zero near 35 GHz} 730 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1000 0 0 {name=C6 value="\{160f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 960 970 0 0 {name=l81 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l82 sig_type=std_logic lab=csn2}
T {peak2 weight 4, 160 fF per side} 990 960 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1000 0 0 {name=N13 model=nmos_lvt l=20n nfin=192 m=1}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l83 sig_type=std_logic lab=csn2}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l84 sig_type=std_logic lab=peak2}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l86 sig_type=std_logic lab=vss}
T {192 fins: on-resistance and cap zero near 35 GHz} 1370 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=C7 value="\{320f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l87 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l88 sig_type=std_logic lab=csp3}
T {peak3 weight 8, 320 fF per side} 30 1160 0 0 0.2 0.2 {}
C {nfet.sym} 320 1200 0 0 {name=N14 model=nmos_lvt l=20n nfin=384 m=1}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l89 sig_type=std_logic lab=csp3}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l90 sig_type=std_logic lab=peak3}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {384 fins: on-resistance and cap zero near 35 GHz} 410 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1200 0 0 {name=C8 value="\{320f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l93 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l94 sig_type=std_logic lab=csn3}
T {peak3 weight 8, 320 fF per side} 670 1160 0 0 0.2 0.2 {}
C {nfet.sym} 960 1200 0 0 {name=N15 model=nmos_lvt l=20n nfin=384 m=1}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l95 sig_type=std_logic lab=csn3}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l96 sig_type=std_logic lab=peak3}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l98 sig_type=std_logic lab=vss}
T {384 fins: on-resistance and cap zero near 35 GHz} 1050 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1200 0 0 {name=C9 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l99 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load} 1310 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=C10 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l101 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 30 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1400 0 0 {name=C11 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l103 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load} 350 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1400 0 0 {name=C12 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 640 1370 0 0 {name=l105 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire load} 670 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1400 0 0 {name=C13 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l107 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 990 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1400 0 0 {name=C14 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 1370 0 0 {name=l109 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} 1280 1430 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} 1310 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=C15 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l111 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 30 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1600 0 0 {name=C16 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l113 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 350 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1600 0 0 {name=C17 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l115 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 670 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1600 0 0 {name=C18 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 960 1570 0 0 {name=l117 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 960 1630 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 990 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1600 0 0 {name=C19 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l119 sig_type=std_logic lab=csp0}
C {devices/lab_pin.sym} 1280 1630 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 1310 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=C20 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l121 sig_type=std_logic lab=csn0}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load} 30 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1800 0 0 {name=C21 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l123 sig_type=std_logic lab=csp1}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire load} 350 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1800 0 0 {name=C22 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l125 sig_type=std_logic lab=csn1}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire load} 670 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1800 0 0 {name=C23 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l127 sig_type=std_logic lab=csp2}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load} 990 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1800 0 0 {name=C24 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l129 sig_type=std_logic lab=csn2}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load} 1310 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=C25 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l131 sig_type=std_logic lab=csp3}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load} 30 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2000 0 0 {name=C26 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l133 sig_type=std_logic lab=csn3}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load} 350 1960 0 0 0.2 0.2 {}
