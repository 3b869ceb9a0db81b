v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=csp}
C {iopin.sym} -400 30 0 0 {name=p2 lab=csn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 90 0 0 {name=p4 lab=mid}
C {ipin.sym} -400 120 0 0 {name=p5 lab=down}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vrefp}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vddd}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_up_p
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=csp}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vrefp}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=upb}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vddd}
T {vrefp (0.8 V) PMOS: 300 ohm at tt, 0.3 ns on 1 pF} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M_down_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l17 lab=csp}
C {lab_pin.sym} 280 30 0 1 {name=l18 lab=vrefn}
C {lab_pin.sym} 240 0 0 0 {name=l19 lab=down}
C {lab_pin.sym} 280 0 0 1 {name=l20 lab=vss}
T {vrefn (0.4 V) NMOS: 280 ohm at tt, 1.1 kohm at ss_cold} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M_mid_n_p
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l23 lab=csp}
C {lab_pin.sym} 540 30 0 1 {name=l24 lab=vcm}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 540 0 0 1 {name=l26 lab=vss}
T {vcm TG: 200 ohm at tt, 0.7 kohm at ss_cold, where only the PMOS conducts; its well sits on vcm to shed the body effect} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M_mid_p_p
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 1 {name=l29 lab=csp}
C {lab_pin.sym} 800 -30 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 760 0 0 0 {name=l31 lab=midb}
C {lab_pin.sym} 800 0 0 1 {name=l32 lab=vcm}
T {vcm TG: 200 ohm at tt, 0.7 kohm at ss_cold, where only the PMOS conducts; its well sits on vcm to shed the body effect} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M_up_n
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l35 lab=csn}
C {lab_pin.sym} 1060 30 0 1 {name=l36 lab=vrefn}
C {lab_pin.sym} 1020 0 0 0 {name=l37 lab=up}
C {lab_pin.sym} 1060 0 0 1 {name=l38 lab=vss}
T {vrefn (0.4 V) NMOS: 280 ohm at tt, 1.1 kohm at ss_cold} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M_down_n
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 30 0 1 {name=l41 lab=csn}
C {lab_pin.sym} 1320 -30 0 1 {name=l42 lab=vrefp}
C {lab_pin.sym} 1280 0 0 0 {name=l43 lab=downb}
C {lab_pin.sym} 1320 0 0 1 {name=l44 lab=vddd}
T {vrefp (0.8 V) PMOS: 300 ohm at tt, 0.3 ns on 1 pF} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M_mid_n_n
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=csn}
C {lab_pin.sym} 20 290 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} -20 260 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 20 260 0 1 {name=l50 lab=vss}
T {vcm TG: 200 ohm at tt, 0.7 kohm at ss_cold, where only the PMOS conducts; its well sits on vcm to shed the body effect} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M_mid_p_n
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 0 1 {name=l53 lab=csn}
C {lab_pin.sym} 280 230 0 1 {name=l54 lab=vcm}
C {lab_pin.sym} 240 260 0 0 {name=l55 lab=midb}
C {lab_pin.sym} 280 260 0 1 {name=l56 lab=vcm}
T {vcm TG: 200 ohm at tt, 0.7 kohm at ss_cold, where only the PMOS conducts; its well sits on vcm to shed the body effect} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M_inv_up_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l59 lab=upb}
C {lab_pin.sym} 540 290 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l61 lab=up}
C {lab_pin.sym} 540 260 0 1 {name=l62 lab=vss}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M_inv_up_p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 290 0 1 {name=l65 lab=upb}
C {lab_pin.sym} 800 230 0 1 {name=l66 lab=vddd}
C {lab_pin.sym} 760 260 0 0 {name=l67 lab=up}
C {lab_pin.sym} 800 260 0 1 {name=l68 lab=vddd}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M_inv_mid_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l71 lab=midb}
C {lab_pin.sym} 1060 290 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 1060 260 0 1 {name=l74 lab=vss}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M_inv_mid_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 290 0 1 {name=l77 lab=midb}
C {lab_pin.sym} 1320 230 0 1 {name=l78 lab=vddd}
C {lab_pin.sym} 1280 260 0 0 {name=l79 lab=mid}
C {lab_pin.sym} 1320 260 0 1 {name=l80 lab=vddd}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_inv_down_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l83 lab=downb}
C {lab_pin.sym} 20 550 0 1 {name=l84 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l85 lab=down}
C {lab_pin.sym} 20 520 0 1 {name=l86 lab=vss}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M_inv_down_p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l89 lab=downb}
C {lab_pin.sym} 280 490 0 1 {name=l90 lab=vddd}
C {lab_pin.sym} 240 520 0 0 {name=l91 lab=down}
C {lab_pin.sym} 280 520 0 1 {name=l92 lab=vddd}
T {complement driver: 130 fF of PMOS gate on midb, edge under 0.1 ns} 200 565 0 0 0.2 0.2 {}
C {capa.sym} 520 520 0 0 {name=Cwire_upb
m=1
value=5f}
C {lab_pin.sym} 520 490 0 1 {name=l95 lab=upb}
C {lab_pin.sym} 520 550 0 1 {name=l96 lab=vss}
T {gate line routing} 460 565 0 0 0.2 0.2 {}
C {capa.sym} 780 520 0 0 {name=Cwire_midb
m=1
value=5f}
C {lab_pin.sym} 780 490 0 1 {name=l99 lab=midb}
C {lab_pin.sym} 780 550 0 1 {name=l100 lab=vss}
T {gate line routing} 720 565 0 0 0.2 0.2 {}
C {capa.sym} 1040 520 0 0 {name=Cwire_downb
m=1
value=5f}
C {lab_pin.sym} 1040 490 0 1 {name=l103 lab=downb}
C {lab_pin.sym} 1040 550 0 1 {name=l104 lab=vss}
T {gate line routing} 980 565 0 0 0.2 0.2 {}
