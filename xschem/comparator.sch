v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
template="name=x1 scale=1 pair_length=1u load_length=190u latch_scale=1"
}
V {}
S {}
E {}

C {ipin.sym} -800 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p_inn lab=inn}
C {ipin.sym} -800 -320 0 0 {name=p_refp lab=refp}
C {ipin.sym} -800 -280 0 0 {name=p_refn lab=refn}
C {ipin.sym} -800 -240 0 0 {name=p_strobe lab=strobe}
C {opin.sym} -800 -200 0 0 {name=p_q lab=q}
C {opin.sym} -800 -160 0 0 {name=p_qb lab=qb}
C {iopin.sym} -800 -120 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -800 -80 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=M1 l=pair_length w='1.2u*scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 770 0 1 {name=l11 sig_type=std_logic lab=da}
C {lab_pin.sym} -380 830 0 1 {name=l12 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -420 800 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -380 800 0 1 {name=l14 sig_type=std_logic lab=vss}
T {preamp signal pair: scale and pair_length set the area and the offset (Avt 3.9 mV um); the pairs never switch, so they kick nothing back} -310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=M2 l=pair_length w='1.2u*scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l17 sig_type=std_logic lab=da}
C {lab_pin.sym} -180 830 0 1 {name=l18 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -220 800 0 0 {name=l19 sig_type=std_logic lab=refn}
C {lab_pin.sym} -180 800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=pair_length w='1.2u*scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -20 800 0 0 {name=l24 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 800 0 1 {name=l25 sig_type=std_logic lab=vss}
T {preamp threshold pair: same size} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M4 l=pair_length w='1.2u*scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l28 sig_type=std_logic lab=db}
C {lab_pin.sym} 220 830 0 1 {name=l29 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 180 800 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 800 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -100 1000 0 0 {name=R1 w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 970 0 1 {name=l33 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -100 1030 0 1 {name=l34 sig_type=std_logic lab=vss}
T {tail: 39 kohm, 7 uA to 10 uA at tt for every scale} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=R2 w=0.5u l=load_length model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 570 0 1 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -400 630 0 1 {name=l38 sig_type=std_logic lab=da}
T {loads: 99 kohm at the default length, outputs near 0.87 V for the latch pair; the flash shortens them to keep its pair saturated fast, hot and at 1.08 V} -340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R3 w=0.5u l=load_length model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l41 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 200 630 0 1 {name=l42 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 630 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {tail switch} 1090 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6 l=0.4u w='1.5u*latch_scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} 820 430 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 400 0 0 {name=l52 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 400 0 1 {name=l53 sig_type=std_logic lab=vss}
T {latch pair, crossed because da falls for a positive input; its offset is divided by the preamp gain of about 3, so the flash widens every latch device by latch_scale} 890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M7 l=0.4u w='1.5u*latch_scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l56 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 430 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=da}
C {lab_pin.sym} 1220 400 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=0.2u w='0.6u*latch_scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l61 sig_type=std_logic lab=outa}
C {lab_pin.sym} 820 230 0 1 {name=l62 sig_type=std_logic lab=xa}
C {lab_pin.sym} 780 200 0 0 {name=l63 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {latch NMOS} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9 l=0.2u w='0.6u*latch_scale' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l67 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 230 0 1 {name=l68 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 200 0 0 {name=l69 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1220 200 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M10 l=0.2u w='1.2u*latch_scale' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l72 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 30 0 1 {name=l73 sig_type=std_logic lab=outa}
C {lab_pin.sym} 780 0 0 0 {name=l74 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 0 0 1 {name=l75 sig_type=std_logic lab=vddd}
T {latch PMOS: twice the NMOS width, so the outputs dip less before they split; the tail switch and the reset devices keep their size, so the strobe load does not change} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=0.2u w='1.2u*latch_scale' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l78 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 30 0 1 {name=l79 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 0 0 0 {name=l80 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1220 0 0 1 {name=l81 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 30 0 1 {name=l84 sig_type=std_logic lab=outa}
C {lab_pin.sym} 380 0 0 0 {name=l85 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 420 0 0 1 {name=l86 sig_type=std_logic lab=vddd}
T {reset in the low strobe phase; resetting xa and xb too avoids memory of the last decision} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 30 0 1 {name=l90 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1580 0 0 0 {name=l91 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1620 0 0 1 {name=l92 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l94 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 230 0 1 {name=l95 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 200 0 0 {name=l96 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 420 200 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 230 0 1 {name=l100 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 200 0 0 {name=l101 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1620 200 0 1 {name=l102 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l201 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2020 30 0 1 {name=l202 sig_type=std_logic lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l203 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2020 0 0 1 {name=l204 sig_type=std_logic lab=vddd}
T {NAND SR latch set by outa: the weak set PMOS against the 1u stack puts the trip near 0.5 V, below the common-mode dip of the latch} 1980 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l205 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2220 30 0 1 {name=l206 sig_type=std_logic lab=q}
C {lab_pin.sym} 2180 0 0 0 {name=l207 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 0 0 1 {name=l208 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l209 sig_type=std_logic lab=q}
C {lab_pin.sym} 2220 230 0 1 {name=l210 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2180 200 0 0 {name=l211 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 200 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l213 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2220 430 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l215 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2220 400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {outa device at the bottom: its source and drain sit at vss in reset whatever the state, so the latch output load does not depend on the last decision} 2180 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l217 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2820 30 0 1 {name=l218 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2780 0 0 0 {name=l219 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2820 0 0 1 {name=l220 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l221 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 30 0 1 {name=l222 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2980 0 0 0 {name=l223 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 0 0 1 {name=l224 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l225 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 230 0 1 {name=l226 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2980 200 0 0 {name=l227 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 200 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l229 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 3020 430 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 400 0 0 {name=l231 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3020 400 0 1 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 2600 500 0 0 {name=Cwire_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 470 0 1 {name=l166 sig_type=std_logic lab=q}
C {lab_pin.sym} 2600 530 0 1 {name=l167 sig_type=std_logic lab=vss}
C {capa.sym} 2800 500 0 0 {name=Cwire_qb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 470 0 1 {name=l169 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2800 530 0 1 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 3000 500 0 0 {name=Cwire_da m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 470 0 1 {name=l172 sig_type=std_logic lab=da}
C {lab_pin.sym} 3000 530 0 1 {name=l173 sig_type=std_logic lab=vss}
C {capa.sym} 3200 500 0 0 {name=Cwire_db m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 470 0 1 {name=l175 sig_type=std_logic lab=db}
C {lab_pin.sym} 3200 530 0 1 {name=l176 sig_type=std_logic lab=vss}
T {devices on q and qb only hold the state: 0.3u PMOS, and a 1u NMOS like the bottom device} 2780 -160 0 0 0.2 0.2 {}
T {q = 1 when inp - inn > refp - refn} -800 -500 0 0 0.3 0.3 {}
C {capa.sym} 3400 500 0 0 {name=Cwire_outa
m=1
value=2f}
C {lab_pin.sym} 3400 470 0 1 {name=l233 lab=outa}
C {lab_pin.sym} 3400 530 0 1 {name=l234 lab=vss}
C {capa.sym} 3600 500 0 0 {name=Cwire_outb
m=1
value=2f}
C {lab_pin.sym} 3600 470 0 1 {name=l235 lab=outb}
C {lab_pin.sym} 3600 530 0 1 {name=l236 lab=vss}
C {capa.sym} 3800 500 0 0 {name=Cwire_xa
m=1
value=1f}
C {lab_pin.sym} 3800 470 0 1 {name=l237 lab=xa}
C {lab_pin.sym} 3800 530 0 1 {name=l238 lab=vss}
C {capa.sym} 4000 500 0 0 {name=Cwire_xb
m=1
value=1f}
C {lab_pin.sym} 4000 470 0 1 {name=l239 lab=xb}
C {lab_pin.sym} 4000 530 0 1 {name=l240 lab=vss}
C {capa.sym} 4200 500 0 0 {name=Cwire_tail
m=1
value=1f}
C {lab_pin.sym} 4200 470 0 1 {name=l241 lab=tail}
C {lab_pin.sym} 4200 530 0 1 {name=l242 lab=vss}
C {capa.sym} 4400 500 0 0 {name=Cwire_sq
m=1
value=0.5f}
C {lab_pin.sym} 4400 470 0 1 {name=l243 lab=sq}
C {lab_pin.sym} 4400 530 0 1 {name=l244 lab=vss}
C {capa.sym} 4600 500 0 0 {name=Cwire_sqb
m=1
value=0.5f}
C {lab_pin.sym} 4600 470 0 1 {name=l245 lab=sqb}
C {lab_pin.sym} 4600 530 0 1 {name=l246 lab=vss}
C {capa.sym} 4800 500 0 0 {name=Cwire_ptail
m=1
value=2f}
C {lab_pin.sym} 4800 470 0 1 {name=l247 lab=ptail}
C {lab_pin.sym} 4800 530 0 1 {name=l248 lab=vss}
T {estimated wiring of the latch and preamplifier nets; without it these nets have only device capacitance and the solver diverged across decisions} 3340 545 0 0 0.2 0.2 {}
