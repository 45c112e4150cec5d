v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term  pad load and 50 ohm termination per leg} -200 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=rxp}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=rxn}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=R1 value="\{50*res_scale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rxp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {50 ohm: matched leg} 30 -40 0 0 0.2 0.2 {}
C {devices/res.sym} 320 0 0 0 {name=R2 value="\{50*res_scale\}" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=rxn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=vcm}
T {50 ohm: matched leg} 350 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 0 0 0 {name=C1 value="\{200f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=rxp}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {pad and ESD load} 670 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 0 0 0 {name=C2 value="\{200f*cap_scale\}" m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=rxn}
C {devices/lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pad and ESD load} 990 -40 0 0 0.2 0.2 {}
