v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage  CTLE stage with split tails, RS and CS banks} -1160 -740 0 0 0.4 0.4 {}
T {The halves are mirrored about the centre line. RS branches join srcp and srcn, and each peaking bit switches one CS pair. The CS bank gives 12 dB of boost with slow devices and passives at 0.8.} -1160 -690 0 0 0.2 0.2 {}
T {160 ohm: 0.15 V drop, CM near 0.55 V} -850 -550 0 0 0.2 0.2 {}
T {160 ohm: 0.15 V drop, CM near 0.55 V} 850 -550 0 1 0.2 0.2 {}
T {256 fins slvt: gm/Id near 16, 1.3 mV sigma} -850 -430 0 0 0.2 0.2 {}
T {256 fins slvt: matches N1} 850 -430 0 1 0.2 0.2 {}
T {RS with every gain bit off} -450 -350 0 0 0.2 0.2 {hcenter=true}
T {600 ohm} -450 -335 0 0 0.2 0.2 {hcenter=true}
T {gain0 branch, 700 ohm per half} -150 -350 0 0 0.2 0.2 {hcenter=true}
T {128 fins: on-resistance near 5% of the branch} -150 -335 0 0 0.2 0.2 {hcenter=true}
T {gain1 branch, 350 ohm per half} 150 -350 0 0 0.2 0.2 {hcenter=true}
T {256 fins: on-resistance near 5% of the branch} 150 -335 0 0 0.2 0.2 {hcenter=true}
T {gain2 branch, 175 ohm per half} 450 -350 0 0 0.2 0.2 {hcenter=true}
T {512 fins: on-resistance near 5% of the branch} 450 -335 0 0 0.2 0.2 {hcenter=true}
T {weight 1, 60 fF per side} -745 92 0 0 0.2 0.2 {}
T {72 fins: switch zero near 35 GHz} -750 215 0 0 0.2 0.2 {}
T {matches C1} 745 92 0 1 0.2 0.2 {}
T {matches N8} 750 215 0 1 0.2 0.2 {}
T {weight 2, 120 fF per side} -555 92 0 0 0.2 0.2 {}
T {144 fins: switch zero near 35 GHz} -560 215 0 0 0.2 0.2 {}
T {matches C3} 555 92 0 1 0.2 0.2 {}
T {matches N10} 560 215 0 1 0.2 0.2 {}
T {weight 4, 240 fF per side} -365 92 0 0 0.2 0.2 {}
T {288 fins: switch zero near 35 GHz} -370 215 0 0 0.2 0.2 {}
T {matches C5} 365 92 0 1 0.2 0.2 {}
T {matches N12} 370 215 0 1 0.2 0.2 {}
T {weight 8, 480 fF per side} -175 92 0 0 0.2 0.2 {}
T {576 fins: switch zero near 35 GHz} -180 215 0 0 0.2 0.2 {}
T {matches C7} 175 92 0 1 0.2 0.2 {}
T {matches N14} 180 215 0 1 0.2 0.2 {}
T {1024 fins: tail mismatch} -1020 368 0 1 0.2 0.2 {}
T {times RS/2 stays small} -1020 383 0 1 0.2 0.2 {}
T {40 ohm: halves the tail} -990 450 0 1 0.2 0.2 {}
T {current mismatch} -990 465 0 1 0.2 0.2 {}
T {1024 fins: tail mismatch} 1020 368 0 0 0.2 0.2 {}
T {times RS/2 stays small} 1020 383 0 0 0.2 0.2 {}
T {40 ohm: halves the tail} 990 450 0 0 0.2 0.2 {}
T {current mismatch} 990 465 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -1160 620 0 0 0.2 0.2 {}
N -1160 -600 -960 -600 {lab=vdd}
N -960 -600 960 -600 {lab=vdd}
N -1160 540 -960 540 {lab=vss}
N -960 540 -760 540 {lab=vss}
N -760 540 -570 540 {lab=vss}
N -570 540 -380 540 {lab=vss}
N -380 540 -190 540 {lab=vss}
N -190 540 190 540 {lab=vss}
N 190 540 380 540 {lab=vss}
N 380 540 570 540 {lab=vss}
N 570 540 760 540 {lab=vss}
N 760 540 960 540 {lab=vss}
N -960 -600 -960 -570 {lab=vdd}
N -960 -510 -960 -480 {lab=outn}
N -960 -480 -960 -450 {lab=outn}
N -960 -480 -1080 -480 {lab=outn}
N -1000 -420 -1080 -420 {lab=inp}
N 960 -600 960 -570 {lab=vdd}
N 960 -510 960 -480 {lab=outp}
N 960 -480 960 -450 {lab=outp}
N 960 -480 1080 -480 {lab=outp}
N 1000 -420 1080 -420 {lab=inn}
N -960 -390 -960 -300 {lab=srcp}
N -960 -300 -960 40 {lab=srcp}
N -960 40 -960 320 {lab=srcp}
N 960 -390 960 -70 {lab=srcn}
N 960 -70 960 40 {lab=srcn}
N 960 40 960 320 {lab=srcn}
N -960 -300 -450 -300 {lab=srcp}
N -450 -300 -150 -300 {lab=srcp}
N -150 -300 150 -300 {lab=srcp}
N 150 -300 450 -300 {lab=srcp}
N 960 -70 450 -70 {lab=srcn}
N 450 -70 150 -70 {lab=srcn}
N 150 -70 -150 -70 {lab=srcn}
N -150 -70 -450 -70 {lab=srcn}
N -450 -300 -450 -215 {lab=srcp}
N -450 -155 -450 -70 {lab=srcn}
N -150 -240 -150 -220 {lab=rsp0}
N -150 -160 -150 -130 {lab=rsn0}
N -190 -190 -250 -190 {lab=gain0}
N 150 -240 150 -220 {lab=rsp1}
N 150 -160 150 -130 {lab=rsn1}
N 110 -190 50 -190 {lab=gain1}
N 450 -240 450 -220 {lab=rsp2}
N 450 -160 450 -130 {lab=rsn2}
N 410 -190 350 -190 {lab=gain2}
N -960 40 -760 40 {lab=srcp}
N -760 40 -570 40 {lab=srcp}
N -570 40 -380 40 {lab=srcp}
N -380 40 -190 40 {lab=srcp}
N 960 40 760 40 {lab=srcn}
N 760 40 570 40 {lab=srcn}
N 570 40 380 40 {lab=srcn}
N 380 40 190 40 {lab=srcn}
N -760 100 -760 120 {lab=csp0}
N -760 120 -760 140 {lab=csp0}
N -760 170 -760 200 {lab=vss}
N -760 200 -760 540 {lab=vss}
N -800 170 -860 170 {lab=peak0}
N 760 100 760 120 {lab=csn0}
N 760 120 760 140 {lab=csn0}
N 760 170 760 200 {lab=vss}
N 760 200 760 540 {lab=vss}
N 800 170 840 170 {lab=peak0}
N -570 100 -570 120 {lab=csp1}
N -570 120 -570 140 {lab=csp1}
N -570 170 -570 200 {lab=vss}
N -570 200 -570 540 {lab=vss}
N -610 170 -670 170 {lab=peak1}
N 570 100 570 120 {lab=csn1}
N 570 120 570 140 {lab=csn1}
N 570 170 570 200 {lab=vss}
N 570 200 570 540 {lab=vss}
N 610 170 650 170 {lab=peak1}
N -380 100 -380 120 {lab=csp2}
N -380 120 -380 140 {lab=csp2}
N -380 170 -380 200 {lab=vss}
N -380 200 -380 540 {lab=vss}
N -420 170 -480 170 {lab=peak2}
N 380 100 380 120 {lab=csn2}
N 380 120 380 140 {lab=csn2}
N 380 170 380 200 {lab=vss}
N 380 200 380 540 {lab=vss}
N 420 170 460 170 {lab=peak2}
N -190 100 -190 120 {lab=csp3}
N -190 120 -190 140 {lab=csp3}
N -190 170 -190 200 {lab=vss}
N -190 200 -190 540 {lab=vss}
N -230 170 -290 170 {lab=peak3}
N 190 100 190 120 {lab=csn3}
N 190 120 190 140 {lab=csn3}
N 190 170 190 200 {lab=vss}
N 190 200 190 540 {lab=vss}
N 230 170 270 170 {lab=peak3}
N -960 380 -960 410 {lab=degp}
N -960 410 -960 440 {lab=degp}
N -960 500 -960 540 {lab=vss}
N -1000 350 -1080 350 {lab=vbn}
N 960 380 960 410 {lab=degn}
N 960 410 960 440 {lab=degn}
N 960 500 960 540 {lab=vss}
N 1000 350 1080 350 {lab=vbn}
N -1060 730 -960 730 {lab=vss}
N -960 730 -860 730 {lab=vss}
N -860 730 -760 730 {lab=vss}
N -760 730 -660 730 {lab=vss}
N -660 730 -560 730 {lab=vss}
N -560 730 -460 730 {lab=vss}
N -460 730 -360 730 {lab=vss}
N -360 730 -260 730 {lab=vss}
N -260 730 -160 730 {lab=vss}
N -160 730 -60 730 {lab=vss}
N -60 730 40 730 {lab=vss}
N 40 730 140 730 {lab=vss}
N 140 730 240 730 {lab=vss}
N 240 730 340 730 {lab=vss}
N 340 730 440 730 {lab=vss}
N 440 730 540 730 {lab=vss}
N 540 730 640 730 {lab=vss}
N -1060 730 -1100 730 {lab=vss}
C {devices/ipin.sym} -1080 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1080 -420 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1080 -480 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1080 -480 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} -1080 350 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -290 170 0 0 {name=p6 lab=peak3}
C {devices/ipin.sym} -480 170 0 0 {name=p7 lab=peak2}
C {devices/ipin.sym} -670 170 0 0 {name=p8 lab=peak1}
C {devices/ipin.sym} -860 170 0 0 {name=p9 lab=peak0}
C {devices/ipin.sym} 350 -190 0 0 {name=p10 lab=gain2}
C {devices/ipin.sym} 50 -190 0 0 {name=p11 lab=gain1}
C {devices/ipin.sym} -250 -190 0 0 {name=p12 lab=gain0}
C {devices/iopin.sym} -1160 -600 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -1160 540 0 1 {name=p14 lab=vss}
C {devices/res.sym} -960 -540 0 0 {name=R1 value="\{160*res_scale\}" m=1}
C {nfet.sym} -980 -420 0 0 {name=N1 model=nmos_slvt l=20n nfin=256 m=1}
C {devices/res.sym} 960 -540 0 1 {name=R2 value="\{160*res_scale\}" m=1}
C {nfet.sym} 980 -420 0 1 {name=N2 model=nmos_slvt l=20n nfin=256 m=1}
C {devices/res.sym} -450 -185 0 0 {name=R5 value="\{600*res_scale\}" m=1}
C {devices/res.sym} -150 -270 0 0 {name=R6 value="\{700*res_scale\}" m=1}
C {nfet.sym} -170 -190 0 0 {name=N5 model=nmos_lvt l=20n nfin=128 m=1}
C {devices/res.sym} -150 -100 0 0 {name=R7 value="\{700*res_scale\}" m=1}
C {devices/res.sym} 150 -270 0 0 {name=R8 value="\{350*res_scale\}" m=1}
C {nfet.sym} 130 -190 0 0 {name=N6 model=nmos_lvt l=20n nfin=256 m=1}
C {devices/res.sym} 150 -100 0 0 {name=R9 value="\{350*res_scale\}" m=1}
C {devices/res.sym} 450 -270 0 0 {name=R10 value="\{175*res_scale\}" m=1}
C {nfet.sym} 430 -190 0 0 {name=N7 model=nmos_lvt l=20n nfin=512 m=1}
C {devices/res.sym} 450 -100 0 0 {name=R11 value="\{175*res_scale\}" m=1}
C {devices/capa.sym} -760 70 0 0 {name=C1 value="\{60f*cap_scale\}" m=1}
C {nfet.sym} -780 170 0 0 {name=N8 model=nmos_lvt l=20n nfin=72 m=1}
C {devices/capa.sym} 760 70 0 1 {name=C2 value="\{60f*cap_scale\}" m=1}
C {nfet.sym} 780 170 0 1 {name=N9 model=nmos_lvt l=20n nfin=72 m=1}
C {devices/capa.sym} -570 70 0 0 {name=C3 value="\{120f*cap_scale\}" m=1}
C {nfet.sym} -590 170 0 0 {name=N10 model=nmos_lvt l=20n nfin=144 m=1}
C {devices/capa.sym} 570 70 0 1 {name=C4 value="\{120f*cap_scale\}" m=1}
C {nfet.sym} 590 170 0 1 {name=N11 model=nmos_lvt l=20n nfin=144 m=1}
C {devices/capa.sym} -380 70 0 0 {name=C5 value="\{240f*cap_scale\}" m=1}
C {nfet.sym} -400 170 0 0 {name=N12 model=nmos_lvt l=20n nfin=288 m=1}
C {devices/capa.sym} 380 70 0 1 {name=C6 value="\{240f*cap_scale\}" m=1}
C {nfet.sym} 400 170 0 1 {name=N13 model=nmos_lvt l=20n nfin=288 m=1}
C {devices/capa.sym} -190 70 0 0 {name=C7 value="\{480f*cap_scale\}" m=1}
C {nfet.sym} -210 170 0 0 {name=N14 model=nmos_lvt l=20n nfin=576 m=1}
C {devices/capa.sym} 190 70 0 1 {name=C8 value="\{480f*cap_scale\}" m=1}
C {nfet.sym} 210 170 0 1 {name=N15 model=nmos_lvt l=20n nfin=576 m=1}
C {nfet.sym} -980 350 0 0 {name=N3 model=nmos_lvt l=20n nfin=1024 m=1}
C {devices/res.sym} -960 470 0 0 {name=R3 value="\{40*res_scale\}" m=1}
C {nfet.sym} 980 350 0 1 {name=N4 model=nmos_lvt l=20n nfin=1024 m=1}
C {devices/res.sym} 960 470 0 1 {name=R4 value="\{40*res_scale\}" m=1}
C {devices/capa.sym} -1060 700 0 0 {name=C9 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -960 700 0 0 {name=C10 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -860 700 0 0 {name=C11 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -760 700 0 0 {name=C12 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -660 700 0 0 {name=C13 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -560 700 0 0 {name=C14 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -460 700 0 0 {name=C15 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -360 700 0 0 {name=C16 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -260 700 0 0 {name=C17 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -160 700 0 0 {name=C18 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -60 700 0 0 {name=C19 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 40 700 0 0 {name=C20 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 140 700 0 0 {name=C21 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 240 700 0 0 {name=C22 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 340 700 0 0 {name=C23 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 440 700 0 0 {name=C24 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 540 700 0 0 {name=C25 value="\{wire_cap\}" m=1}
C {devices/capa.sym} 640 700 0 0 {name=C26 value="\{wire_cap\}" m=1}
C {devices/lab_pin.sym} -960 -420 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -450 -300 0 0 {name=l3 sig_type=std_logic lab=srcp}
C {devices/lab_wire.sym} 960 -70 0 0 {name=l4 sig_type=std_logic lab=srcn}
C {devices/lab_wire.sym} -150 -220 0 0 {name=l5 sig_type=std_logic lab=rsp0}
C {devices/lab_wire.sym} -150 -130 0 0 {name=l6 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} -150 -190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 150 -220 0 0 {name=l8 sig_type=std_logic lab=rsp1}
C {devices/lab_wire.sym} 150 -130 0 0 {name=l9 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} 150 -190 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 450 -220 0 0 {name=l11 sig_type=std_logic lab=rsp2}
C {devices/lab_wire.sym} 450 -130 0 0 {name=l12 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} 450 -190 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -760 120 0 0 {name=l14 sig_type=std_logic lab=csp0}
C {devices/lab_wire.sym} 760 120 0 1 {name=l15 sig_type=std_logic lab=csn0}
C {devices/lab_pin.sym} 840 170 0 1 {name=l16 sig_type=std_logic lab=peak0}
C {devices/lab_wire.sym} -570 120 0 0 {name=l17 sig_type=std_logic lab=csp1}
C {devices/lab_wire.sym} 570 120 0 1 {name=l18 sig_type=std_logic lab=csn1}
C {devices/lab_pin.sym} 650 170 0 1 {name=l19 sig_type=std_logic lab=peak1}
C {devices/lab_wire.sym} -380 120 0 0 {name=l20 sig_type=std_logic lab=csp2}
C {devices/lab_wire.sym} 380 120 0 1 {name=l21 sig_type=std_logic lab=csn2}
C {devices/lab_pin.sym} 460 170 0 1 {name=l22 sig_type=std_logic lab=peak2}
C {devices/lab_wire.sym} -190 120 0 0 {name=l23 sig_type=std_logic lab=csp3}
C {devices/lab_wire.sym} 190 120 0 1 {name=l24 sig_type=std_logic lab=csn3}
C {devices/lab_pin.sym} 270 170 0 1 {name=l25 sig_type=std_logic lab=peak3}
C {devices/lab_pin.sym} -960 410 0 0 {name=l26 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} -960 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 410 0 1 {name=l28 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 960 350 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1060 670 0 0 {name=l31 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} -960 670 0 0 {name=l32 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} -860 670 0 0 {name=l33 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} -760 670 0 0 {name=l34 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} -660 670 0 0 {name=l35 sig_type=std_logic lab=rsp0}
C {devices/lab_pin.sym} -560 670 0 0 {name=l36 sig_type=std_logic lab=rsn0}
C {devices/lab_pin.sym} -460 670 0 0 {name=l37 sig_type=std_logic lab=rsp1}
C {devices/lab_pin.sym} -360 670 0 0 {name=l38 sig_type=std_logic lab=rsn1}
C {devices/lab_pin.sym} -260 670 0 0 {name=l39 sig_type=std_logic lab=rsp2}
C {devices/lab_pin.sym} -160 670 0 0 {name=l40 sig_type=std_logic lab=rsn2}
C {devices/lab_pin.sym} -60 670 0 0 {name=l41 sig_type=std_logic lab=csp0}
C {devices/lab_pin.sym} 40 670 0 0 {name=l42 sig_type=std_logic lab=csn0}
C {devices/lab_pin.sym} 140 670 0 0 {name=l43 sig_type=std_logic lab=csp1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l44 sig_type=std_logic lab=csn1}
C {devices/lab_pin.sym} 340 670 0 0 {name=l45 sig_type=std_logic lab=csp2}
C {devices/lab_pin.sym} 440 670 0 0 {name=l46 sig_type=std_logic lab=csn2}
C {devices/lab_pin.sym} 540 670 0 0 {name=l47 sig_type=std_logic lab=csp3}
C {devices/lab_pin.sym} 640 670 0 0 {name=l48 sig_type=std_logic lab=csn3}
C {devices/lab_pin.sym} -1100 730 0 0 {name=l49 sig_type=std_logic lab=vss}
