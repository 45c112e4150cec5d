v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=band3}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=band2}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=fine9}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=fine8}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=fine7}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=fine6}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=fine5}
C {devices/ipin.sym} -600 -40 0 0 {name=p10 lab=fine4}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=fine3}
C {devices/ipin.sym} -600 40 0 0 {name=p12 lab=fine2}
C {devices/ipin.sym} -600 80 0 0 {name=p13 lab=fine1}
C {devices/ipin.sym} -600 120 0 0 {name=p14 lab=fine0}
C {devices/ipin.sym} -600 160 0 0 {name=p15 lab=en}
C {devices/opin.sym} -600 200 0 0 {name=p16 lab=vring}
C {devices/opin.sym} -600 240 0 0 {name=p17 lab=enb}
C {devices/iopin.sym} -600 280 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -600 320 0 0 {name=p19 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=RREF value=\{125k*res_scale\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {125k: reference current about 3.9 uA at tt} 40 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 0 0 0 {name=CBP m=1 value=\{200f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {200f: holds vbp against drain coupling from vring} 1140 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=CW0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire load} 2240 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 250 0 0 {name=NREF0 model=pmos_rvt l=20n nfin=1 m=86}
C {devices/lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {1 fin x 86: fixed part of the reference diode, sets the top band} 80 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=NREFB0 model=pmos_rvt l=20n nfin=1 m=8}
C {devices/lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 530 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {1 fin x 8: band 0 segment of the reference diode} 80 490 0 0 0.2 0.2 {}
C {pfet.sym} 1100 500 0 0 {name=NSWB0 model=pmos_rvt l=20n nfin=1 m=8}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l35 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l36 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {1 fin x 8: joins the segment while band0 is low; rvt for low leakage} 1180 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 500 0 0 {name=CWB0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l38 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire load} 2240 490 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=NREFB1 model=pmos_rvt l=20n nfin=1 m=16}
C {devices/lab_pin.sym} 20 720 0 0 {name=l40 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {1 fin x 16: band 1 segment of the reference diode} 80 740 0 0 0.2 0.2 {}
C {pfet.sym} 1100 750 0 0 {name=NSWB1 model=pmos_rvt l=20n nfin=1 m=16}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l45 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l46 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {1 fin x 16: joins the segment while band1 is low; rvt for low leakage} 1180 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 750 0 0 {name=CWB1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l48 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire load} 2240 740 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=NREFB2 model=pmos_rvt l=20n nfin=1 m=32}
C {devices/lab_pin.sym} 20 970 0 0 {name=l50 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {1 fin x 32: band 2 segment of the reference diode} 80 990 0 0 0.2 0.2 {}
C {pfet.sym} 1100 1000 0 0 {name=NSWB2 model=pmos_rvt l=20n nfin=1 m=32}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l55 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l56 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {1 fin x 32: joins the segment while band2 is low; rvt for low leakage} 1180 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1000 0 0 {name=CWB2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l58 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l59 sig_type=std_logic lab=vss}
T {wire load} 2240 990 0 0 0.2 0.2 {}
C {pfet.sym} 0 1250 0 0 {name=NREFB3 model=pmos_rvt l=20n nfin=1 m=64}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l60 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {1 fin x 64: band 3 segment of the reference diode} 80 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1100 1250 0 0 {name=NSWB3 model=pmos_rvt l=20n nfin=1 m=64}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l65 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l66 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {1 fin x 64: joins the segment while band3 is low; rvt for low leakage} 1180 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1250 0 0 {name=CWB3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 1220 0 0 {name=l68 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 2200 1280 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire load} 2240 1240 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=NMAIN model=pmos_rvt l=20n nfin=1 m=3100}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l70 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {1 fin x 3100: fixed ring current, sets the fine step near 0.02 %} 80 1490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1500 0 0 {name=CVR m=1 value=\{100f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l74 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l75 sig_type=std_logic lab=vss}
T {100f: decouples the ring supply} 1140 1490 0 0 0.2 0.2 {}
C {pfet.sym} 0 1750 0 0 {name=NFINE0 model=pmos_rvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l76 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l77 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {1 fin x 1: fine bit 0, binary weighted unit of the main source} 80 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1100 1750 0 0 {name=NSWF0 model=pmos_rvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 1120 1720 0 0 {name=l80 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l81 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 1120 1780 0 0 {name=l82 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 1120 1750 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {1 fin x 1: switch of fine bit 0; rvt for low leakage} 1180 1740 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1750 0 0 {name=NIFP0 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 1720 0 0 {name=l84 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 2180 1750 0 0 {name=l85 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 2220 1780 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 1750 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 1740 0 0 0.2 0.2 {}
C {nfet.sym} 3300 1750 0 0 {name=NIFN0 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 1720 0 0 {name=l88 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 3280 1750 0 0 {name=l89 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 3320 1780 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 1750 0 0 {name=l91 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 1750 0 0 {name=CWF0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 1720 0 0 {name=l92 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 4400 1780 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 4440 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1750 0 0 {name=CWFB0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 1720 0 0 {name=l94 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 4600 1780 0 0 {name=l95 sig_type=std_logic lab=vss}
T {wire load} 4640 1740 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=NFINE1 model=pmos_rvt l=20n nfin=1 m=2}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l96 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {1 fin x 2: fine bit 1, binary weighted unit of the main source} 80 1990 0 0 0.2 0.2 {}
C {pfet.sym} 1100 2000 0 0 {name=NSWF1 model=pmos_rvt l=20n nfin=1 m=2}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l100 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l101 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l102 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {1 fin x 2: switch of fine bit 1; rvt for low leakage} 1180 1990 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2000 0 0 {name=NIFP1 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 1970 0 0 {name=l104 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l105 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 2220 2030 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 1990 0 0 0.2 0.2 {}
C {nfet.sym} 3300 2000 0 0 {name=NIFN1 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 1970 0 0 {name=l108 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 3280 2000 0 0 {name=l109 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 3320 2030 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 2000 0 0 {name=l111 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 2000 0 0 {name=CWF1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 1970 0 0 {name=l112 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 4400 2030 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire load} 4440 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 2000 0 0 {name=CWFB1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 1970 0 0 {name=l114 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 4600 2030 0 0 {name=l115 sig_type=std_logic lab=vss}
T {wire load} 4640 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2250 0 0 {name=NFINE2 model=pmos_rvt l=20n nfin=1 m=4}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l116 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {1 fin x 4: fine bit 2, binary weighted unit of the main source} 80 2240 0 0 0.2 0.2 {}
C {pfet.sym} 1100 2250 0 0 {name=NSWF2 model=pmos_rvt l=20n nfin=1 m=4}
C {devices/lab_pin.sym} 1120 2220 0 0 {name=l120 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 2250 0 0 {name=l121 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 1120 2280 0 0 {name=l122 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1120 2250 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {1 fin x 4: switch of fine bit 2; rvt for low leakage} 1180 2240 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2250 0 0 {name=NIFP2 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 2220 0 0 {name=l124 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 2180 2250 0 0 {name=l125 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 2220 2280 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2250 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 2240 0 0 0.2 0.2 {}
C {nfet.sym} 3300 2250 0 0 {name=NIFN2 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 2220 0 0 {name=l128 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 3280 2250 0 0 {name=l129 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 3320 2280 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 2250 0 0 {name=l131 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 2250 0 0 {name=CWF2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 2220 0 0 {name=l132 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 4400 2280 0 0 {name=l133 sig_type=std_logic lab=vss}
T {wire load} 4440 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 2250 0 0 {name=CWFB2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 2220 0 0 {name=l134 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 4600 2280 0 0 {name=l135 sig_type=std_logic lab=vss}
T {wire load} 4640 2240 0 0 0.2 0.2 {}
C {pfet.sym} 0 2500 0 0 {name=NFINE3 model=pmos_rvt l=20n nfin=1 m=8}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l136 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {1 fin x 8: fine bit 3, binary weighted unit of the main source} 80 2490 0 0 0.2 0.2 {}
C {pfet.sym} 1100 2500 0 0 {name=NSWF3 model=pmos_rvt l=20n nfin=1 m=8}
C {devices/lab_pin.sym} 1120 2470 0 0 {name=l140 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 2500 0 0 {name=l141 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l142 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1120 2500 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {1 fin x 8: switch of fine bit 3; rvt for low leakage} 1180 2490 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2500 0 0 {name=NIFP3 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l144 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l145 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 2220 2530 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2500 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 2490 0 0 0.2 0.2 {}
C {nfet.sym} 3300 2500 0 0 {name=NIFN3 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 2470 0 0 {name=l148 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 3280 2500 0 0 {name=l149 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 3320 2530 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 2500 0 0 {name=l151 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 2490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 2500 0 0 {name=CWF3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 2470 0 0 {name=l152 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 4400 2530 0 0 {name=l153 sig_type=std_logic lab=vss}
T {wire load} 4440 2490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 2500 0 0 {name=CWFB3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 2470 0 0 {name=l154 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 4600 2530 0 0 {name=l155 sig_type=std_logic lab=vss}
T {wire load} 4640 2490 0 0 0.2 0.2 {}
C {pfet.sym} 0 2750 0 0 {name=NFINE4 model=pmos_rvt l=20n nfin=1 m=16}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l156 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {1 fin x 16: fine bit 4, binary weighted unit of the main source} 80 2740 0 0 0.2 0.2 {}
C {pfet.sym} 1100 2750 0 0 {name=NSWF4 model=pmos_rvt l=20n nfin=1 m=16}
C {devices/lab_pin.sym} 1120 2720 0 0 {name=l160 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 2750 0 0 {name=l161 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 1120 2780 0 0 {name=l162 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 1120 2750 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {1 fin x 16: switch of fine bit 4; rvt for low leakage} 1180 2740 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2750 0 0 {name=NIFP4 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 2720 0 0 {name=l164 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 2180 2750 0 0 {name=l165 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 2220 2780 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2750 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 2740 0 0 0.2 0.2 {}
C {nfet.sym} 3300 2750 0 0 {name=NIFN4 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 2720 0 0 {name=l168 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 3280 2750 0 0 {name=l169 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 3320 2780 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 2750 0 0 {name=l171 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 2750 0 0 {name=CWF4 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 2720 0 0 {name=l172 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 4400 2780 0 0 {name=l173 sig_type=std_logic lab=vss}
T {wire load} 4440 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 2750 0 0 {name=CWFB4 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 2720 0 0 {name=l174 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 4600 2780 0 0 {name=l175 sig_type=std_logic lab=vss}
T {wire load} 4640 2740 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=NFINE5 model=pmos_rvt l=20n nfin=1 m=32}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l176 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l177 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {1 fin x 32: fine bit 5, binary weighted unit of the main source} 80 2990 0 0 0.2 0.2 {}
C {pfet.sym} 1100 3000 0 0 {name=NSWF5 model=pmos_rvt l=20n nfin=1 m=32}
C {devices/lab_pin.sym} 1120 2970 0 0 {name=l180 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 3000 0 0 {name=l181 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 1120 3030 0 0 {name=l182 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1120 3000 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {1 fin x 32: switch of fine bit 5; rvt for low leakage} 1180 2990 0 0 0.2 0.2 {}
C {pfet.sym} 2200 3000 0 0 {name=NIFP5 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 2970 0 0 {name=l184 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 2180 3000 0 0 {name=l185 sig_type=std_logic lab=fine5}
C {devices/lab_pin.sym} 2220 3030 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3000 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 2990 0 0 0.2 0.2 {}
C {nfet.sym} 3300 3000 0 0 {name=NIFN5 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 2970 0 0 {name=l188 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 3280 3000 0 0 {name=l189 sig_type=std_logic lab=fine5}
C {devices/lab_pin.sym} 3320 3030 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 3000 0 0 {name=l191 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 3000 0 0 {name=CWF5 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 2970 0 0 {name=l192 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 4400 3030 0 0 {name=l193 sig_type=std_logic lab=vss}
T {wire load} 4440 2990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 3000 0 0 {name=CWFB5 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 2970 0 0 {name=l194 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 4600 3030 0 0 {name=l195 sig_type=std_logic lab=vss}
T {wire load} 4640 2990 0 0 0.2 0.2 {}
C {pfet.sym} 0 3250 0 0 {name=NFINE6 model=pmos_rvt l=20n nfin=1 m=64}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l196 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l197 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {1 fin x 64: fine bit 6, binary weighted unit of the main source} 80 3240 0 0 0.2 0.2 {}
C {pfet.sym} 1100 3250 0 0 {name=NSWF6 model=pmos_rvt l=20n nfin=1 m=64}
C {devices/lab_pin.sym} 1120 3220 0 0 {name=l200 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 3250 0 0 {name=l201 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 1120 3280 0 0 {name=l202 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1120 3250 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {1 fin x 64: switch of fine bit 6; rvt for low leakage} 1180 3240 0 0 0.2 0.2 {}
C {pfet.sym} 2200 3250 0 0 {name=NIFP6 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 3220 0 0 {name=l204 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 2180 3250 0 0 {name=l205 sig_type=std_logic lab=fine6}
C {devices/lab_pin.sym} 2220 3280 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3250 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 3240 0 0 0.2 0.2 {}
C {nfet.sym} 3300 3250 0 0 {name=NIFN6 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 3220 0 0 {name=l208 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 3280 3250 0 0 {name=l209 sig_type=std_logic lab=fine6}
C {devices/lab_pin.sym} 3320 3280 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 3250 0 0 {name=l211 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 3240 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 3250 0 0 {name=CWF6 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 3220 0 0 {name=l212 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 4400 3280 0 0 {name=l213 sig_type=std_logic lab=vss}
T {wire load} 4440 3240 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 3250 0 0 {name=CWFB6 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 3220 0 0 {name=l214 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 4600 3280 0 0 {name=l215 sig_type=std_logic lab=vss}
T {wire load} 4640 3240 0 0 0.2 0.2 {}
C {pfet.sym} 0 3500 0 0 {name=NFINE7 model=pmos_rvt l=20n nfin=1 m=128}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l216 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {1 fin x 128: fine bit 7, binary weighted unit of the main source} 80 3490 0 0 0.2 0.2 {}
C {pfet.sym} 1100 3500 0 0 {name=NSWF7 model=pmos_rvt l=20n nfin=1 m=128}
C {devices/lab_pin.sym} 1120 3470 0 0 {name=l220 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 3500 0 0 {name=l221 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 1120 3530 0 0 {name=l222 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 1120 3500 0 0 {name=l223 sig_type=std_logic lab=vdd}
T {1 fin x 128: switch of fine bit 7; rvt for low leakage} 1180 3490 0 0 0.2 0.2 {}
C {pfet.sym} 2200 3500 0 0 {name=NIFP7 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 3470 0 0 {name=l224 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 2180 3500 0 0 {name=l225 sig_type=std_logic lab=fine7}
C {devices/lab_pin.sym} 2220 3530 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3500 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 3490 0 0 0.2 0.2 {}
C {nfet.sym} 3300 3500 0 0 {name=NIFN7 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 3470 0 0 {name=l228 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 3280 3500 0 0 {name=l229 sig_type=std_logic lab=fine7}
C {devices/lab_pin.sym} 3320 3530 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 3500 0 0 {name=l231 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 3490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 3500 0 0 {name=CWF7 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 3470 0 0 {name=l232 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 4400 3530 0 0 {name=l233 sig_type=std_logic lab=vss}
T {wire load} 4440 3490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 3500 0 0 {name=CWFB7 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 3470 0 0 {name=l234 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 4600 3530 0 0 {name=l235 sig_type=std_logic lab=vss}
T {wire load} 4640 3490 0 0 0.2 0.2 {}
C {pfet.sym} 0 3750 0 0 {name=NFINE8 model=pmos_rvt l=20n nfin=1 m=256}
C {devices/lab_pin.sym} 20 3720 0 0 {name=l236 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3750 0 0 {name=l239 sig_type=std_logic lab=vdd}
T {1 fin x 256: fine bit 8, binary weighted unit of the main source} 80 3740 0 0 0.2 0.2 {}
C {pfet.sym} 1100 3750 0 0 {name=NSWF8 model=pmos_rvt l=20n nfin=1 m=256}
C {devices/lab_pin.sym} 1120 3720 0 0 {name=l240 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 3750 0 0 {name=l241 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 1120 3780 0 0 {name=l242 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} 1120 3750 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {1 fin x 256: switch of fine bit 8; rvt for low leakage} 1180 3740 0 0 0.2 0.2 {}
C {pfet.sym} 2200 3750 0 0 {name=NIFP8 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 3720 0 0 {name=l244 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 2180 3750 0 0 {name=l245 sig_type=std_logic lab=fine8}
C {devices/lab_pin.sym} 2220 3780 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3750 0 0 {name=l247 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 3740 0 0 0.2 0.2 {}
C {nfet.sym} 3300 3750 0 0 {name=NIFN8 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 3720 0 0 {name=l248 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 3280 3750 0 0 {name=l249 sig_type=std_logic lab=fine8}
C {devices/lab_pin.sym} 3320 3780 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 3750 0 0 {name=l251 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 3740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 3750 0 0 {name=CWF8 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 3720 0 0 {name=l252 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} 4400 3780 0 0 {name=l253 sig_type=std_logic lab=vss}
T {wire load} 4440 3740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 3750 0 0 {name=CWFB8 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 3720 0 0 {name=l254 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 4600 3780 0 0 {name=l255 sig_type=std_logic lab=vss}
T {wire load} 4640 3740 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=NFINE9 model=pmos_rvt l=20n nfin=1 m=512}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l256 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l257 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l259 sig_type=std_logic lab=vdd}
T {1 fin x 512: fine bit 9, binary weighted unit of the main source} 80 3990 0 0 0.2 0.2 {}
C {pfet.sym} 1100 4000 0 0 {name=NSWF9 model=pmos_rvt l=20n nfin=1 m=512}
C {devices/lab_pin.sym} 1120 3970 0 0 {name=l260 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1080 4000 0 0 {name=l261 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 1120 4030 0 0 {name=l262 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} 1120 4000 0 0 {name=l263 sig_type=std_logic lab=vdd}
T {1 fin x 512: switch of fine bit 9; rvt for low leakage} 1180 3990 0 0 0.2 0.2 {}
C {pfet.sym} 2200 4000 0 0 {name=NIFP9 model=pmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 2220 3970 0 0 {name=l264 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 2180 4000 0 0 {name=l265 sig_type=std_logic lab=fine9}
C {devices/lab_pin.sym} 2220 4030 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 4000 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {1 fin: bit inverter, static load only} 2280 3990 0 0 0.2 0.2 {}
C {nfet.sym} 3300 4000 0 0 {name=NIFN9 model=nmos_lvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 3320 3970 0 0 {name=l268 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 3280 4000 0 0 {name=l269 sig_type=std_logic lab=fine9}
C {devices/lab_pin.sym} 3320 4030 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 4000 0 0 {name=l271 sig_type=std_logic lab=vss}
T {1 fin: bit inverter} 3380 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 4000 0 0 {name=CWF9 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4400 3970 0 0 {name=l272 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} 4400 4030 0 0 {name=l273 sig_type=std_logic lab=vss}
T {wire load} 4440 3990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 4000 0 0 {name=CWFB9 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4600 3970 0 0 {name=l274 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 4600 4030 0 0 {name=l275 sig_type=std_logic lab=vss}
T {wire load} 4640 3990 0 0 0.2 0.2 {}
C {pfet.sym} 0 4250 0 0 {name=NIEP model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 20 4220 0 0 {name=l276 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 4250 0 0 {name=l277 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 4280 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 4250 0 0 {name=l279 sig_type=std_logic lab=vdd}
T {4 fins: drives the force gates of the ring cells} 80 4240 0 0 0.2 0.2 {}
C {nfet.sym} 1100 4250 0 0 {name=NIEN model=nmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 1120 4220 0 0 {name=l280 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 4250 0 0 {name=l281 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 4280 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 4250 0 0 {name=l283 sig_type=std_logic lab=vss}
T {4 fins: same as NIEP} 1180 4240 0 0 0.2 0.2 {}
