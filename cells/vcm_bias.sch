v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_bias  input common mode at 0.64 VDD} -420 -330 0 0 0.4 0.4 {}
T {720 ohm: top of the 0.64 VDD} -20 -160 0 1 0.2 0.2 {}
T {divider, 0.25 mW} -20 -145 0 1 0.2 0.2 {}
T {1190 ohm: the switch makes} -20 -40 0 1 0.2 0.2 {}
T {up the rest of the ratio} -20 -25 0 1 0.2 0.2 {}
T {64 fins: about 85 ohm on,} 60 85 0 0 0.2 0.2 {}
T {a small share of the lower leg} 60 100 0 0 0.2 0.2 {}
T {5 pF decoupling: 32 ohm at} 215 -20 0 0 0.2 0.2 {}
T {1 GHz, 2.3 ns settling} 215 -5 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -420 250 0 0 0.2 0.2 {}
N -420 -220 0 -220 {lab=vdd}
N -420 180 0 180 {lab=vss}
N 0 180 200 180 {lab=vss}
N 0 -220 0 -180 {lab=vdd}
N 0 -120 0 -90 {lab=vcm}
N 0 -90 0 -60 {lab=vcm}
N 0 -90 200 -90 {lab=vcm}
N 200 -90 360 -90 {lab=vcm}
N 200 -80 200 -90 {lab=vcm}
N 200 -20 200 180 {lab=vss}
N 0 0 0 60 {lab=bottom}
N 0 90 0 120 {lab=vss}
N 0 120 0 180 {lab=vss}
N -40 90 -140 90 {lab=en}
N -320 360 -360 360 {lab=vss}
C {devices/ipin.sym} -140 90 0 0 {name=p1 lab=en}
C {devices/opin.sym} 360 -90 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -420 -220 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -420 180 0 1 {name=p4 lab=vss}
C {devices/res.sym} 0 -150 0 0 {name=R1 value="\{720*res_scale\}" m=1}
C {devices/res.sym} 0 -30 0 0 {name=R2 value="\{1190*res_scale\}" m=1}
C {nfet.sym} -20 90 0 0 {name=N1 model=nmos_lvt l=20n nfin=64 m=1}
C {devices/capa.sym} 200 -50 0 0 {name=C1 value="\{5p*cap_scale\}" m=1}
C {devices/capa.sym} -320 330 0 0 {name=C2 value="\{wire_cap\}" m=1}
C {devices/lab_wire.sym} 0 60 0 0 {name=l1 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} -320 300 0 0 {name=l2 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} -360 360 0 0 {name=l3 sig_type=std_logic lab=vss}
