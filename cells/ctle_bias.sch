v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_bias  tail reference that tracks the load resistors} -560 -360 0 0 0.4 0.4 {}
T {The diode N4 over R2 is one eighth of a CTLE tail over eight times its degeneration.} -560 -310 0 0 0.2 0.2 {}
T {2 fins each: enable inverter} -290 40 0 0 0.2 0.2 {}
T {48 fins: 20 mV drop at 0.12 mA} 260 -165 0 0 0.2 0.2 {}
T {3300 ohm: sets the tail current,} 300 -75 0 0 0.2 0.2 {}
T {scales as the loads} 300 -60 0 0 0.2 0.2 {}
T {128 fins: one eighth of a tail} 260 53 0 0 0.2 0.2 {}
T {320 ohm: eight times the} 300 135 0 0 0.2 0.2 {}
T {tail degeneration} 300 150 0 0 0.2 0.2 {}
T {4 fins: holds the tails} 50 110 0 0 0.2 0.2 {}
T {off when disabled} 50 125 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -560 310 0 0 0.2 0.2 {}
N -560 -240 -300 -240 {lab=vdd}
N -300 -240 200 -240 {lab=vdd}
N -560 240 -300 240 {lab=vss}
N -300 240 40 240 {lab=vss}
N 40 240 200 240 {lab=vss}
N -300 -120 -300 -150 {lab=vdd}
N -300 -150 -300 -240 {lab=vdd}
N -300 0 -300 30 {lab=vss}
N -300 30 -300 240 {lab=vss}
N -340 -120 -340 -60 {lab=en}
N -340 -60 -340 0 {lab=en}
N -340 -60 -440 -60 {lab=en}
N -300 -90 -300 -60 {lab=enable_n}
N -300 -60 -300 -30 {lab=enable_n}
N -300 -60 -80 -60 {lab=enable_n}
N -80 -160 -80 -60 {lab=enable_n}
N -80 -60 -80 60 {lab=enable_n}
N 200 -160 200 -190 {lab=vdd}
N 200 -190 200 -240 {lab=vdd}
N -80 -160 160 -160 {lab=enable_n}
N 200 -130 200 -90 {lab=top}
N 200 -30 200 0 {lab=vbn}
N 200 0 200 30 {lab=vbn}
N 160 60 160 0 {lab=vbn}
N 40 0 160 0 {lab=vbn}
N 160 0 200 0 {lab=vbn}
N 200 0 340 0 {lab=vbn}
N 200 90 200 120 {lab=degen}
N 200 180 200 240 {lab=vss}
N 40 0 40 30 {lab=vbn}
N -80 60 0 60 {lab=enable_n}
N 40 60 40 90 {lab=vss}
N 40 90 40 240 {lab=vss}
N -460 420 -360 420 {lab=vss}
N -360 420 -260 420 {lab=vss}
N -460 420 -500 420 {lab=vss}
C {devices/ipin.sym} -440 -60 0 0 {name=p1 lab=en}
C {devices/opin.sym} 340 0 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -560 -240 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -560 240 0 1 {name=p4 lab=vss}
C {pfet.sym} -320 -120 2 1 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} -320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 180 -160 2 1 {name=N3 model=pmos_lvt l=20n nfin=48 m=1}
C {devices/res.sym} 200 -60 0 0 {name=R1 value="\{3300*res_scale\}" m=1}
C {nfet.sym} 180 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=128 m=1}
C {devices/res.sym} 200 150 0 0 {name=R2 value="\{320*res_scale\}" m=1}
C {nfet.sym} 20 60 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 m=1}
C {devices/capa.sym} -460 390 0 0 {name=C1 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -360 390 0 0 {name=C2 value="\{wire_cap\}" m=1}
C {devices/capa.sym} -260 390 0 0 {name=C3 value="\{wire_cap\}" m=1}
C {devices/lab_wire.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=enable_n}
C {devices/lab_wire.sym} 200 -90 0 1 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 200 120 0 1 {name=l3 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 200 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 360 0 0 {name=l5 sig_type=std_logic lab=enable_n}
C {devices/lab_pin.sym} -360 360 0 0 {name=l6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -260 360 0 0 {name=l7 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} -500 420 0 0 {name=l8 sig_type=std_logic lab=vss}
