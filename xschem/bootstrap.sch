v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 30 0 0 {name=p2 lab=outs}
C {iopin.sym} -400 60 0 0 {name=p3 lab=outf}
C {ipin.sym} -400 90 0 0 {name=p4 lab=p1}
C {ipin.sym} -400 120 0 0 {name=p5 lab=p1b}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_sw_s
l=0.13u
w=10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=outs}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {switch to the Cs plates: about 85 ohm at tt, tau under 0.1 ns on 1 pF} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M_sw_f
l=0.13u
w=10u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l14 lab=outf}
C {lab_pin.sym} 280 30 0 1 {name=l15 lab=in}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 280 0 0 1 {name=l17 lab=vss}
T {switch to the Cf plates, same size as the Cs switch} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C_boot
model=cap_cmim
w=23u
l=23u
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l20 lab=top}
C {lab_pin.sym} 520 30 0 1 {name=l21 lab=bot}
T {boot capacitor, 0.8 pF: about nine times the gate node, so Vgs stays near 0.9 vdda} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M_bot_gnd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l24 lab=bot}
C {lab_pin.sym} 800 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l26 lab=p1b}
C {lab_pin.sym} 800 0 0 1 {name=l27 lab=vss}
T {grounds the bottom plate while p1 is low} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M_top_chg
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 1 {name=l30 lab=top}
C {lab_pin.sym} 1060 -30 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 1060 0 0 1 {name=l33 lab=top}
T {charges the top plate to vdda, off once the gate is boosted; well on the top plate} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M_bot_in
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l36 lab=bot}
C {lab_pin.sym} 1320 30 0 1 {name=l37 lab=in}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 1320 0 0 1 {name=l39 lab=vss}
T {lifts the bottom plate to the input, Vgs held at vdda} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_top_gate
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l42 lab=gate}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=top}
C {lab_pin.sym} -20 260 0 0 {name=l44 lab=hold}
C {lab_pin.sym} 20 260 0 1 {name=l45 lab=top}
T {passes the boosted top plate to the gate} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M_hold_on
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 0 1 {name=l48 lab=hold}
C {lab_pin.sym} 280 290 0 1 {name=l49 lab=bot}
C {lab_pin.sym} 240 260 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 280 260 0 1 {name=l51 lab=vss}
T {pulls the pass device's gate to the bottom plate when p1 rises, sized to beat the pull-up} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M_hold_keep
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l54 lab=hold}
C {lab_pin.sym} 540 290 0 1 {name=l55 lab=bot}
C {lab_pin.sym} 500 260 0 0 {name=l56 lab=gate}
C {lab_pin.sym} 540 260 0 1 {name=l57 lab=vss}
T {keeps it there with full Vgs once the gate is up} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M_hold_off
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 290 0 1 {name=l60 lab=hold}
C {lab_pin.sym} 800 230 0 1 {name=l61 lab=top}
C {lab_pin.sym} 760 260 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 800 260 0 1 {name=l63 lab=top}
T {turns the pass device off while the gate is low} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M_gate_casc
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l66 lab=gate}
C {lab_pin.sym} 1060 290 0 1 {name=l67 lab=gate_mid}
C {lab_pin.sym} 1020 260 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 1060 260 0 1 {name=l69 lab=vss}
T {cascode at vdda: the boosted gate (up to 2.1 V) never stresses the p1b device} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M_gate_off
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 1 {name=l72 lab=gate_mid}
C {lab_pin.sym} 1320 290 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 1320 260 0 1 {name=l75 lab=vss}
T {discharges the gate when p1 falls} 1240 305 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cwire_gate
m=1
value=5f}
C {lab_pin.sym} 0 490 0 1 {name=l78 lab=gate}
C {lab_pin.sym} 0 550 0 1 {name=l79 lab=vss}
T {gate line routing to both switches} -60 565 0 0 0.2 0.2 {}
C {capa.sym} 260 520 0 0 {name=Cwire_top
m=1
value=3f}
C {lab_pin.sym} 260 490 0 1 {name=l82 lab=top}
C {lab_pin.sym} 260 550 0 1 {name=l83 lab=vss}
T {boot capacitor routing} 200 565 0 0 0.2 0.2 {}
C {capa.sym} 520 520 0 0 {name=Cwire_hold
m=1
value=1f}
C {lab_pin.sym} 520 490 0 1 {name=l84 lab=hold}
C {lab_pin.sym} 520 550 0 1 {name=l85 lab=vss}
C {capa.sym} 780 520 0 0 {name=Cwire_bot
m=1
value=2f}
C {lab_pin.sym} 780 490 0 1 {name=l86 lab=bot}
C {lab_pin.sym} 780 550 0 1 {name=l87 lab=vss}
C {capa.sym} 1040 520 0 0 {name=Cwire_gate_mid
m=1
value=1f}
C {lab_pin.sym} 1040 490 0 1 {name=l88 lab=gate_mid}
C {lab_pin.sym} 1040 550 0 1 {name=l89 lab=vss}
T {estimated wiring of the inner nets} 460 565 0 0 0.2 0.2 {}
