v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf  ring phase to full-swing clock} -420 -320 0 0 0.4 0.4 {}
T {CC couples the low-swing ring phase in, and RB biases the first inverter at its own threshold.} -420 -270 0 0 0.2 0.2 {}
T {200k: biases the first inverter at its own} -30 -175 0 0 0.2 0.2 {}
T {threshold, corner about 0.35 GHz} -30 -160 0 0 0.2 0.2 {}
T {2 fF: couples the low-swing} -175 20 0 1 0.2 0.2 {}
T {ring node to the rail inverter} -175 35 0 1 0.2 0.2 {}
T {2 fins each: small input} 10 120 0 0 0.2 0.2 {}
T {load on the ring} 10 135 0 0 0.2 0.2 {}
T {4 fins each: taper} 410 120 0 0 0.2 0.2 {}
T {12 fins each: drives about 14 fF} 810 120 0 0 0.2 0.2 {}
T {of slicer and demux clock load} 810 135 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -420 250 0 0 0.2 0.2 {}
N 300 -200 400 -200 {lab=vdd}
N 400 -200 800 -200 {lab=vdd}
N -420 180 0 180 {lab=vss}
N 0 180 400 180 {lab=vss}
N 400 180 800 180 {lab=vss}
N -40 -60 -40 0 {lab=a}
N -40 0 -40 60 {lab=a}
N 0 -30 0 0 {lab=b}
N 0 0 0 30 {lab=b}
N 0 60 0 90 {lab=vss}
N 0 90 0 180 {lab=vss}
N 0 -60 0 -90 {lab=vdd}
N 0 -90 0 -110 {lab=vdd}
N 360 -60 360 0 {lab=b}
N 360 0 360 60 {lab=b}
N 400 -30 400 0 {lab=c}
N 400 0 400 30 {lab=c}
N 400 60 400 90 {lab=vss}
N 400 90 400 180 {lab=vss}
N 400 -60 400 -90 {lab=vdd}
N 400 -90 400 -200 {lab=vdd}
N 760 -60 760 0 {lab=c}
N 760 0 760 60 {lab=c}
N 800 -30 800 0 {lab=out}
N 800 0 800 30 {lab=out}
N 800 60 800 90 {lab=vss}
N 800 90 800 180 {lab=vss}
N 800 -60 800 -90 {lab=vdd}
N 800 -90 800 -200 {lab=vdd}
N -320 -60 -160 -60 {lab=in}
N -160 0 -40 0 {lab=a}
N -40 -60 -40 -130 {lab=a}
N -40 -130 200 -130 {lab=a}
N 200 -130 200 -60 {lab=a}
N 0 0 200 0 {lab=b}
N 200 0 360 0 {lab=b}
N 400 0 760 0 {lab=c}
N 800 0 920 0 {lab=out}
N -320 360 -220 360 {lab=vss}
N -220 360 -120 360 {lab=vss}
N -320 360 -360 360 {lab=vss}
C {devices/ipin.sym} -320 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 920 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 300 -200 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -420 180 0 1 {name=p4 lab=vss}
C {pfet.sym} -20 -60 2 1 {name=NP1 model=pmos_lvt l=20n nfin=2 m=1}
C {nfet.sym} -20 60 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 m=1}
C {pfet.sym} 380 -60 2 1 {name=NP2 model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 380 60 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4 m=1}
C {pfet.sym} 780 -60 2 1 {name=NP3 model=pmos_lvt l=20n nfin=12 m=1}
C {nfet.sym} 780 60 0 0 {name=NN3 model=nmos_lvt l=20n nfin=12 m=1}
C {devices/capa.sym} -160 -30 0 0 {name=CC m=1 value=\{2f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {devices/res.sym} 200 -30 0 0 {name=RB value=\{200k*res_scale\} footprint=1206 device=resistor m=1}
C {devices/capa.sym} -320 330 0 0 {name=CW0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -220 330 0 0 {name=CW1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -120 330 0 0 {name=CW2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 760 0 0 0 {name=l4 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -320 300 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -220 300 0 0 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -120 300 0 0 {name=l7 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -360 360 0 0 {name=l8 sig_type=std_logic lab=vss}
