v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm  StrongARM slicer, evaluates while clk is high} -760 -540 0 0 0.4 0.4 {}
T {Both outputs are at vdd while clk is low. outn falls when inp > inn.} -760 -490 0 0 0.2 0.2 {}
T {8 fins: holds the high side} -240 -335 0 0 0.2 0.2 {}
T {8 fins: matches Nlpp} 240 -335 0 1 0.2 0.2 {}
T {12 fins slvt: cascode until} -240 -225 0 0 0.2 0.2 {}
T {regeneration, 1.6 mV share} -240 -210 0 0 0.2 0.2 {}
T {12 fins slvt: matches Nlnp} 240 -225 0 1 0.2 0.2 {}
T {2 fins: clears dp so no} -630 -260 0 1 0.2 0.2 {}
T {decision is remembered} -630 -245 0 1 0.2 0.2 {}
T {2 fins: clears dn,} 630 -260 0 0 0.2 0.2 {}
T {matches Nprip} 630 -245 0 0 0.2 0.2 {}
T {2 fins: outn to vdd} -450 -235 0 1 0.2 0.2 {}
T {in the low half} -450 -220 0 1 0.2 0.2 {}
T {2 fins: outp to vdd} 450 -215 0 0 0.2 0.2 {}
T {in the low half} 450 -200 0 0 0.2 0.2 {}
T {48 fins rvt: 4.0 mV pair offset, low overdrive} -330 -55 0 1 0.2 0.2 {}
T {48 fins rvt: matches Ninp} 330 -55 0 0 0.2 0.2 {}
T {6 fins: low current gives the pair gain over the latch} 80 35 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -760 230 0 0 0.2 0.2 {}
N -760 -400 -620 -400 {lab=vdd}
N -620 -400 -440 -400 {lab=vdd}
N -440 -400 -300 -400 {lab=vdd}
N -300 -400 300 -400 {lab=vdd}
N 300 -400 440 -400 {lab=vdd}
N 440 -400 620 -400 {lab=vdd}
N -760 160 0 160 {lab=vss}
N -300 -320 -300 -350 {lab=vdd}
N -300 -350 -300 -400 {lab=vdd}
N -300 -290 -300 -270 {lab=outn}
N -300 -270 -300 -230 {lab=outn}
N -260 -320 -260 -200 {lab=outp}
N 300 -320 300 -350 {lab=vdd}
N 300 -350 300 -400 {lab=vdd}
N 300 -290 300 -250 {lab=outp}
N 300 -250 300 -230 {lab=outp}
N 260 -320 260 -200 {lab=outn}
N -440 -290 -440 -270 {lab=outn}
N -440 -270 -300 -270 {lab=outn}
N -300 -270 260 -270 {lab=outn}
N 440 -290 440 -250 {lab=outp}
N 440 -250 300 -250 {lab=outp}
N 300 -250 -260 -250 {lab=outp}
N -440 -320 -440 -350 {lab=vdd}
N -440 -350 -440 -400 {lab=vdd}
N -480 -320 -500 -320 {lab=clk}
N -620 -320 -620 -350 {lab=vdd}
N -620 -350 -620 -400 {lab=vdd}
N -660 -320 -680 -320 {lab=clk}
N -620 -290 -620 -140 {lab=dp}
N -620 -140 -300 -140 {lab=dp}
N -440 -270 -520 -270 {lab=outn}
N 440 -320 440 -350 {lab=vdd}
N 440 -350 440 -400 {lab=vdd}
N 480 -320 500 -320 {lab=clk}
N 620 -320 620 -350 {lab=vdd}
N 620 -350 620 -400 {lab=vdd}
N 660 -320 680 -320 {lab=clk}
N 620 -290 620 -140 {lab=dn}
N 620 -140 300 -140 {lab=dn}
N 440 -250 520 -250 {lab=outp}
N -300 -170 -300 -140 {lab=dp}
N -300 -140 -300 -110 {lab=dp}
N -300 -50 -300 -20 {lab=tail}
N -300 -20 0 -20 {lab=tail}
N -340 -80 -440 -80 {lab=inp}
N 300 -170 300 -140 {lab=dn}
N 300 -140 300 -110 {lab=dn}
N 300 -50 300 -20 {lab=tail}
N 300 -20 0 -20 {lab=tail}
N 340 -80 440 -80 {lab=inn}
N 0 -20 0 10 {lab=tail}
N 0 40 0 70 {lab=vss}
N 0 70 0 160 {lab=vss}
N -40 40 -140 40 {lab=clk}
N -660 330 -560 330 {lab=vss}
N -560 330 -460 330 {lab=vss}
N -660 330 -700 330 {lab=vss}
C {devices/ipin.sym} -140 40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -440 -80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 440 -80 0 1 {name=p3 lab=inn}
C {devices/opin.sym} 520 -250 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -520 -270 0 1 {name=p5 lab=outn}
C {devices/iopin.sym} -760 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -760 160 0 1 {name=p7 lab=vss}
C {pfet.sym} -280 -320 2 0 {name=Nlpp model=pmos_lvt l=20n nfin=8 m=1}
C {nfet.sym} -280 -200 0 1 {name=Nlnp model=nmos_slvt l=20n nfin=12 m=1}
C {pfet.sym} 280 -320 2 1 {name=Nlpn model=pmos_lvt l=20n nfin=8 m=1}
C {nfet.sym} 280 -200 0 0 {name=Nlnn model=nmos_slvt l=20n nfin=12 m=1}
C {pfet.sym} -460 -320 2 1 {name=Npron model=pmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} -640 -320 2 1 {name=Nprip model=pmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 460 -320 2 0 {name=Nprop model=pmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 640 -320 2 0 {name=Nprin model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} -320 -80 0 0 {name=Ninp model=nmos_rvt l=20n nfin=48 m=1}
C {nfet.sym} 320 -80 0 1 {name=Ninn model=nmos_rvt l=20n nfin=48 m=1}
C {nfet.sym} -20 40 0 0 {name=Ntail model=nmos_lvt l=20n nfin=6 m=1}
C {devices/capa.sym} -660 300 0 0 {name=Cdp m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/capa.sym} -560 300 0 0 {name=Cdn m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/capa.sym} -460 300 0 0 {name=Ctail m=1 value=\{wire_cap\} footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -320 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -680 -320 0 0 {name=l4 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 680 -320 0 1 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_wire.sym} -300 -140 0 0 {name=l7 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -300 -80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 300 -140 0 1 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -20 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -660 270 0 0 {name=l12 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -560 270 0 0 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -460 270 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -700 330 0 0 {name=l15 sig_type=std_logic lab=vss}
