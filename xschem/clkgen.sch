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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_buf_in_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {clock input buffer} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M_buf_in_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 1 {name=l18 lab=ckb}
C {lab_pin.sym} 280 -30 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 240 0 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 280 0 0 1 {name=l21 lab=vddd}
T {clock input buffer} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M_buf_ck_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l24 lab=ck}
C {lab_pin.sym} 540 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 540 0 0 1 {name=l27 lab=vss}
T {clock input buffer} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M_buf_ck_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 1 {name=l30 lab=ck}
C {lab_pin.sym} 800 -30 0 1 {name=l31 lab=vddd}
C {lab_pin.sym} 760 0 0 0 {name=l32 lab=ckb}
C {lab_pin.sym} 800 0 0 1 {name=l33 lab=vddd}
T {clock input buffer} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M_gate1_na
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l36 lab=n1b}
C {lab_pin.sym} 1060 30 0 1 {name=l37 lab=gate1_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1060 0 0 1 {name=l39 lab=vss}
T {phase 1 starts once the clock allows it and phase 2 is gone} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M_gate1_nb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l42 lab=gate1_mid}
C {lab_pin.sym} 1320 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l44 lab=free2}
C {lab_pin.sym} 1320 0 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M_gate1_pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 30 0 1 {name=l47 lab=n1b}
C {lab_pin.sym} 1580 -30 0 1 {name=l48 lab=vddd}
C {lab_pin.sym} 1540 0 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1580 0 0 1 {name=l50 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M_gate1_pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 30 0 1 {name=l52 lab=n1b}
C {lab_pin.sym} 1840 -30 0 1 {name=l53 lab=vddd}
C {lab_pin.sym} 1800 0 0 0 {name=l54 lab=free2}
C {lab_pin.sym} 1840 0 0 1 {name=l55 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M_early1_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l57 lab=p1e}
C {lab_pin.sym} 20 290 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l59 lab=n1b}
C {lab_pin.sym} 20 260 0 1 {name=l60 lab=vss}
T {p_e driver, 0.3 pF load} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M_early1_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 0 1 {name=l63 lab=p1e}
C {lab_pin.sym} 280 230 0 1 {name=l64 lab=vddd}
C {lab_pin.sym} 240 260 0 0 {name=l65 lab=n1b}
C {lab_pin.sym} 280 260 0 1 {name=l66 lab=vddd}
T {p_e driver, 0.3 pF load} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M_buf1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 540 290 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l71 lab=n1b}
C {lab_pin.sym} 540 260 0 1 {name=l72 lab=vss}
T {drives the late-fall RC and p_eb} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M_buf1_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 290 0 1 {name=l75 lab=n1}
C {lab_pin.sym} 800 230 0 1 {name=l76 lab=vddd}
C {lab_pin.sym} 760 260 0 0 {name=l77 lab=n1b}
C {lab_pin.sym} 800 260 0 1 {name=l78 lab=vddd}
T {drives the late-fall RC and p_eb} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M_early1_comp_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l81 lab=p1eb}
C {lab_pin.sym} 1060 290 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l83 lab=n1}
C {lab_pin.sym} 1060 260 0 1 {name=l84 lab=vss}
T {p_eb driver, 0.3 pF load} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M_early1_comp_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 290 0 1 {name=l87 lab=p1eb}
C {lab_pin.sym} 1320 230 0 1 {name=l88 lab=vddd}
C {lab_pin.sym} 1280 260 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 1320 260 0 1 {name=l90 lab=vddd}
T {p_eb driver, 0.3 pF load} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=R_late1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 230 0 1 {name=l93 lab=n1}
C {lab_pin.sym} 1560 290 0 1 {name=l94 lab=late1_rc}
T {late-fall delay, about 1 ns with the capacitor} 1500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 260 0 0 {name=C_late1
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l97 lab=late1_rc}
C {lab_pin.sym} 1820 290 0 1 {name=l98 lab=vss}
T {late-fall delay capacitor} 1760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_late1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l101 lab=late1b}
C {lab_pin.sym} 20 550 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l103 lab=late1_rc}
C {lab_pin.sym} 20 520 0 1 {name=l104 lab=vss}
T {late-fall receiver} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M_late1_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l107 lab=late1b}
C {lab_pin.sym} 280 490 0 1 {name=l108 lab=vddd}
C {lab_pin.sym} 240 520 0 0 {name=l109 lab=late1_rc}
C {lab_pin.sym} 280 520 0 1 {name=l110 lab=vddd}
T {late-fall receiver} 200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M_main1_na
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l113 lab=p1i}
C {lab_pin.sym} 540 550 0 1 {name=l114 lab=main1_mid}
C {lab_pin.sym} 500 520 0 0 {name=l115 lab=n1b}
C {lab_pin.sym} 540 520 0 1 {name=l116 lab=vss}
T {main phase: early phase or its delayed copy, so only the fall is late} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M_main1_nb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l119 lab=main1_mid}
C {lab_pin.sym} 800 550 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 760 520 0 0 {name=l121 lab=late1b}
C {lab_pin.sym} 800 520 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=M_main1_pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 550 0 1 {name=l124 lab=p1i}
C {lab_pin.sym} 1060 490 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 1020 520 0 0 {name=l126 lab=n1b}
C {lab_pin.sym} 1060 520 0 1 {name=l127 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=M_main1_pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 550 0 1 {name=l129 lab=p1i}
C {lab_pin.sym} 1320 490 0 1 {name=l130 lab=vddd}
C {lab_pin.sym} 1280 520 0 0 {name=l131 lab=late1b}
C {lab_pin.sym} 1320 520 0 1 {name=l132 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M_main1_a_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 490 0 1 {name=l134 lab=p1_a}
C {lab_pin.sym} 1580 550 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1540 520 0 0 {name=l136 lab=p1i}
C {lab_pin.sym} 1580 520 0 1 {name=l137 lab=vss}
T {main phase predriver} 1500 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=M_main1_a_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 550 0 1 {name=l140 lab=p1_a}
C {lab_pin.sym} 1840 490 0 1 {name=l141 lab=vddd}
C {lab_pin.sym} 1800 520 0 0 {name=l142 lab=p1i}
C {lab_pin.sym} 1840 520 0 1 {name=l143 lab=vddd}
T {main phase predriver} 1760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_main1_b_n
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l146 lab=p1}
C {lab_pin.sym} 20 810 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l148 lab=p1_a}
C {lab_pin.sym} 20 780 0 1 {name=l149 lab=vss}
T {main phase driver, 1.5 pF load} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=M_main1_b_p
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 810 0 1 {name=l152 lab=p1}
C {lab_pin.sym} 280 750 0 1 {name=l153 lab=vddd}
C {lab_pin.sym} 240 780 0 0 {name=l154 lab=p1_a}
C {lab_pin.sym} 280 780 0 1 {name=l155 lab=vddd}
T {main phase driver, 1.5 pF load} 200 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M_comp1_a_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l158 lab=p1b_a}
C {lab_pin.sym} 540 810 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l160 lab=p1i}
C {lab_pin.sym} 540 780 0 1 {name=l161 lab=vss}
T {complement chain} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=M_comp1_a_p
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 810 0 1 {name=l164 lab=p1b_a}
C {lab_pin.sym} 800 750 0 1 {name=l165 lab=vddd}
C {lab_pin.sym} 760 780 0 0 {name=l166 lab=p1i}
C {lab_pin.sym} 800 780 0 1 {name=l167 lab=vddd}
T {complement chain} 720 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M_comp1_b_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l170 lab=p1b_b}
C {lab_pin.sym} 1060 810 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l172 lab=p1b_a}
C {lab_pin.sym} 1060 780 0 1 {name=l173 lab=vss}
T {complement chain} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=M_comp1_b_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 810 0 1 {name=l176 lab=p1b_b}
C {lab_pin.sym} 1320 750 0 1 {name=l177 lab=vddd}
C {lab_pin.sym} 1280 780 0 0 {name=l178 lab=p1b_a}
C {lab_pin.sym} 1320 780 0 1 {name=l179 lab=vddd}
T {complement chain} 1240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=M_comp1_c_n
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 750 0 1 {name=l182 lab=p1b}
C {lab_pin.sym} 1580 810 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1540 780 0 0 {name=l184 lab=p1b_b}
C {lab_pin.sym} 1580 780 0 1 {name=l185 lab=vss}
T {complement driver, 1.5 pF load} 1500 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 780 0 0 {name=M_comp1_c_p
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 810 0 1 {name=l188 lab=p1b}
C {lab_pin.sym} 1840 750 0 1 {name=l189 lab=vddd}
C {lab_pin.sym} 1800 780 0 0 {name=l190 lab=p1b_b}
C {lab_pin.sym} 1840 780 0 1 {name=l191 lab=vddd}
T {complement driver, 1.5 pF load} 1760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R_fb1
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1010 0 1 {name=l194 lab=p1i}
C {lab_pin.sym} 0 1070 0 1 {name=l195 lab=fb1_rc}
T {non-overlap delay resistor, fed before the driver so that driver delay cancels} -60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=M_cfb1_n
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1010 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 280 1070 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 240 1040 0 0 {name=l200 lab=fb1_rc}
C {lab_pin.sym} 280 1040 0 1 {name=l201 lab=vss}
T {MOS gate capacitor: free of the MIM corner, which moves with the resistor} 200 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1040 0 0 {name=M_cfb1_p
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1070 0 1 {name=l204 lab=vddd}
C {lab_pin.sym} 540 1010 0 1 {name=l205 lab=vddd}
C {lab_pin.sym} 500 1040 0 0 {name=l206 lab=fb1_rc}
C {lab_pin.sym} 540 1040 0 1 {name=l207 lab=vddd}
T {PMOS half keeps the capacitance flat near mid-supply} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=M_free1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1010 0 1 {name=l210 lab=free1}
C {lab_pin.sym} 800 1070 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 760 1040 0 0 {name=l212 lab=fb1_rc}
C {lab_pin.sym} 800 1040 0 1 {name=l213 lab=vss}
T {feedback receiver} 720 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=M_free1_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1070 0 1 {name=l216 lab=free1}
C {lab_pin.sym} 1060 1010 0 1 {name=l217 lab=vddd}
C {lab_pin.sym} 1020 1040 0 0 {name=l218 lab=fb1_rc}
C {lab_pin.sym} 1060 1040 0 1 {name=l219 lab=vddd}
T {feedback receiver} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1040 0 0 {name=M_gate2_na
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1010 0 1 {name=l222 lab=n2b}
C {lab_pin.sym} 1320 1070 0 1 {name=l223 lab=gate2_mid}
C {lab_pin.sym} 1280 1040 0 0 {name=l224 lab=ckb}
C {lab_pin.sym} 1320 1040 0 1 {name=l225 lab=vss}
T {phase 2 starts once the clock allows it and phase 1 is gone} 1240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=M_gate2_nb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1010 0 1 {name=l228 lab=gate2_mid}
C {lab_pin.sym} 1580 1070 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1540 1040 0 0 {name=l230 lab=free1}
C {lab_pin.sym} 1580 1040 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=M_gate2_pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1070 0 1 {name=l233 lab=n2b}
C {lab_pin.sym} 1840 1010 0 1 {name=l234 lab=vddd}
C {lab_pin.sym} 1800 1040 0 0 {name=l235 lab=ckb}
C {lab_pin.sym} 1840 1040 0 1 {name=l236 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M_gate2_pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 1 {name=l238 lab=n2b}
C {lab_pin.sym} 20 1270 0 1 {name=l239 lab=vddd}
C {lab_pin.sym} -20 1300 0 0 {name=l240 lab=free1}
C {lab_pin.sym} 20 1300 0 1 {name=l241 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=M_early2_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1270 0 1 {name=l243 lab=p2e}
C {lab_pin.sym} 280 1330 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 240 1300 0 0 {name=l245 lab=n2b}
C {lab_pin.sym} 280 1300 0 1 {name=l246 lab=vss}
T {p_e driver, 0.3 pF load} 200 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 0 {name=M_early2_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1330 0 1 {name=l249 lab=p2e}
C {lab_pin.sym} 540 1270 0 1 {name=l250 lab=vddd}
C {lab_pin.sym} 500 1300 0 0 {name=l251 lab=n2b}
C {lab_pin.sym} 540 1300 0 1 {name=l252 lab=vddd}
T {p_e driver, 0.3 pF load} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1300 0 0 {name=M_buf2_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1270 0 1 {name=l255 lab=n2}
C {lab_pin.sym} 800 1330 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 760 1300 0 0 {name=l257 lab=n2b}
C {lab_pin.sym} 800 1300 0 1 {name=l258 lab=vss}
T {drives the late-fall RC and p_eb} 720 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=M_buf2_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1330 0 1 {name=l261 lab=n2}
C {lab_pin.sym} 1060 1270 0 1 {name=l262 lab=vddd}
C {lab_pin.sym} 1020 1300 0 0 {name=l263 lab=n2b}
C {lab_pin.sym} 1060 1300 0 1 {name=l264 lab=vddd}
T {drives the late-fall RC and p_eb} 980 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=M_early2_comp_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1270 0 1 {name=l267 lab=p2eb}
C {lab_pin.sym} 1320 1330 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l269 lab=n2}
C {lab_pin.sym} 1320 1300 0 1 {name=l270 lab=vss}
T {p_eb driver, 0.3 pF load} 1240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1300 0 0 {name=M_early2_comp_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1330 0 1 {name=l273 lab=p2eb}
C {lab_pin.sym} 1580 1270 0 1 {name=l274 lab=vddd}
C {lab_pin.sym} 1540 1300 0 0 {name=l275 lab=n2}
C {lab_pin.sym} 1580 1300 0 1 {name=l276 lab=vddd}
T {p_eb driver, 0.3 pF load} 1500 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1300 0 0 {name=R_late2
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1270 0 1 {name=l279 lab=n2}
C {lab_pin.sym} 1820 1330 0 1 {name=l280 lab=late2_rc}
T {late-fall delay, about 1 ns with the capacitor} 1760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C_late2
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l283 lab=late2_rc}
C {lab_pin.sym} 0 1590 0 1 {name=l284 lab=vss}
T {late-fall delay capacitor} -60 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=M_late2_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1530 0 1 {name=l287 lab=late2b}
C {lab_pin.sym} 280 1590 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 240 1560 0 0 {name=l289 lab=late2_rc}
C {lab_pin.sym} 280 1560 0 1 {name=l290 lab=vss}
T {late-fall receiver} 200 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=M_late2_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1590 0 1 {name=l293 lab=late2b}
C {lab_pin.sym} 540 1530 0 1 {name=l294 lab=vddd}
C {lab_pin.sym} 500 1560 0 0 {name=l295 lab=late2_rc}
C {lab_pin.sym} 540 1560 0 1 {name=l296 lab=vddd}
T {late-fall receiver} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1560 0 0 {name=M_main2_na
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1530 0 1 {name=l299 lab=p2i}
C {lab_pin.sym} 800 1590 0 1 {name=l300 lab=main2_mid}
C {lab_pin.sym} 760 1560 0 0 {name=l301 lab=n2b}
C {lab_pin.sym} 800 1560 0 1 {name=l302 lab=vss}
T {main phase: early phase or its delayed copy, so only the fall is late} 720 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=M_main2_nb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1530 0 1 {name=l305 lab=main2_mid}
C {lab_pin.sym} 1060 1590 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 1020 1560 0 0 {name=l307 lab=late2b}
C {lab_pin.sym} 1060 1560 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1560 0 0 {name=M_main2_pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1590 0 1 {name=l310 lab=p2i}
C {lab_pin.sym} 1320 1530 0 1 {name=l311 lab=vddd}
C {lab_pin.sym} 1280 1560 0 0 {name=l312 lab=n2b}
C {lab_pin.sym} 1320 1560 0 1 {name=l313 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1560 0 0 {name=M_main2_pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1590 0 1 {name=l315 lab=p2i}
C {lab_pin.sym} 1580 1530 0 1 {name=l316 lab=vddd}
C {lab_pin.sym} 1540 1560 0 0 {name=l317 lab=late2b}
C {lab_pin.sym} 1580 1560 0 1 {name=l318 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1560 0 0 {name=M_main2_a_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1530 0 1 {name=l320 lab=p2_a}
C {lab_pin.sym} 1840 1590 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1800 1560 0 0 {name=l322 lab=p2i}
C {lab_pin.sym} 1840 1560 0 1 {name=l323 lab=vss}
T {main phase predriver} 1760 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M_main2_a_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1850 0 1 {name=l326 lab=p2_a}
C {lab_pin.sym} 20 1790 0 1 {name=l327 lab=vddd}
C {lab_pin.sym} -20 1820 0 0 {name=l328 lab=p2i}
C {lab_pin.sym} 20 1820 0 1 {name=l329 lab=vddd}
T {main phase predriver} -60 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1820 0 0 {name=M_main2_b_n
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1790 0 1 {name=l332 lab=p2}
C {lab_pin.sym} 280 1850 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 240 1820 0 0 {name=l334 lab=p2_a}
C {lab_pin.sym} 280 1820 0 1 {name=l335 lab=vss}
T {main phase driver, 1.5 pF load} 200 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1820 0 0 {name=M_main2_b_p
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1850 0 1 {name=l338 lab=p2}
C {lab_pin.sym} 540 1790 0 1 {name=l339 lab=vddd}
C {lab_pin.sym} 500 1820 0 0 {name=l340 lab=p2_a}
C {lab_pin.sym} 540 1820 0 1 {name=l341 lab=vddd}
T {main phase driver, 1.5 pF load} 460 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1820 0 0 {name=M_comp2_a_n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1790 0 1 {name=l344 lab=p2b_a}
C {lab_pin.sym} 800 1850 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 760 1820 0 0 {name=l346 lab=p2i}
C {lab_pin.sym} 800 1820 0 1 {name=l347 lab=vss}
T {complement chain} 720 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=M_comp2_a_p
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1850 0 1 {name=l350 lab=p2b_a}
C {lab_pin.sym} 1060 1790 0 1 {name=l351 lab=vddd}
C {lab_pin.sym} 1020 1820 0 0 {name=l352 lab=p2i}
C {lab_pin.sym} 1060 1820 0 1 {name=l353 lab=vddd}
T {complement chain} 980 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1820 0 0 {name=M_comp2_b_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1790 0 1 {name=l356 lab=p2b_b}
C {lab_pin.sym} 1320 1850 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 1280 1820 0 0 {name=l358 lab=p2b_a}
C {lab_pin.sym} 1320 1820 0 1 {name=l359 lab=vss}
T {complement chain} 1240 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1820 0 0 {name=M_comp2_b_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1850 0 1 {name=l362 lab=p2b_b}
C {lab_pin.sym} 1580 1790 0 1 {name=l363 lab=vddd}
C {lab_pin.sym} 1540 1820 0 0 {name=l364 lab=p2b_a}
C {lab_pin.sym} 1580 1820 0 1 {name=l365 lab=vddd}
T {complement chain} 1500 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1820 0 0 {name=M_comp2_c_n
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1790 0 1 {name=l368 lab=p2b}
C {lab_pin.sym} 1840 1850 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 1800 1820 0 0 {name=l370 lab=p2b_b}
C {lab_pin.sym} 1840 1820 0 1 {name=l371 lab=vss}
T {complement driver, 1.5 pF load} 1760 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M_comp2_c_p
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2110 0 1 {name=l374 lab=p2b}
C {lab_pin.sym} 20 2050 0 1 {name=l375 lab=vddd}
C {lab_pin.sym} -20 2080 0 0 {name=l376 lab=p2b_b}
C {lab_pin.sym} 20 2080 0 1 {name=l377 lab=vddd}
T {complement driver, 1.5 pF load} -60 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 2080 0 0 {name=R_fb2
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 2050 0 1 {name=l380 lab=p2i}
C {lab_pin.sym} 260 2110 0 1 {name=l381 lab=fb2_rc}
T {non-overlap delay resistor, fed before the driver so that driver delay cancels} 200 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=M_cfb2_n
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2050 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 540 2110 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 500 2080 0 0 {name=l386 lab=fb2_rc}
C {lab_pin.sym} 540 2080 0 1 {name=l387 lab=vss}
T {MOS gate capacitor: free of the MIM corner, which moves with the resistor} 460 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2080 0 0 {name=M_cfb2_p
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2110 0 1 {name=l390 lab=vddd}
C {lab_pin.sym} 800 2050 0 1 {name=l391 lab=vddd}
C {lab_pin.sym} 760 2080 0 0 {name=l392 lab=fb2_rc}
C {lab_pin.sym} 800 2080 0 1 {name=l393 lab=vddd}
T {PMOS half keeps the capacitance flat near mid-supply} 720 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=M_free2_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2050 0 1 {name=l396 lab=free2}
C {lab_pin.sym} 1060 2110 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1020 2080 0 0 {name=l398 lab=fb2_rc}
C {lab_pin.sym} 1060 2080 0 1 {name=l399 lab=vss}
T {feedback receiver} 980 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2080 0 0 {name=M_free2_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2110 0 1 {name=l402 lab=free2}
C {lab_pin.sym} 1320 2050 0 1 {name=l403 lab=vddd}
C {lab_pin.sym} 1280 2080 0 0 {name=l404 lab=fb2_rc}
C {lab_pin.sym} 1320 2080 0 1 {name=l405 lab=vddd}
T {feedback receiver} 1240 2125 0 0 0.2 0.2 {}
C {capa.sym} -60 2400 0 0 {name=Cwire_ckb
m=1
value=1f}
C {lab_pin.sym} -60 2370 0 1 {name=l406 lab=ckb}
C {lab_pin.sym} -60 2430 0 1 {name=l407 lab=vss}
C {capa.sym} 200 2400 0 0 {name=Cwire_ck
m=1
value=1f}
C {lab_pin.sym} 200 2370 0 1 {name=l408 lab=ck}
C {lab_pin.sym} 200 2430 0 1 {name=l409 lab=vss}
C {capa.sym} 460 2400 0 0 {name=Cwire_n1b
m=1
value=1f}
C {lab_pin.sym} 460 2370 0 1 {name=l410 lab=n1b}
C {lab_pin.sym} 460 2430 0 1 {name=l411 lab=vss}
C {capa.sym} 720 2400 0 0 {name=Cwire_n2b
m=1
value=1f}
C {lab_pin.sym} 720 2370 0 1 {name=l412 lab=n2b}
C {lab_pin.sym} 720 2430 0 1 {name=l413 lab=vss}
C {capa.sym} 980 2400 0 0 {name=Cwire_n1
m=1
value=1f}
C {lab_pin.sym} 980 2370 0 1 {name=l414 lab=n1}
C {lab_pin.sym} 980 2430 0 1 {name=l415 lab=vss}
C {capa.sym} 1240 2400 0 0 {name=Cwire_n2
m=1
value=1f}
C {lab_pin.sym} 1240 2370 0 1 {name=l416 lab=n2}
C {lab_pin.sym} 1240 2430 0 1 {name=l417 lab=vss}
C {capa.sym} 1500 2400 0 0 {name=Cwire_gate1_mid
m=1
value=1f}
C {lab_pin.sym} 1500 2370 0 1 {name=l418 lab=gate1_mid}
C {lab_pin.sym} 1500 2430 0 1 {name=l419 lab=vss}
C {capa.sym} 1760 2400 0 0 {name=Cwire_gate2_mid
m=1
value=1f}
C {lab_pin.sym} 1760 2370 0 1 {name=l420 lab=gate2_mid}
C {lab_pin.sym} 1760 2430 0 1 {name=l421 lab=vss}
C {capa.sym} 2020 2400 0 0 {name=Cwire_main1_mid
m=1
value=1f}
C {lab_pin.sym} 2020 2370 0 1 {name=l422 lab=main1_mid}
C {lab_pin.sym} 2020 2430 0 1 {name=l423 lab=vss}
C {capa.sym} 2280 2400 0 0 {name=Cwire_main2_mid
m=1
value=1f}
C {lab_pin.sym} 2280 2370 0 1 {name=l424 lab=main2_mid}
C {lab_pin.sym} 2280 2430 0 1 {name=l425 lab=vss}
C {capa.sym} 2540 2400 0 0 {name=Cwire_late1b
m=1
value=1f}
C {lab_pin.sym} 2540 2370 0 1 {name=l426 lab=late1b}
C {lab_pin.sym} 2540 2430 0 1 {name=l427 lab=vss}
C {capa.sym} 2800 2400 0 0 {name=Cwire_late2b
m=1
value=1f}
C {lab_pin.sym} 2800 2370 0 1 {name=l428 lab=late2b}
C {lab_pin.sym} 2800 2430 0 1 {name=l429 lab=vss}
C {capa.sym} 3060 2400 0 0 {name=Cwire_p1i
m=1
value=1f}
C {lab_pin.sym} 3060 2370 0 1 {name=l430 lab=p1i}
C {lab_pin.sym} 3060 2430 0 1 {name=l431 lab=vss}
C {capa.sym} 3320 2400 0 0 {name=Cwire_p2i
m=1
value=1f}
C {lab_pin.sym} 3320 2370 0 1 {name=l432 lab=p2i}
C {lab_pin.sym} 3320 2430 0 1 {name=l433 lab=vss}
C {capa.sym} 3580 2400 0 0 {name=Cwire_p1_a
m=1
value=1f}
C {lab_pin.sym} 3580 2370 0 1 {name=l434 lab=p1_a}
C {lab_pin.sym} 3580 2430 0 1 {name=l435 lab=vss}
C {capa.sym} 3840 2400 0 0 {name=Cwire_p2_a
m=1
value=1f}
C {lab_pin.sym} 3840 2370 0 1 {name=l436 lab=p2_a}
C {lab_pin.sym} 3840 2430 0 1 {name=l437 lab=vss}
C {capa.sym} 4100 2400 0 0 {name=Cwire_p1b_a
m=1
value=1f}
C {lab_pin.sym} 4100 2370 0 1 {name=l438 lab=p1b_a}
C {lab_pin.sym} 4100 2430 0 1 {name=l439 lab=vss}
C {capa.sym} 4360 2400 0 0 {name=Cwire_p2b_a
m=1
value=1f}
C {lab_pin.sym} 4360 2370 0 1 {name=l440 lab=p2b_a}
C {lab_pin.sym} 4360 2430 0 1 {name=l441 lab=vss}
C {capa.sym} 4620 2400 0 0 {name=Cwire_p1b_b
m=1
value=1f}
C {lab_pin.sym} 4620 2370 0 1 {name=l442 lab=p1b_b}
C {lab_pin.sym} 4620 2430 0 1 {name=l443 lab=vss}
C {capa.sym} 4880 2400 0 0 {name=Cwire_p2b_b
m=1
value=1f}
C {lab_pin.sym} 4880 2370 0 1 {name=l444 lab=p2b_b}
C {lab_pin.sym} 4880 2430 0 1 {name=l445 lab=vss}
C {capa.sym} 5140 2400 0 0 {name=Cwire_free1
m=1
value=1f}
C {lab_pin.sym} 5140 2370 0 1 {name=l446 lab=free1}
C {lab_pin.sym} 5140 2430 0 1 {name=l447 lab=vss}
C {capa.sym} 5400 2400 0 0 {name=Cwire_free2
m=1
value=1f}
C {lab_pin.sym} 5400 2370 0 1 {name=l448 lab=free2}
C {lab_pin.sym} 5400 2430 0 1 {name=l449 lab=vss}
T {estimated wiring of the inner nets, 1 fF each} -120 2445 0 0 0.2 0.2 {}
