v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm  StrongARM slicer, evaluates while clk is high} -340 -620 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -460 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -420 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -300 -380 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -300 -340 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=vss}
T {Both outputs are at vdd while clk is low. outn falls when inp > inn.} -340 -200 0 0 0.2 0.2 {}
C {pfet.sym} 0 -440 0 0 {name=Nprip model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l8 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -410 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {2 fins: clears dp so no decision is remembered} -40 -395 0 0 0.2 0.2 {}
C {pfet.sym} 250 -440 0 0 {name=Npron model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 270 -470 2 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 230 -440 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 -410 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -440 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {2 fins: outn to vdd in the low half} 210 -395 0 0 0.2 0.2 {}
C {pfet.sym} 750 -440 0 0 {name=Nprop model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 770 -470 2 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 730 -440 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 770 -410 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -440 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {2 fins: outp to vdd in the low half} 710 -395 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -440 0 0 {name=Nprin model=pmos_lvt l=20n nfin=2 m=1}
C {devices/lab_pin.sym} 1020 -470 2 0 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -410 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -440 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {2 fins: clears dn, matches Nprip} 960 -395 0 0 0.2 0.2 {}
C {pfet.sym} 400 -280 0 0 {name=Nlpp model=pmos_lvt l=20n nfin=8 m=1}
C {devices/lab_pin.sym} 420 -310 2 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -250 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -280 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {8 fins: holds the high side} 360 -235 0 0 0.2 0.2 {}
C {pfet.sym} 600 -280 0 0 {name=Nlpn model=pmos_lvt l=20n nfin=8 m=1}
C {devices/lab_pin.sym} 620 -310 2 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 -250 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -280 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {8 fins: matches Nlpp} 560 -235 0 0 0.2 0.2 {}
C {nfet.sym} 400 -120 0 0 {name=Nlnp model=nmos_slvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 420 -150 2 0 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -90 2 0 {name=l34 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 -120 2 0 {name=l35 sig_type=std_logic lab=vss}
T {12 fins slvt: low threshold keeps its offset share at 1.6 mV} 360 -75 0 0 0.2 0.2 {}
C {nfet.sym} 600 -120 0 0 {name=Nlnn model=nmos_slvt l=20n nfin=12 m=1}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 -90 2 0 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l39 sig_type=std_logic lab=vss}
T {12 fins slvt: matches Nlnp} 560 -75 0 0 0.2 0.2 {}
C {nfet.sym} 400 40 0 0 {name=Ninp model=nmos_rvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 420 10 2 0 {name=l40 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 40 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 70 2 0 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 40 2 0 {name=l43 sig_type=std_logic lab=vss}
T {48 fins rvt: 4.0 mV pair offset, low overdrive} 360 85 0 0 0.2 0.2 {}
C {nfet.sym} 600 40 0 0 {name=Ninn model=nmos_rvt l=20n nfin=48 m=1}
C {devices/lab_pin.sym} 620 10 2 0 {name=l44 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 580 40 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 70 2 0 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 40 2 0 {name=l47 sig_type=std_logic lab=vss}
T {48 fins rvt: matches Ninp} 560 85 0 0 0.2 0.2 {}
C {nfet.sym} 500 200 0 0 {name=Ntail model=nmos_lvt l=20n nfin=6 m=1}
C {devices/lab_pin.sym} 520 170 2 0 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 200 0 0 {name=l49 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 230 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 2 0 {name=l51 sig_type=std_logic lab=vss}
T {6 fins: low current gives the pair gain over the latch} 460 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -20 0 0 {name=Cdp m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -50 2 0 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 900 10 2 0 {name=l53 sig_type=std_logic lab=vss}
T {wire load} 920 -25 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 100 0 0 {name=Cdn m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 70 2 0 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 900 130 2 0 {name=l55 sig_type=std_logic lab=vss}
T {wire load} 920 95 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 220 0 0 {name=Ctail m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 190 2 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 250 2 0 {name=l57 sig_type=std_logic lab=vss}
T {wire load} 920 215 0 0 0.2 0.2 {}
