v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}

C {ipin.sym} -600 -440 0 0 {name=p_qh lab=qh}
C {ipin.sym} -600 -400 0 0 {name=p_qhb lab=qhb}
C {ipin.sym} -600 -360 0 0 {name=p_ql lab=ql}
C {ipin.sym} -600 -320 0 0 {name=p_qlb lab=qlb}
C {ipin.sym} -600 -280 0 0 {name=p_pa lab=pa}
C {ipin.sym} -600 -240 0 0 {name=p_pab lab=pab}
C {opin.sym} -600 -200 0 0 {name=p_up lab=up}
C {opin.sym} -600 -160 0 0 {name=p_mid lab=mid}
C {opin.sym} -600 -120 0 0 {name=p_down lab=down}
C {iopin.sym} -600 -80 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -600 -40 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -370 0 1 {name=l12 sig_type=std_logic lab=npa}
C {lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=pab}
C {lab_pin.sym} 20 -400 0 1 {name=l14 sig_type=std_logic lab=vddd}
T {shared enable: the outputs are one-hot, so one 3u device feeds whichever stack conducts} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l15 sig_type=std_logic lab=npa}
C {lab_pin.sym} 20 -170 0 1 {name=l16 sig_type=std_logic lab=up}
C {lab_pin.sym} -20 -200 0 0 {name=l17 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 20 -200 0 1 {name=l18 sig_type=std_logic lab=vddd}
T {2u in series with M1 for 100 fF of switch gates} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=qhb}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {pull-downs: 0.5u each} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l23 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l25 sig_type=std_logic lab=pab}
C {lab_pin.sym} 220 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l27 sig_type=std_logic lab=npa}
C {lab_pin.sym} 620 -170 0 1 {name=l28 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 580 -200 0 0 {name=l29 sig_type=std_logic lab=qh}
C {lab_pin.sym} 620 -200 0 1 {name=l30 sig_type=std_logic lab=vddd}
T {two devices in series below M1, so 3u each} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 620 30 0 1 {name=l32 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 620 0 0 1 {name=l34 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=qlb}
C {lab_pin.sym} 620 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l39 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l41 sig_type=std_logic lab=qh}
C {lab_pin.sym} 820 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1020 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l47 sig_type=std_logic lab=npa}
C {lab_pin.sym} 1420 -170 0 1 {name=l48 sig_type=std_logic lab=down}
C {lab_pin.sym} 1380 -200 0 0 {name=l49 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1420 -200 0 1 {name=l50 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l51 sig_type=std_logic lab=down}
C {lab_pin.sym} 1420 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l53 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1420 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 sig_type=std_logic lab=down}
C {lab_pin.sym} 1620 30 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l57 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1620 0 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 1900 400 0 0 {name=Cwire_up m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 370 0 1 {name=l300 sig_type=std_logic lab=up}
C {lab_pin.sym} 1900 430 0 1 {name=l301 sig_type=std_logic lab=vss}
C {capa.sym} 2100 400 0 0 {name=Cwire_mid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 370 0 1 {name=l302 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2100 430 0 1 {name=l303 sig_type=std_logic lab=vss}
C {capa.sym} 2300 400 0 0 {name=Cwire_down m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 370 0 1 {name=l304 sig_type=std_logic lab=down}
C {lab_pin.sym} 2300 430 0 1 {name=l305 sig_type=std_logic lab=vss}
T {route to the DAC switches of the stage, about 40 um each} 2500 390 0 0 0.2 0.2 {}
T {up = qh & pa, mid = ql & !qh & pa, down = !ql & pa; only pab drives devices} -600 -540 0 0 0.3 0.3 {}
C {capa.sym} 2500 400 0 0 {name=Cwire_npa
m=1
value=1f}
C {lab_pin.sym} 2500 370 0 1 {name=l306 lab=npa}
C {lab_pin.sym} 2500 430 0 1 {name=l307 lab=vss}
C {capa.sym} 2700 400 0 0 {name=Cwire_nmid
m=1
value=1f}
C {lab_pin.sym} 2700 370 0 1 {name=l308 lab=nmid}
C {lab_pin.sym} 2700 430 0 1 {name=l309 lab=vss}
T {estimated wiring of the stack nodes} 2440 445 0 0 0.2 0.2 {}
