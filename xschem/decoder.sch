v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}

C {ipin.sym} -600 -400 0 0 {name=p_qh lab=qh}
C {ipin.sym} -600 -360 0 0 {name=p_ql lab=ql}
C {ipin.sym} -600 -320 0 0 {name=p_pa lab=pa}
C {opin.sym} -600 -280 0 0 {name=p_up lab=up}
C {opin.sym} -600 -240 0 0 {name=p_mid lab=mid}
C {opin.sym} -600 -200 0 0 {name=p_down lab=down}
C {iopin.sym} -600 -160 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -600 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=pab}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 -200 0 1 {name=l13 sig_type=std_logic lab=vddd}
T {pa inverter: drives the three pab gates} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=pab}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=qhb}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=qh}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vddd}
T {decision inverters: light load} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 20 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l29 sig_type=std_logic lab=qh}
C {lab_pin.sym} 20 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l32 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=qlb}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=ql}
C {lab_pin.sym} 20 600 0 1 {name=l35 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 20 830 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l39 sig_type=std_logic lab=ql}
C {lab_pin.sym} 20 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l42 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 -170 0 1 {name=l43 sig_type=std_logic lab=nup}
C {lab_pin.sym} 580 -200 0 0 {name=l44 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 620 -200 0 1 {name=l45 sig_type=std_logic lab=vddd}
T {NOR2 stacks: 2u each for 100 fF of switch gates; pab next to the output because it arrives last} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l48 sig_type=std_logic lab=nup}
C {lab_pin.sym} 620 30 0 1 {name=l49 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 0 0 0 {name=l50 sig_type=std_logic lab=pab}
C {lab_pin.sym} 620 0 0 1 {name=l51 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 620 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l58 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l60 sig_type=std_logic lab=pab}
C {lab_pin.sym} 820 200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -370 0 1 {name=l64 sig_type=std_logic lab=nmid1}
C {lab_pin.sym} 1180 -400 0 0 {name=l65 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1220 -400 0 1 {name=l66 sig_type=std_logic lab=vddd}
T {NOR3 stack: 3u each} 1290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l69 sig_type=std_logic lab=nmid1}
C {lab_pin.sym} 1220 -170 0 1 {name=l70 sig_type=std_logic lab=nmid2}
C {lab_pin.sym} 1180 -200 0 0 {name=l71 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1220 -200 0 1 {name=l72 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l74 sig_type=std_logic lab=nmid2}
C {lab_pin.sym} 1220 30 0 1 {name=l75 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1180 0 0 0 {name=l76 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1220 0 0 1 {name=l77 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l79 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 230 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l81 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 1220 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l84 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l86 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1420 200 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l89 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1620 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l91 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1620 200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l94 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 -170 0 1 {name=l95 sig_type=std_logic lab=ndown}
C {lab_pin.sym} 1980 -200 0 0 {name=l96 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2020 -200 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l99 sig_type=std_logic lab=ndown}
C {lab_pin.sym} 2020 30 0 1 {name=l100 sig_type=std_logic lab=down}
C {lab_pin.sym} 1980 0 0 0 {name=l101 sig_type=std_logic lab=pab}
C {lab_pin.sym} 2020 0 0 1 {name=l102 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l104 sig_type=std_logic lab=down}
C {lab_pin.sym} 2020 230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l106 sig_type=std_logic lab=ql}
C {lab_pin.sym} 2020 200 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l109 sig_type=std_logic lab=down}
C {lab_pin.sym} 2220 230 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l111 sig_type=std_logic lab=pab}
C {lab_pin.sym} 2220 200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {up = qh & pa, mid = ql & !qh & pa, down = !ql & pa} -600 -500 0 0 0.3 0.3 {}
