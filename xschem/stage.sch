v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1 scale=1"
}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 90 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=cfp}
C {iopin.sym} -400 150 0 0 {name=p6 lab=cfn}
C {ipin.sym} -400 180 0 0 {name=p7 lab=ps}
C {ipin.sym} -400 210 0 0 {name=p8 lab=psb}
C {ipin.sym} -400 240 0 0 {name=p9 lab=pse}
C {ipin.sym} -400 270 0 0 {name=p10 lab=pseb}
C {ipin.sym} -400 300 0 0 {name=p11 lab=up}
C {ipin.sym} -400 330 0 0 {name=p12 lab=mid}
C {ipin.sym} -400 360 0 0 {name=p13 lab=down}
C {iopin.sym} -400 390 0 0 {name=p14 lab=vrefp}
C {iopin.sym} -400 420 0 0 {name=p15 lab=vrefn}
C {iopin.sym} -400 450 0 0 {name=p16 lab=vcm}
C {iopin.sym} -400 480 0 0 {name=p17 lab=vcmi}
C {iopin.sym} -400 510 0 0 {name=p18 lab=vddd}
C {iopin.sym} -400 540 0 0 {name=p19 lab=vss}
T {Cs = Cf = 250 fF per side at scale 1 (12.86 um square), 150 fF at 0.6, 100 fF at 0.4} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_csp
model=cap_cmim
w='12.86u*sqrt(scale)'
l='12.86u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l21 lab=sump}
C {lab_pin.sym} 0 30 0 1 {name=l22 lab=csbp}
T {Cs p: 250 fF at scale 1} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C_cfp
model=cap_cmim
w='12.86u*sqrt(scale)'
l='12.86u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l25 lab=sump}
C {lab_pin.sym} 260 30 0 1 {name=l26 lab=cfp}
T {Cf p: equal to Cs} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C_csn
model=cap_cmim
w='12.86u*sqrt(scale)'
l='12.86u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l29 lab=sumn}
C {lab_pin.sym} 520 30 0 1 {name=l30 lab=csbn}
T {Cs n: 250 fF at scale 1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C_cfn
model=cap_cmim
w='12.86u*sqrt(scale)'
l='12.86u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l33 lab=sumn}
C {lab_pin.sym} 780 30 0 1 {name=l34 lab=cfn}
T {Cf n: equal to Cs} 720 45 0 0 0.2 0.2 {}
C {capa.sym} 1040 0 0 0 {name=Cwire_sump
m=1
value='4f*scale+2f'}
C {lab_pin.sym} 1040 -30 0 1 {name=l37 lab=sump}
C {lab_pin.sym} 1040 30 0 1 {name=l38 lab=vss}
T {summing node routing} 980 45 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=Cwire_sumn
m=1
value='4f*scale+2f'}
C {lab_pin.sym} 1300 -30 0 1 {name=l41 lab=sumn}
C {lab_pin.sym} 1300 30 0 1 {name=l42 lab=vss}
T {summing node routing} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M_samp_n_sp
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=csbp}
C {lab_pin.sym} 20 290 0 1 {name=l46 lab=inp}
C {lab_pin.sym} -20 260 0 0 {name=l47 lab=ps}
C {lab_pin.sym} 20 260 0 1 {name=l48 lab=vss}
T {sampling TG: 0.85 kohm worst (0.6 V) at tt with the PMOS; tau 0.2 ns on 250 fF} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M_samp_p_sp
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 0 1 {name=l51 lab=csbp}
C {lab_pin.sym} 280 230 0 1 {name=l52 lab=inp}
C {lab_pin.sym} 240 260 0 0 {name=l53 lab=psb}
C {lab_pin.sym} 280 260 0 1 {name=l54 lab=vddd}
T {sampling TG PMOS, twice the NMOS: weaker near mid-rail} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M_samp_n_fp
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l57 lab=cfp}
C {lab_pin.sym} 540 290 0 1 {name=l58 lab=inp}
C {lab_pin.sym} 500 260 0 0 {name=l59 lab=ps}
C {lab_pin.sym} 540 260 0 1 {name=l60 lab=vss}
T {sampling TG: 0.85 kohm worst (0.6 V) at tt with the PMOS; tau 0.2 ns on 250 fF} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M_samp_p_fp
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 290 0 1 {name=l63 lab=cfp}
C {lab_pin.sym} 800 230 0 1 {name=l64 lab=inp}
C {lab_pin.sym} 760 260 0 0 {name=l65 lab=psb}
C {lab_pin.sym} 800 260 0 1 {name=l66 lab=vddd}
T {sampling TG PMOS, twice the NMOS: weaker near mid-rail} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M_samp_n_sn
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l69 lab=csbn}
C {lab_pin.sym} 1060 290 0 1 {name=l70 lab=inn}
C {lab_pin.sym} 1020 260 0 0 {name=l71 lab=ps}
C {lab_pin.sym} 1060 260 0 1 {name=l72 lab=vss}
T {sampling TG: 0.85 kohm worst (0.6 V) at tt with the PMOS; tau 0.2 ns on 250 fF} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M_samp_p_sn
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 290 0 1 {name=l75 lab=csbn}
C {lab_pin.sym} 1320 230 0 1 {name=l76 lab=inn}
C {lab_pin.sym} 1280 260 0 0 {name=l77 lab=psb}
C {lab_pin.sym} 1320 260 0 1 {name=l78 lab=vddd}
T {sampling TG PMOS, twice the NMOS: weaker near mid-rail} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_samp_n_fn
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l81 lab=cfn}
C {lab_pin.sym} 20 550 0 1 {name=l82 lab=inn}
C {lab_pin.sym} -20 520 0 0 {name=l83 lab=ps}
C {lab_pin.sym} 20 520 0 1 {name=l84 lab=vss}
T {sampling TG: 0.85 kohm worst (0.6 V) at tt with the PMOS; tau 0.2 ns on 250 fF} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M_samp_p_fn
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 550 0 1 {name=l87 lab=cfn}
C {lab_pin.sym} 280 490 0 1 {name=l88 lab=inn}
C {lab_pin.sym} 240 520 0 0 {name=l89 lab=psb}
C {lab_pin.sym} 280 520 0 1 {name=l90 lab=vddd}
T {sampling TG PMOS, twice the NMOS: weaker near mid-rail} 200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M_sum_p
l=0.13u
w='4u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l93 lab=sump}
C {lab_pin.sym} 540 550 0 1 {name=l94 lab=vcmi}
C {lab_pin.sym} 500 520 0 0 {name=l95 lab=pse}
C {lab_pin.sym} 540 520 0 1 {name=l96 lab=vss}
T {summing switch to vcmi (0.3 V): 360 ohm at tt, opens first} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M_sum_n
l=0.13u
w='4u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l99 lab=sumn}
C {lab_pin.sym} 800 550 0 1 {name=l100 lab=vcmi}
C {lab_pin.sym} 760 520 0 0 {name=l101 lab=pse}
C {lab_pin.sym} 800 520 0 1 {name=l102 lab=vss}
T {summing switch to vcmi (0.3 V): 360 ohm at tt, opens first} 720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=M_dac_up_p
l=0.13u
w='10u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 550 0 1 {name=l105 lab=csbp}
C {lab_pin.sym} 1060 490 0 1 {name=l106 lab=vrefp}
C {lab_pin.sym} 1020 520 0 0 {name=l107 lab=upb}
C {lab_pin.sym} 1060 520 0 1 {name=l108 lab=vddd}
T {vrefp (0.8 V) PMOS: 470 ohm at tt, tau 0.12 ns with Cs} 980 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M_dac_down_p
l=0.13u
w='4u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 490 0 1 {name=l111 lab=csbp}
C {lab_pin.sym} 1320 550 0 1 {name=l112 lab=vrefn}
C {lab_pin.sym} 1280 520 0 0 {name=l113 lab=down}
C {lab_pin.sym} 1320 520 0 1 {name=l114 lab=vss}
T {vrefn (0.4 V) NMOS: 550 ohm at tt} 1240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_dac_mid_n_p
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l117 lab=csbp}
C {lab_pin.sym} 20 810 0 1 {name=l118 lab=vcm}
C {lab_pin.sym} -20 780 0 0 {name=l119 lab=mid}
C {lab_pin.sym} 20 780 0 1 {name=l120 lab=vss}
T {vcm TG: 0.85 kohm at tt, 1.8 kohm at ss_cold with the PMOS well on vcm} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=M_dac_mid_p_p
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 810 0 1 {name=l123 lab=csbp}
C {lab_pin.sym} 280 750 0 1 {name=l124 lab=vcm}
C {lab_pin.sym} 240 780 0 0 {name=l125 lab=midb}
C {lab_pin.sym} 280 780 0 1 {name=l126 lab=vcm}
T {vcm TG: 0.85 kohm at tt, 1.8 kohm at ss_cold with the PMOS well on vcm} 200 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M_dac_up_n
l=0.13u
w='4u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l129 lab=csbn}
C {lab_pin.sym} 540 810 0 1 {name=l130 lab=vrefn}
C {lab_pin.sym} 500 780 0 0 {name=l131 lab=up}
C {lab_pin.sym} 540 780 0 1 {name=l132 lab=vss}
T {vrefn (0.4 V) NMOS: 550 ohm at tt} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=M_dac_down_n
l=0.13u
w='10u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 810 0 1 {name=l135 lab=csbn}
C {lab_pin.sym} 800 750 0 1 {name=l136 lab=vrefp}
C {lab_pin.sym} 760 780 0 0 {name=l137 lab=downb}
C {lab_pin.sym} 800 780 0 1 {name=l138 lab=vddd}
T {vrefp (0.8 V) PMOS: 470 ohm at tt, tau 0.12 ns with Cs} 720 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=M_dac_mid_n_n
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l141 lab=csbn}
C {lab_pin.sym} 1060 810 0 1 {name=l142 lab=vcm}
C {lab_pin.sym} 1020 780 0 0 {name=l143 lab=mid}
C {lab_pin.sym} 1060 780 0 1 {name=l144 lab=vss}
T {vcm TG: 0.85 kohm at tt, 1.8 kohm at ss_cold with the PMOS well on vcm} 980 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=M_dac_mid_p_n
l=0.13u
w='12u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 810 0 1 {name=l147 lab=csbn}
C {lab_pin.sym} 1320 750 0 1 {name=l148 lab=vcm}
C {lab_pin.sym} 1280 780 0 0 {name=l149 lab=midb}
C {lab_pin.sym} 1320 780 0 1 {name=l150 lab=vcm}
T {vcm TG: 0.85 kohm at tt, 1.8 kohm at ss_cold with the PMOS well on vcm} 1240 825 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cwire_csbp
m=1
value='3f*scale+1f'}
C {lab_pin.sym} 0 1010 0 1 {name=l153 lab=csbp}
C {lab_pin.sym} 0 1070 0 1 {name=l154 lab=vss}
T {Cs bottom plate routing} -60 1085 0 0 0.2 0.2 {}
C {capa.sym} 260 1040 0 0 {name=Cwire_csbn
m=1
value='3f*scale+1f'}
C {lab_pin.sym} 260 1010 0 1 {name=l157 lab=csbn}
C {lab_pin.sym} 260 1070 0 1 {name=l158 lab=vss}
T {Cs bottom plate routing} 200 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=M_inv_up_n
l=0.13u
w='1u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1010 0 1 {name=l161 lab=upb}
C {lab_pin.sym} 540 1070 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l163 lab=up}
C {lab_pin.sym} 540 1040 0 1 {name=l164 lab=vss}
T {local complement: drives up to 24 um of PMOS gate at scale 1} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1040 0 0 {name=M_inv_up_p
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1070 0 1 {name=l167 lab=upb}
C {lab_pin.sym} 800 1010 0 1 {name=l168 lab=vddd}
C {lab_pin.sym} 760 1040 0 0 {name=l169 lab=up}
C {lab_pin.sym} 800 1040 0 1 {name=l170 lab=vddd}
T {local complement: drives up to 24 um of PMOS gate at scale 1} 720 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=M_inv_mid_n
l=0.13u
w='1u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1010 0 1 {name=l173 lab=midb}
C {lab_pin.sym} 1060 1070 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l175 lab=mid}
C {lab_pin.sym} 1060 1040 0 1 {name=l176 lab=vss}
T {local complement: drives up to 24 um of PMOS gate at scale 1} 980 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1040 0 0 {name=M_inv_mid_p
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1070 0 1 {name=l179 lab=midb}
C {lab_pin.sym} 1320 1010 0 1 {name=l180 lab=vddd}
C {lab_pin.sym} 1280 1040 0 0 {name=l181 lab=mid}
C {lab_pin.sym} 1320 1040 0 1 {name=l182 lab=vddd}
T {local complement: drives up to 24 um of PMOS gate at scale 1} 1240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M_inv_down_n
l=0.13u
w='1u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l185 lab=downb}
C {lab_pin.sym} 20 1330 0 1 {name=l186 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l187 lab=down}
C {lab_pin.sym} 20 1300 0 1 {name=l188 lab=vss}
T {local complement: drives up to 24 um of PMOS gate at scale 1} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=M_inv_down_p
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1330 0 1 {name=l191 lab=downb}
C {lab_pin.sym} 280 1270 0 1 {name=l192 lab=vddd}
C {lab_pin.sym} 240 1300 0 0 {name=l193 lab=down}
C {lab_pin.sym} 280 1300 0 1 {name=l194 lab=vddd}
T {local complement: drives up to 24 um of PMOS gate at scale 1} 200 1345 0 0 0.2 0.2 {}
