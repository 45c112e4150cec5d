v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term  pad load and 50 ohm termination per leg} -640 -240 0 0 0.4 0.4 {}
T {The legs are mirrored. The RX pad capacitance is modelled here and not in the channel.} -640 -190 0 0 0.2 0.2 {}
T {pad and ESD load} -405 -50 0 0 0.2 0.2 {}
T {50 ohm: matched leg} -150 -20 0 1 0.2 0.2 {}
T {pad and ESD load} 405 -50 0 1 0.2 0.2 {}
T {50 ohm: matched leg} 150 -20 0 0 0.2 0.2 {}
N -640 100 -420 100 {lab=vss}
N -420 100 420 100 {lab=vss}
N -540 -100 -420 -100 {lab=rxp}
N -420 -100 -140 -100 {lab=rxp}
N -420 -40 -420 100 {lab=vss}
N -140 -40 -140 0 {lab=vcm}
N -140 0 0 0 {lab=vcm}
N 540 -100 420 -100 {lab=rxn}
N 420 -100 140 -100 {lab=rxn}
N 420 -40 420 100 {lab=vss}
N 140 -40 140 0 {lab=vcm}
N 140 0 0 0 {lab=vcm}
N 0 0 0 40 {lab=vcm}
C {devices/iopin.sym} -540 -100 0 1 {name=p1 lab=rxp}
C {devices/iopin.sym} 540 -100 0 0 {name=p2 lab=rxn}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -640 100 0 1 {name=p4 lab=vss}
C {devices/res.sym} -140 -70 0 0 {name=R1 value="\{50*res_scale\}" m=1}
C {devices/capa.sym} -420 -70 0 0 {name=C1 value="\{200f*cap_scale\}" m=1}
C {devices/res.sym} 140 -70 0 1 {name=R2 value="\{50*res_scale\}" m=1}
C {devices/capa.sym} 420 -70 0 1 {name=C2 value="\{200f*cap_scale\}" m=1}
