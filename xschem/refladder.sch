v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
template="name=x1"
}
V {}
S {}
E {}

C {iopin.sym} -600 -400 0 0 {name=p_vrefp lab=vrefp}
C {iopin.sym} -600 -360 0 0 {name=p_vrefn lab=vrefn}
C {opin.sym} -600 -320 0 0 {name=p_r500 lab=r500}
C {opin.sym} -600 -280 0 0 {name=p_r550 lab=r550}
C {opin.sym} -600 -240 0 0 {name=p_r600 lab=r600}
C {opin.sym} -600 -200 0 0 {name=p_r650 lab=r650}
C {opin.sym} -600 -160 0 0 {name=p_r700 lab=r700}
C {iopin.sym} -600 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l10 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 -370 0 1 {name=l11 sig_type=std_logic lab=r750}
T {unit 2.93 kohm: 8 units draw 17 uA from 0.4 V} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l14 sig_type=std_logic lab=r750}
C {lab_pin.sym} 0 -170 0 1 {name=l15 sig_type=std_logic lab=r700}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l17 sig_type=std_logic lab=r700}
C {lab_pin.sym} 0 30 0 1 {name=l18 sig_type=std_logic lab=r650}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l20 sig_type=std_logic lab=r650}
C {lab_pin.sym} 0 230 0 1 {name=l21 sig_type=std_logic lab=r600}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=r600}
C {lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=r550}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l26 sig_type=std_logic lab=r550}
C {lab_pin.sym} 0 630 0 1 {name=l27 sig_type=std_logic lab=r500}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R7 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l29 sig_type=std_logic lab=r500}
C {lab_pin.sym} 0 830 0 1 {name=l30 sig_type=std_logic lab=r450}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R8 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l32 sig_type=std_logic lab=r450}
C {lab_pin.sym} 0 1030 0 1 {name=l33 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l35 sig_type=std_logic lab=r700}
C {lab_pin.sym} 600 30 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 pF a tap: the slowest ladder mode is about 20 ns, so a kick has decayed a thousandfold by the next decision of the same stage} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l39 sig_type=std_logic lab=r650}
C {lab_pin.sym} 800 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l42 sig_type=std_logic lab=r600}
C {lab_pin.sym} 1000 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l45 sig_type=std_logic lab=r550}
C {lab_pin.sym} 1200 30 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l48 sig_type=std_logic lab=r500}
C {lab_pin.sym} 1400 30 0 1 {name=l49 sig_type=std_logic lab=vss}
