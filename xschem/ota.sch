v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1 scale=1"
}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=sum1p}
C {iopin.sym} -600 30 0 0 {name=p2 lab=sum1n}
C {iopin.sym} -600 60 0 0 {name=p3 lab=cf1p}
C {iopin.sym} -600 90 0 0 {name=p4 lab=cf1n}
C {iopin.sym} -600 120 0 0 {name=p5 lab=sum2p}
C {iopin.sym} -600 150 0 0 {name=p6 lab=sum2n}
C {opin.sym} -600 180 0 0 {name=p7 lab=outp}
C {opin.sym} -600 210 0 0 {name=p8 lab=outn}
C {iopin.sym} -600 240 0 0 {name=p9 lab=fbp}
C {iopin.sym} -600 270 0 0 {name=p10 lab=fbn}
C {ipin.sym} -600 300 0 0 {name=p11 lab=p1}
C {ipin.sym} -600 330 0 0 {name=p12 lab=p1b}
C {ipin.sym} -600 360 0 0 {name=p13 lab=p2}
C {ipin.sym} -600 390 0 0 {name=p14 lab=p2b}
C {iopin.sym} -600 420 0 0 {name=p15 lab=vcm}
C {ipin.sym} -600 450 0 0 {name=p16 lab=nbias}
C {iopin.sym} -600 480 0 0 {name=p17 lab=vdda}
C {iopin.sym} -600 510 0 0 {name=p18 lab=vss}
T {Bias: PMOS gate voltage from nbias} -60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M_bias_n
l=0.6u
w=46u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=biasmid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {copy of the bias cell diode at 4 times its width: 40 uA at every scale, so narrow devices never set the ratios} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R_bias
w=2u
l=48u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=biasmid}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vss}
T {copy of the bias cell resistor at 4 times its width} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M_bias_p
l=0.5u
w=12.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vdda}
T {PMOS diode for the tail, the fold sources and the second-stage load; same length as the load} 460 45 0 0 0.2 0.2 {}
T {First stage: PMOS pair folded into NMOS cascodes} -60 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M_tail
l=0.5u
w='64u*scale'
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vdda}
T {tail about 200 uA at scale 1: differential slew about 200 V/us with Cc} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M_in_p
l=0.3u
w='90u*scale'
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 0 1 {name=l15 lab=foldp}
C {lab_pin.sym} 240 200 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 280 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l18 lab=tail}
T {input pair for vcmi = 0.3 V, bulk on its source: the tail keeps about 100 mV beyond saturation at ss_cold} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M_in_n
l=0.3u
w='90u*scale'
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 1 {name=l19 lab=foldn}
C {lab_pin.sym} 500 200 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 540 200 0 1 {name=l22 lab=tail}
T {input pair, matched to M_in_p} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M_sink_pa
l=0.75u
w='15u*scale'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 1 {name=l23 lab=foldp}
C {lab_pin.sym} 760 200 0 0 {name=l24 lab=xp}
C {lab_pin.sym} 800 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l26 lab=vss}
T {fold sink, half gated by each first-stage output: common-mode diode, no differential load} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M_sink_pb
l=0.75u
w='15u*scale'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 1 {name=l27 lab=foldp}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=xn}
C {lab_pin.sym} 1060 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l30 lab=vss}
T {fold sink half, gate on the other side} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M_sink_na
l=0.75u
w='15u*scale'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l31 lab=foldn}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 1320 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l34 lab=vss}
T {fold sink, as M_sink_pa} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=M_sink_nb
l=0.75u
w='15u*scale'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 170 0 1 {name=l35 lab=foldn}
C {lab_pin.sym} 1540 200 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l38 lab=vss}
T {fold sink half, gate on the other side} 1500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=M_casc_p
l=0.6u
w='144u*scale'
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 170 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 1800 200 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1840 230 0 1 {name=l41 lab=foldp}
C {lab_pin.sym} 1840 200 0 1 {name=l42 lab=vss}
T {cascode on nbias: holds the fold sinks near 0.25 V at every corner; wide, so its saturation voltage is low, and 0.6 um for output resistance} 1760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M_casc_n
l=0.6u
w='144u*scale'
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l43 lab=xn}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l45 lab=foldn}
C {lab_pin.sym} 20 400 0 1 {name=l46 lab=vss}
T {cascode, as M_casc_p} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M_src_p
l=4u
w='260u*scale'
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 430 0 1 {name=l47 lab=xp}
C {lab_pin.sym} 240 400 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 280 370 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 280 400 0 1 {name=l50 lab=vdda}
T {fold source 125 uA, 4 um long: about 390 kohm for first-stage gain} 200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M_src_n
l=4u
w='260u*scale'
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 430 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 500 400 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 540 400 0 1 {name=l54 lab=vdda}
T {fold source, as M_src_p} 460 445 0 0 0.2 0.2 {}
T {Second stage and Miller compensation} -60 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M_out_p
l=0.75u
w='32.4u*scale'
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=xp}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=vss}
T {second stage 285 uA, same length and density as the sinks so it mirrors them; 0.75 um for output resistance} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M_out_n
l=0.75u
w='32.4u*scale'
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 570 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 240 600 0 0 {name=l60 lab=xn}
C {lab_pin.sym} 280 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l62 lab=vss}
T {second stage, as M_out_p} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M_load_p
l=0.5u
w='93u*scale'
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 630 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 500 600 0 0 {name=l64 lab=cmc}
C {lab_pin.sym} 540 570 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 540 600 0 1 {name=l66 lab=vdda}
T {second-stage source on the CMFB node; same length as M_bias_p, so its nominal gate voltage is vbp; width centred for the output common mode across corners} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M_load_n
l=0.5u
w='93u*scale'
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 630 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 760 600 0 0 {name=l68 lab=cmc}
C {lab_pin.sym} 800 570 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 800 600 0 1 {name=l70 lab=vdda}
T {second-stage source, as M_load_p} 720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=R_z_p
w=1u
l='6u/scale'
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 570 0 1 {name=l71 lab=xp}
C {lab_pin.sym} 1040 630 0 1 {name=l72 lab=zp}
T {nulling resistor, about 1.7 kohm at scale 1: left-half-plane zero under the second pole} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R_z_n
w=1u
l='6u/scale'
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 570 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 1300 630 0 1 {name=l74 lab=zn}
T {nulling resistor, as R_z_p} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=C_c_p
model=cap_cmim
w='28.23u*sqrt(scale)'
l='28.23u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l75 lab=zp}
C {lab_pin.sym} 1560 630 0 1 {name=l76 lab=outp}
T {Miller 1.2 pF at scale 1} 1500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=C_c_n
model=cap_cmim
w='28.23u*sqrt(scale)'
l='28.23u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l77 lab=zn}
C {lab_pin.sym} 1820 630 0 1 {name=l78 lab=outn}
T {Miller, as C_c_p} 1760 645 0 0 0.2 0.2 {}
T {Switched-capacitor CMFB: in p1 the update capacitors take vcm - vbp, in p2 they sit between the outputs and cmc} -60 740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C_sense_p
model=cap_cmim
w='8.891u*sqrt(scale)'
l='8.891u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l79 lab=cmc}
C {lab_pin.sym} 0 830 0 1 {name=l80 lab=fbp}
T {sense 120 fF: against the load gates on cmc, keeps a common-mode loop with a crossover in the phase without update} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C_sense_n
model=cap_cmim
w='8.891u*sqrt(scale)'
l='8.891u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l81 lab=cmc}
C {lab_pin.sym} 260 830 0 1 {name=l82 lab=fbn}
T {sense, as C_sense_p} 200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=C_step_p
model=cap_cmim
w='16.28u*sqrt(scale)'
l='16.28u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l83 lab=cmb}
C {lab_pin.sym} 520 830 0 1 {name=l84 lab=cmp}
T {update 400 fF, over three times C_sense, so that the CMFB settles within about six cycles} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C_step_n
model=cap_cmim
w='16.28u*sqrt(scale)'
l='16.28u*sqrt(scale)'
m=1
spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l85 lab=cmb}
C {lab_pin.sym} 780 830 0 1 {name=l86 lab=cmn}
T {update, as C_step_p} 720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M_cm_on_p
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 770 0 1 {name=l87 lab=cmp}
C {lab_pin.sym} 1020 800 0 0 {name=l88 lab=p2}
C {lab_pin.sym} 1060 830 0 1 {name=l89 lab=fbp}
C {lab_pin.sym} 1060 800 0 1 {name=l90 lab=vss}
T {update onto output, p2, TG NMOS; sized with M_cm_op_p so the output common mode settles within the 40 ns read at stage 2's plate at ss_cold} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=M_cm_op_p
l=0.13u
w='18u*scale'
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 830 0 1 {name=l91 lab=cmp}
C {lab_pin.sym} 1280 800 0 0 {name=l92 lab=p2b}
C {lab_pin.sym} 1320 770 0 1 {name=l93 lab=fbp}
C {lab_pin.sym} 1320 800 0 1 {name=l94 lab=vdda}
T {update onto output, p2, TG PMOS; a third of this width left a 12 ns common-mode tail at ss_cold, which stage 2's unequal sampling gates turned into 0.4 % of differential error} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=M_cm_on_n
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 770 0 1 {name=l95 lab=cmn}
C {lab_pin.sym} 1540 800 0 0 {name=l96 lab=p2}
C {lab_pin.sym} 1580 830 0 1 {name=l97 lab=fbn}
C {lab_pin.sym} 1580 800 0 1 {name=l98 lab=vss}
T {as M_cm_on_p} 1500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=M_cm_op_n
l=0.13u
w='18u*scale'
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 830 0 1 {name=l99 lab=cmn}
C {lab_pin.sym} 1800 800 0 0 {name=l100 lab=p2b}
C {lab_pin.sym} 1840 770 0 1 {name=l101 lab=fbn}
C {lab_pin.sym} 1840 800 0 1 {name=l102 lab=vdda}
T {as M_cm_op_p} 1760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M_cm_ref_p
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=cmp}
C {lab_pin.sym} -20 1000 0 0 {name=l104 lab=p1b}
C {lab_pin.sym} 20 970 0 1 {name=l105 lab=vcm}
C {lab_pin.sym} 20 1000 0 1 {name=l106 lab=vdda}
T {precharge to vcm in p1: a PMOS alone conducts at 0.6 V} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=M_cm_ref_n
l=0.13u
w='6u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1030 0 1 {name=l107 lab=cmn}
C {lab_pin.sym} 240 1000 0 0 {name=l108 lab=p1b}
C {lab_pin.sym} 280 970 0 1 {name=l109 lab=vcm}
C {lab_pin.sym} 280 1000 0 1 {name=l110 lab=vdda}
T {as M_cm_ref_p} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M_cm_ctl
l=0.5u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 970 0 1 {name=l111 lab=cmb}
C {lab_pin.sym} 500 1000 0 0 {name=l112 lab=p2}
C {lab_pin.sym} 540 1030 0 1 {name=l113 lab=cmc}
C {lab_pin.sym} 540 1000 0 1 {name=l114 lab=vss}
T {shared top plates onto cmc in p2; long NMOS, whose low threshold still conducts at vbp = 0.47 V (ss_cold)} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=M_cm_bias
l=0.5u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 970 0 1 {name=l115 lab=cmb}
C {lab_pin.sym} 760 1000 0 0 {name=l116 lab=p1}
C {lab_pin.sym} 800 1030 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 800 1000 0 1 {name=l118 lab=vss}
T {shared top plates to vbp in p1, the cmc that gives the nominal load current} 720 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=M_cm_hold
l=80u
w='0.6u*scale'
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1030 0 1 {name=l119 lab=cmc}
C {lab_pin.sym} 1020 1000 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1060 970 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 1060 1000 0 1 {name=l122 lab=vdda}
T {pseudo-resistor of several Mohm, against 0.2 Mohm of the update capacitors: holds cmc near vbp when the clock stops} 980 1045 0 0 0.2 0.2 {}
T {Sharing switches: odd stage in p2, even stage in p1; the even Cf stays on the output in both phases} -60 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M_sw_i1p
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=inn}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=p2}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=sum1p}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=vss}
T {odd summing node p to inn; near vcmi, NMOS alone} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M_sw_i1n
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1170 0 1 {name=l127 lab=inp}
C {lab_pin.sym} 240 1200 0 0 {name=l128 lab=p2}
C {lab_pin.sym} 280 1230 0 1 {name=l129 lab=sum1n}
C {lab_pin.sym} 280 1200 0 1 {name=l130 lab=vss}
T {odd summing node n to inp} 200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M_sw_i2p
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1170 0 1 {name=l131 lab=inn}
C {lab_pin.sym} 500 1200 0 0 {name=l132 lab=p1}
C {lab_pin.sym} 540 1230 0 1 {name=l133 lab=sum2p}
C {lab_pin.sym} 540 1200 0 1 {name=l134 lab=vss}
T {even summing node p to inn} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=M_sw_i2n
l=0.13u
w='2u*scale'
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 1 {name=l135 lab=inp}
C {lab_pin.sym} 760 1200 0 0 {name=l136 lab=p1}
C {lab_pin.sym} 800 1230 0 1 {name=l137 lab=sum2n}
C {lab_pin.sym} 800 1200 0 1 {name=l138 lab=vss}
T {even summing node n to inp} 720 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M_sw_o1p_n
l=0.13u
w='8u*scale'
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1170 0 1 {name=l139 lab=cf1p}
C {lab_pin.sym} 1020 1200 0 0 {name=l140 lab=p2}
C {lab_pin.sym} 1060 1230 0 1 {name=l141 lab=fbp}
C {lab_pin.sym} 1060 1200 0 1 {name=l142 lab=vss}
T {odd Cf to output, TG NMOS: in series with Cf} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M_sw_o1p_p
l=0.13u
w='48u*scale'
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1230 0 1 {name=l143 lab=cf1p}
C {lab_pin.sym} 1280 1200 0 0 {name=l144 lab=p2b}
C {lab_pin.sym} 1320 1170 0 1 {name=l145 lab=fbp}
C {lab_pin.sym} 1320 1200 0 1 {name=l146 lab=fbp}
T {odd Cf to output, TG PMOS, well on the output: at 0.6 V and ss_cold only the PMOS conducts} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M_sw_o1n_n
l=0.13u
w='8u*scale'
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1170 0 1 {name=l147 lab=cf1n}
C {lab_pin.sym} 1540 1200 0 0 {name=l148 lab=p2}
C {lab_pin.sym} 1580 1230 0 1 {name=l149 lab=fbn}
C {lab_pin.sym} 1580 1200 0 1 {name=l150 lab=vss}
T {as M_sw_o1p_n} 1500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=M_sw_o1n_p
l=0.13u
w='48u*scale'
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1230 0 1 {name=l151 lab=cf1n}
C {lab_pin.sym} 1800 1200 0 0 {name=l152 lab=p2b}
C {lab_pin.sym} 1840 1170 0 1 {name=l153 lab=fbn}
C {lab_pin.sym} 1840 1200 0 1 {name=l154 lab=fbn}
T {as M_sw_o1p_p} 1760 1245 0 0 0.2 0.2 {}
T {Estimated wire loads} -60 1340 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=Cwire_xp
m=1
value='5f*scale+1f'}
C {lab_pin.sym} 0 1370 0 1 {name=l155 lab=xp}
C {lab_pin.sym} 0 1430 0 1 {name=l156 lab=vss}
T {first-stage output routing} -60 1445 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=Cwire_xn
m=1
value='5f*scale+1f'}
C {lab_pin.sym} 260 1370 0 1 {name=l157 lab=xn}
C {lab_pin.sym} 260 1430 0 1 {name=l158 lab=vss}
T {first-stage output routing} 200 1445 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=Cwire_outp
m=1
value='10f*scale+1f'}
C {lab_pin.sym} 520 1370 0 1 {name=l159 lab=outp}
C {lab_pin.sym} 520 1430 0 1 {name=l160 lab=vss}
T {output routing} 460 1445 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=Cwire_outn
m=1
value='10f*scale+1f'}
C {lab_pin.sym} 780 1370 0 1 {name=l161 lab=outn}
C {lab_pin.sym} 780 1430 0 1 {name=l162 lab=vss}
T {output routing} 720 1445 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=Cwire_cmc
m=1
value='3f*scale+1f'}
C {lab_pin.sym} 1040 1370 0 1 {name=l163 lab=cmc}
C {lab_pin.sym} 1040 1430 0 1 {name=l164 lab=vss}
T {CMFB control routing} 980 1445 0 0 0.2 0.2 {}
