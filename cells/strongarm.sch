v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm  StrongARM slicer, evaluates while clk is high} -40 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -440 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -400 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -300 -320 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 -240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p7 lab=vss}
T {outp stays high and outn falls when inp > inn} -340 -170 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=Nprip model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l8 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {4 fins: resets dp within the low half} -40 -355 0 0 0.2 0.2 {}
C {pfet.sym} 200 -400 0 0 {name=Npron model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {4 fins: resets outn within the low half} 160 -355 0 0 0.2 0.2 {}
C {pfet.sym} 700 -400 0 0 {name=Nprop model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {4 fins: resets outp within the low half} 660 -355 0 0 0.2 0.2 {}
C {pfet.sym} 900 -400 0 0 {name=Nprin model=pmos_lvt l=20n nfin=4 m=1}
C {devices/lab_pin.sym} 920 -430 2 0 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 -370 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {4 fins: resets dn within the low half} 860 -355 0 0 0.2 0.2 {}
C {pfet.sym} 400 -250 0 0 {name=Nlpp model=pmos_lvt l=20n nfin=8 m=1}
C {devices/lab_pin.sym} 420 -280 2 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -220 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -250 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {8 fins: pull-up, small for little offset} 360 -205 0 0 0.2 0.2 {}
C {pfet.sym} 550 -250 0 0 {name=Nlpn model=pmos_lvt l=20n nfin=8 m=1}
C {devices/lab_pin.sym} 570 -280 2 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 530 -250 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 570 -220 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 -250 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {8 fins: matches Nlpp} 510 -205 0 0 0.2 0.2 {}
C {nfet.sym} 400 -100 0 0 {name=Nlnp model=nmos_lvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l34 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l35 sig_type=std_logic lab=vss}
T {12 fins: regeneration gm, offset} 360 -55 0 0 0.2 0.2 {}
C {nfet.sym} 550 -100 0 0 {name=Nlnn model=nmos_lvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 570 -130 2 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 570 -70 2 0 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 570 -100 2 0 {name=l39 sig_type=std_logic lab=vss}
T {12 fins: matches Nlnp} 510 -55 0 0 0.2 0.2 {}
C {nfet.sym} 400 50 0 0 {name=Ninp model=nmos_lvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 420 20 2 0 {name=l40 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 50 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 80 2 0 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 50 2 0 {name=l43 sig_type=std_logic lab=vss}
T {48 fins: 4 mV pair offset sigma} 360 95 0 0 0.2 0.2 {}
C {nfet.sym} 550 50 0 0 {name=Ninn model=nmos_lvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 570 20 2 0 {name=l44 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 530 50 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 570 80 2 0 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 570 50 2 0 {name=l47 sig_type=std_logic lab=vss}
T {48 fins: matches Ninp} 510 95 0 0 0.2 0.2 {}
C {nfet.sym} 470 200 0 0 {name=Ntail model=nmos_lvt l=20n nfin=32 m=1}
C {devices/lab_pin.sym} 490 170 2 0 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 450 200 0 0 {name=l49 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 490 230 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 200 2 0 {name=l51 sig_type=std_logic lab=vss}
T {32 fins: integration current, resolve time} 430 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=Cdp m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 30 2 0 {name=l53 sig_type=std_logic lab=vss}
T {wire load} 820 -5 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 120 0 0 {name=Cdn m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 90 2 0 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 800 150 2 0 {name=l55 sig_type=std_logic lab=vss}
T {wire load} 820 115 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 240 0 0 {name=Ctail m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 210 2 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 270 2 0 {name=l57 sig_type=std_logic lab=vss}
T {wire load} 820 235 0 0 0.2 0.2 {}
