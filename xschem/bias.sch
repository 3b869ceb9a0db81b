v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -600 30 0 0 {name=p2 lab=nbias_a}
C {opin.sym} -600 60 0 0 {name=p3 lab=nbias_b}
C {opin.sym} -600 90 0 0 {name=p4 lab=nbias_c}
C {iopin.sym} -600 120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 150 0 0 {name=p6 lab=vss}
T {Reference: nbias is a cascode gate voltage that also mirrors ibias} -60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_ref
l=0.6u
w=11.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=refmid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {same length and current density as the OTA fold cascodes, so nbias follows their gate-source voltage} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R_ref
w=0.5u
l=48u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=refmid}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vss}
T {25 kohm: ibias across it sets the OTA fold nodes near 0.25 V at every temperature, where a triode device drifted by 100 mV} 200 45 0 0 0.2 0.2 {}
T {One copy for each OTA, through its own resistor} -60 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R_iso_a
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=nbias_a}
T {20 kohm: with the OTA's cascode gates it filters that OTA's kicks from the others} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R_iso_b
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 170 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 260 230 0 1 {name=l10 lab=nbias_b}
T {20 kohm: with the OTA's cascode gates it filters that OTA's kicks from the others} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R_iso_c
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 170 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} 520 230 0 1 {name=l12 lab=nbias_c}
T {20 kohm: with the OTA's cascode gates it filters that OTA's kicks from the others} 460 245 0 0 0.2 0.2 {}
