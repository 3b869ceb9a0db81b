v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 30 0 0 {name=p2 lab=p1}
C {opin.sym} -400 60 0 0 {name=p3 lab=p1b}
C {opin.sym} -400 90 0 0 {name=p4 lab=p1e}
C {opin.sym} -400 120 0 0 {name=p5 lab=p1eb}
C {opin.sym} -400 150 0 0 {name=p6 lab=p2}
C {opin.sym} -400 180 0 0 {name=p7 lab=p2b}
C {opin.sym} -400 210 0 0 {name=p8 lab=p2e}
C {opin.sym} -400 240 0 0 {name=p9 lab=p2eb}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vddd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_buf_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock input buffer} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M_buf_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vddd}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R_go1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=p2_a}
C {lab_pin.sym} 0 290 0 1 {name=l10 lab=go1}
T {non-overlap delay, charged once phase 2 has ended} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M_cgo1_n
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 290 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 240 260 0 0 {name=l13 lab=go1}
C {lab_pin.sym} 280 260 0 1 {name=l14 lab=vss}
T {MOS gate capacitor, free of the MIM corner that moves with the resistor} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M_cgo1_p
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l15 lab=vddd}
C {lab_pin.sym} 540 290 0 1 {name=l16 lab=vddd}
C {lab_pin.sym} 500 260 0 0 {name=l17 lab=go1}
C {lab_pin.sym} 540 260 0 1 {name=l18 lab=vddd}
T {PMOS half keeps the capacitance flat near mid-supply} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M_stop1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 230 0 1 {name=l19 lab=go1}
C {lab_pin.sym} 800 290 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l21 lab=late1}
C {lab_pin.sym} 800 260 0 1 {name=l22 lab=vss}
T {ends phase 1, wide enough to overcome R_go1 soon after late1 turns it on} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R_late1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 230 0 1 {name=l23 lab=ckb}
C {lab_pin.sym} 1040 290 0 1 {name=l24 lab=late1}
T {late delay, about 1 ns with the capacitor} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C_late1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l25 lab=late1}
C {lab_pin.sym} 1300 290 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M_late1_reset
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 230 0 1 {name=l27 lab=late1}
C {lab_pin.sym} 1580 290 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1540 260 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1580 260 0 1 {name=l30 lab=vss}
T {clears late1 when the clock allows phase 1} 1500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_rx1_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l31 lab=p1_a}
C {lab_pin.sym} 20 550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=go1}
C {lab_pin.sym} 20 520 0 1 {name=l34 lab=vss}
T {receiver, the only gate between the delay and the drivers} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M_rx1_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 490 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 280 550 0 1 {name=l36 lab=p1_a}
C {lab_pin.sym} 240 520 0 0 {name=l37 lab=go1}
C {lab_pin.sym} 280 520 0 1 {name=l38 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M_drive1_n
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l39 lab=p1}
C {lab_pin.sym} 540 550 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l41 lab=p1_a}
C {lab_pin.sym} 540 520 0 1 {name=l42 lab=vss}
T {main phase driver for the converter fan-out} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=M_drive1_p
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 800 550 0 1 {name=l44 lab=p1}
C {lab_pin.sym} 760 520 0 0 {name=l45 lab=p1_a}
C {lab_pin.sym} 800 520 0 1 {name=l46 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M_comp1_a_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 490 0 1 {name=l47 lab=p1b_a}
C {lab_pin.sym} 1060 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l49 lab=p1_a}
C {lab_pin.sym} 1060 520 0 1 {name=l50 lab=vss}
T {complement predriver} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=M_comp1_a_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 490 0 1 {name=l51 lab=vddd}
C {lab_pin.sym} 1320 550 0 1 {name=l52 lab=p1b_a}
C {lab_pin.sym} 1280 520 0 0 {name=l53 lab=p1_a}
C {lab_pin.sym} 1320 520 0 1 {name=l54 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M_comp1_b_n
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 490 0 1 {name=l55 lab=p1b}
C {lab_pin.sym} 1580 550 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1540 520 0 0 {name=l57 lab=p1b_a}
C {lab_pin.sym} 1580 520 0 1 {name=l58 lab=vss}
T {complement driver} 1500 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=M_comp1_b_p
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 490 0 1 {name=l59 lab=vddd}
C {lab_pin.sym} 1840 550 0 1 {name=l60 lab=p1b}
C {lab_pin.sym} 1800 520 0 0 {name=l61 lab=p1b_a}
C {lab_pin.sym} 1840 520 0 1 {name=l62 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_early1_na
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=p1e}
C {lab_pin.sym} 20 810 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l65 lab=p1_a}
C {lab_pin.sym} 20 780 0 1 {name=l66 lab=vss}
T {early phase, falls with the clock and rises with p1} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=M_early1_nb
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 750 0 1 {name=l67 lab=p1e}
C {lab_pin.sym} 280 810 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 240 780 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 280 780 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=M_early1_pa
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l71 lab=early1_mid}
C {lab_pin.sym} 540 810 0 1 {name=l72 lab=p1e}
C {lab_pin.sym} 500 780 0 0 {name=l73 lab=p1_a}
C {lab_pin.sym} 540 780 0 1 {name=l74 lab=vddd}
T {stacked PMOS, sized for the early phase's wire} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=M_early1_pb
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 750 0 1 {name=l75 lab=vddd}
C {lab_pin.sym} 800 810 0 1 {name=l76 lab=early1_mid}
C {lab_pin.sym} 760 780 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 800 780 0 1 {name=l78 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M_early1b_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l79 lab=p1eb}
C {lab_pin.sym} 1060 810 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l81 lab=p1e}
C {lab_pin.sym} 1060 780 0 1 {name=l82 lab=vss}
T {complement of the early phase} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=M_early1b_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 750 0 1 {name=l83 lab=vddd}
C {lab_pin.sym} 1320 810 0 1 {name=l84 lab=p1eb}
C {lab_pin.sym} 1280 780 0 0 {name=l85 lab=p1e}
C {lab_pin.sym} 1320 780 0 1 {name=l86 lab=vddd}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R_go2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1010 0 1 {name=l87 lab=p1_a}
C {lab_pin.sym} 0 1070 0 1 {name=l88 lab=go2}
T {non-overlap delay, charged once phase 1 has ended} -60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=M_cgo2_n
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1010 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 280 1070 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 240 1040 0 0 {name=l91 lab=go2}
C {lab_pin.sym} 280 1040 0 1 {name=l92 lab=vss}
T {MOS gate capacitor, free of the MIM corner that moves with the resistor} 200 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=M_cgo2_p
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1010 0 1 {name=l93 lab=vddd}
C {lab_pin.sym} 540 1070 0 1 {name=l94 lab=vddd}
C {lab_pin.sym} 500 1040 0 0 {name=l95 lab=go2}
C {lab_pin.sym} 540 1040 0 1 {name=l96 lab=vddd}
T {PMOS half keeps the capacitance flat near mid-supply} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=M_stop2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1010 0 1 {name=l97 lab=go2}
C {lab_pin.sym} 800 1070 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 760 1040 0 0 {name=l99 lab=late2}
C {lab_pin.sym} 800 1040 0 1 {name=l100 lab=vss}
T {ends phase 2, wide enough to overcome R_go2 soon after late2 turns it on} 720 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=R_late2
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1010 0 1 {name=l101 lab=clk}
C {lab_pin.sym} 1040 1070 0 1 {name=l102 lab=late2}
T {late delay, about 1 ns with the capacitor} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1040 0 0 {name=C_late2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l103 lab=late2}
C {lab_pin.sym} 1300 1070 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=M_late2_reset
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1010 0 1 {name=l105 lab=late2}
C {lab_pin.sym} 1580 1070 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1540 1040 0 0 {name=l107 lab=ckb}
C {lab_pin.sym} 1580 1040 0 1 {name=l108 lab=vss}
T {clears late2 when the clock allows phase 2} 1500 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M_rx2_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l109 lab=p2_a}
C {lab_pin.sym} 20 1330 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l111 lab=go2}
C {lab_pin.sym} 20 1300 0 1 {name=l112 lab=vss}
T {receiver, the only gate between the delay and the drivers} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=M_rx2_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1270 0 1 {name=l113 lab=vddd}
C {lab_pin.sym} 280 1330 0 1 {name=l114 lab=p2_a}
C {lab_pin.sym} 240 1300 0 0 {name=l115 lab=go2}
C {lab_pin.sym} 280 1300 0 1 {name=l116 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=M_drive2_n
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1270 0 1 {name=l117 lab=p2}
C {lab_pin.sym} 540 1330 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 500 1300 0 0 {name=l119 lab=p2_a}
C {lab_pin.sym} 540 1300 0 1 {name=l120 lab=vss}
T {main phase driver for the converter fan-out} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1300 0 0 {name=M_drive2_p
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1270 0 1 {name=l121 lab=vddd}
C {lab_pin.sym} 800 1330 0 1 {name=l122 lab=p2}
C {lab_pin.sym} 760 1300 0 0 {name=l123 lab=p2_a}
C {lab_pin.sym} 800 1300 0 1 {name=l124 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=M_comp2_a_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1270 0 1 {name=l125 lab=p2b_a}
C {lab_pin.sym} 1060 1330 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l127 lab=p2_a}
C {lab_pin.sym} 1060 1300 0 1 {name=l128 lab=vss}
T {complement predriver} 980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1300 0 0 {name=M_comp2_a_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1270 0 1 {name=l129 lab=vddd}
C {lab_pin.sym} 1320 1330 0 1 {name=l130 lab=p2b_a}
C {lab_pin.sym} 1280 1300 0 0 {name=l131 lab=p2_a}
C {lab_pin.sym} 1320 1300 0 1 {name=l132 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=M_comp2_b_n
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1270 0 1 {name=l133 lab=p2b}
C {lab_pin.sym} 1580 1330 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1540 1300 0 0 {name=l135 lab=p2b_a}
C {lab_pin.sym} 1580 1300 0 1 {name=l136 lab=vss}
T {complement driver} 1500 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1300 0 0 {name=M_comp2_b_p
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1270 0 1 {name=l137 lab=vddd}
C {lab_pin.sym} 1840 1330 0 1 {name=l138 lab=p2b}
C {lab_pin.sym} 1800 1300 0 0 {name=l139 lab=p2b_a}
C {lab_pin.sym} 1840 1300 0 1 {name=l140 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M_early2_na
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l141 lab=p2e}
C {lab_pin.sym} 20 1590 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l143 lab=p2_a}
C {lab_pin.sym} 20 1560 0 1 {name=l144 lab=vss}
T {early phase, falls with the clock and rises with p2} -60 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=M_early2_nb
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1530 0 1 {name=l145 lab=p2e}
C {lab_pin.sym} 280 1590 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 240 1560 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 280 1560 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=M_early2_pa
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1530 0 1 {name=l149 lab=early2_mid}
C {lab_pin.sym} 540 1590 0 1 {name=l150 lab=p2e}
C {lab_pin.sym} 500 1560 0 0 {name=l151 lab=p2_a}
C {lab_pin.sym} 540 1560 0 1 {name=l152 lab=vddd}
T {stacked PMOS, sized for the early phase's wire} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1560 0 0 {name=M_early2_pb
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1530 0 1 {name=l153 lab=vddd}
C {lab_pin.sym} 800 1590 0 1 {name=l154 lab=early2_mid}
C {lab_pin.sym} 760 1560 0 0 {name=l155 lab=clk}
C {lab_pin.sym} 800 1560 0 1 {name=l156 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=M_early2b_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1530 0 1 {name=l157 lab=p2eb}
C {lab_pin.sym} 1060 1590 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1020 1560 0 0 {name=l159 lab=p2e}
C {lab_pin.sym} 1060 1560 0 1 {name=l160 lab=vss}
T {complement of the early phase} 980 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1560 0 0 {name=M_early2b_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1530 0 1 {name=l161 lab=vddd}
C {lab_pin.sym} 1320 1590 0 1 {name=l162 lab=p2eb}
C {lab_pin.sym} 1280 1560 0 0 {name=l163 lab=p2e}
C {lab_pin.sym} 1320 1560 0 1 {name=l164 lab=vddd}
C {capa.sym} -60 1880 0 0 {name=Cwire_ckb
m=1
value=1f}
C {lab_pin.sym} -60 1850 0 1 {name=l165 lab=ckb}
C {lab_pin.sym} -60 1910 0 1 {name=l166 lab=vss}
C {capa.sym} 200 1880 0 0 {name=Cwire_go1
m=1
value=1f}
C {lab_pin.sym} 200 1850 0 1 {name=l167 lab=go1}
C {lab_pin.sym} 200 1910 0 1 {name=l168 lab=vss}
C {capa.sym} 460 1880 0 0 {name=Cwire_go2
m=1
value=1f}
C {lab_pin.sym} 460 1850 0 1 {name=l169 lab=go2}
C {lab_pin.sym} 460 1910 0 1 {name=l170 lab=vss}
C {capa.sym} 720 1880 0 0 {name=Cwire_late1
m=1
value=1f}
C {lab_pin.sym} 720 1850 0 1 {name=l171 lab=late1}
C {lab_pin.sym} 720 1910 0 1 {name=l172 lab=vss}
C {capa.sym} 980 1880 0 0 {name=Cwire_late2
m=1
value=1f}
C {lab_pin.sym} 980 1850 0 1 {name=l173 lab=late2}
C {lab_pin.sym} 980 1910 0 1 {name=l174 lab=vss}
C {capa.sym} 1240 1880 0 0 {name=Cwire_p1_a
m=1
value=1f}
C {lab_pin.sym} 1240 1850 0 1 {name=l175 lab=p1_a}
C {lab_pin.sym} 1240 1910 0 1 {name=l176 lab=vss}
C {capa.sym} 1500 1880 0 0 {name=Cwire_p2_a
m=1
value=1f}
C {lab_pin.sym} 1500 1850 0 1 {name=l177 lab=p2_a}
C {lab_pin.sym} 1500 1910 0 1 {name=l178 lab=vss}
C {capa.sym} 1760 1880 0 0 {name=Cwire_p1b_a
m=1
value=1f}
C {lab_pin.sym} 1760 1850 0 1 {name=l179 lab=p1b_a}
C {lab_pin.sym} 1760 1910 0 1 {name=l180 lab=vss}
C {capa.sym} 2020 1880 0 0 {name=Cwire_p2b_a
m=1
value=1f}
C {lab_pin.sym} 2020 1850 0 1 {name=l181 lab=p2b_a}
C {lab_pin.sym} 2020 1910 0 1 {name=l182 lab=vss}
C {capa.sym} 2280 1880 0 0 {name=Cwire_early1_mid
m=1
value=1f}
C {lab_pin.sym} 2280 1850 0 1 {name=l183 lab=early1_mid}
C {lab_pin.sym} 2280 1910 0 1 {name=l184 lab=vss}
C {capa.sym} 2540 1880 0 0 {name=Cwire_early2_mid
m=1
value=1f}
C {lab_pin.sym} 2540 1850 0 1 {name=l185 lab=early2_mid}
C {lab_pin.sym} 2540 1910 0 1 {name=l186 lab=vss}
T {estimated wiring of the inner nets, 1 fF each} -120 1925 0 0 0.2 0.2 {}
