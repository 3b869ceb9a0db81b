* Loop gain and output common mode of the shared OTAs

* Stages 1 to 6 are wired around OTAs A, B and C as in the converter, each OTA loaded by
* the stages and comparators that read its output. Every source has a DC value for the AC
* runs and a waveform for the clocked run that follows them.
*
* AC: the phases are held static, first with p2 high (stages 1, 3 and 5 amplify), then
* with p1 high (stages 2, 4 and 6). The three loops are independent in either state, so
* one set of four runs (differential and common mode, voltage and current injection)
* measures all three. The loop is broken between the OTA output (outp, outn) and the
* node that feeds the feedback capacitors and the CMFB (fbp, fbn) by a 0 V source, with
* a 0 A source into fbp and fbn. The return ratio follows Middlebrook's double
* injection, T = (Tv Ti - 1) / (Tv + Ti + 2), which is exact for a single loop.
* The Cf of an even stage sits on its OTA output in both phases and that stage samples
* the same node, so the whole even stage hangs on the fb side of the break. On the
* output side its Cf would feed the summing node around the break.
*
* Feedback and CMFB capacitors are open at DC, so the AC runs need DC paths of their own:
* - a 1 GH inductor from each output to vcm holds the output common mode where the CMFB
*   holds it in operation; it carries only the small current mismatch of the output stage;
* - the summing-node switches of the amplifying stages get a gate voltage from a 30 nA
*   replica that leaves them just conducting, under 1 Mohm to vcmi, so that each summing
*   node rests at vcmi and not where gate and junction leakage would put it.
* Both act below 1 MHz, far under every crossover, and neither does anything in the
* clocked run: the inductors start with no current and can't change it in 1 us.
*
* Clocked run: 10 cycles from a supply ramp with every capacitor discharged. The DACs
* hold mid in each amplifying phase, and a 5 mV differential input grows to 320 mV at
* the OTA C output. It gives the output common mode that the CMFB reaches.
*
* The input switches of stage 1 are plain transmission gates here, because a
* bootstrapped switch has no charge on its capacitor when its phase is held static.
*
* Every sub-ADC and flash comparator that reads an OTA output in the converter is here as
* the comparator cell, on the reference ladder, strobed by p1eb or p2eb as in the converter.
* In each AC state a comparator is either in reset (strobe low), where its state is unique,
* or latched. A latch held at its operating point can settle on its metastable solution,
* so for the AC runs bench-only 100 ohm resistors from the latch nodes to the rails hold the
* latched ones at the decision that a zero residue gives (q low for the upper comparators and
* the middle flash one, high for the lower ones). The resistors carry no current in that
* state and are 1e12 ohm in the reset state and in the clocked run. The deck checks the q
* outputs of the latched comparators in each state, because a misspelt latch node would
* leave its resistors on a node of their own and the latch metastable.

.param vi=1 ii=0 dm=1 cm=0 odd=1 wk={vdd} force=1
.param rodd={100+1e12*(1-force*odd)} reven={100+1e12*(1-force*(1-odd))}
.param p1dc={(1-odd)*vdd} p1edc={(1-odd)*vdd+odd*wk} p2dc={odd*vdd} p2edc={odd*vdd+(1-odd)*wk}

* supplies, references, bias and input
vvdda vdda 0 dc {vdd} pwl(0 0 20n {vdd})
vvddd vddd 0 dc {vdd} pwl(0 0 20n {vdd})
vvss vss 0 0
vlo lo 0 0
vrefp_src vrefp_src 0 dc 0.8 pwl(0 0 20n 0.8)
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 dc 0.4 pwl(0 0 20n 0.4)
rrefn vrefn_src vrefn 10
vcm_src vcm_src 0 dc 0.6 pwl(0 0 20n 0.6)
rcm vcm_src vcm 10
vcmi_src vcmi_src 0 dc 0.3 pwl(0 0 20n 0.3)
rcmi vcmi_src vcmi 10
iibias vdda ibias dc 10u pwl(0 0 20n 10u)
ribias vdda ibias 1meg
xbias ibias nbias_a nbias_b nbias_c vdda vss bias
vinp_src vinp_src 0 dc 0.6 pwl(0 0 20n 0.6025)
rinp vinp_src vinp 50
vinn_src vinn_src 0 dc 0.6 pwl(0 0 20n 0.5975)
rinn vinn_src vinn 50

* gate voltage that leaves a summing-node switch just conducting
iweak vdda weak 30n
xweak weak weak vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1

* phases: 47.8 ns high, about 2 ns apart; the early phases fall 1 ns before their phase
vp1 p1_src 0 dc {p1dc} pulse(0 {vdd} 1n 100p 100p 47.8n 100n)
rp1 p1_src p1 50
vp1b p1b_src 0 dc {vdd-p1dc} pulse({vdd} 0 1n 100p 100p 47.8n 100n)
rp1b p1b_src p1b 50
vp1e p1e_src 0 dc {p1edc} pulse(0 {vdd} 1n 100p 100p 46.8n 100n)
rp1e p1e_src p1e 50
vp1eb p1eb_src 0 dc {vdd-p1dc} pulse({vdd} 0 1n 100p 100p 46.8n 100n)
rp1eb p1eb_src p1eb 50
vp2 p2_src 0 dc {p2dc} pulse(0 {vdd} 51n 100p 100p 47.8n 100n)
rp2 p2_src p2 50
vp2b p2b_src 0 dc {vdd-p2dc} pulse({vdd} 0 51n 100p 100p 47.8n 100n)
rp2b p2b_src p2b 50
vp2e p2e_src 0 dc {p2edc} pulse(0 {vdd} 51n 100p 100p 46.8n 100n)
rp2e p2e_src p2e 50
vp2eb p2eb_src 0 dc {vdd-p2dc} pulse({vdd} 0 51n 100p 100p 46.8n 100n)
rp2eb p2eb_src p2eb 50

* ---------------------------------------------------------------------------
* Stages 1 and 2 around OTA A (core_a), trim code 8
xma_sp vinp p1 cs1p vss sg13_lv_nmos w=10u l=0.13u ng=3
xmb_sp vinp p1b cs1p vdda sg13_lv_pmos w=20u l=0.13u ng=3
xma_fp vinp p1 cf1p vss sg13_lv_nmos w=10u l=0.13u ng=3
xmb_fp vinp p1b cf1p vdda sg13_lv_pmos w=20u l=0.13u ng=3
xma_sn vinn p1 cs1n vss sg13_lv_nmos w=10u l=0.13u ng=3
xmb_sn vinn p1b cs1n vdda sg13_lv_pmos w=20u l=0.13u ng=3
xma_fn vinn p1 cf1n vss sg13_lv_nmos w=10u l=0.13u ng=3
xmb_fn vinn p1b cf1n vdda sg13_lv_pmos w=20u l=0.13u ng=3
xdac1 cs1p cs1n lo p2 lo vrefp vrefn vcm vddd vss dac1
xcore cs1p cs1n cf1p cf1n sum2p sum2n outap outan fbap fban
+ p1 p1b p1e p1eb p2 p2b lo lo lo vddd vcmi vcm nbias_a vdda vss core_a
xstage2 fbap fban sum2p sum2n p2 p2b p2e p2eb lo p1 lo
+ vrefp vrefn vcm vcmi vddd vss stage_even scale=1
vbrkap outap fbap dc 0 ac {vi*0.5}
vbrkan outan fban dc 0 ac {vi*0.5*(cm-dm)}
iinjap 0 fbap dc 0 ac {ii*0.5}
iinjan 0 fban dc 0 ac {ii*0.5*(cm-dm)}
lpinap outap vcm 1g
lpinan outan vcm 1g

* sub-ADCs 2 (reset in p2) and 3 (reset in p1)
xsub2h outap outan r650 r550 p2eb q2h q2hb vddd vss comparator scale=1
xsub2l outap outan r550 r650 p2eb q2l q2lb vddd vss comparator scale=1
xsub3h outap outan r650 r550 p1eb q3h q3hb vddd vss comparator scale=1
xsub3l outap outan r550 r650 p1eb q3l q3lb vddd vss comparator scale=1
rhold2ha xsub2h.outa vddd {reven}
rhold2hb xsub2h.outb vss {reven}
rhold2la xsub2l.outa vss {reven}
rhold2lb xsub2l.outb vddd {reven}
rhold3ha xsub3h.outa vddd {rodd}
rhold3hb xsub3h.outb vss {rodd}
rhold3la xsub3l.outa vss {rodd}
rhold3lb xsub3l.outb vddd {rodd}

* Stages 3 and 4 around OTA B
xstage3 outap outan sum3p sum3n cf3p cf3n p1 p1b p1e p1eb lo p2 lo
+ vrefp vrefn vcm vcmi vddd vss stage scale=0.6
xstage4 fbbp fbbn sum4p sum4n p2 p2b p2e p2eb lo p1 lo
+ vrefp vrefn vcm vcmi vddd vss stage_even scale=0.6
xotab sum3p sum3n cf3p cf3n sum4p sum4n outbp outbn fbbp fbbn
+ p1 p1b p2 p2b vcm nbias_b vdda vss ota scale=0.5
vbrkbp outbp fbbp dc 0 ac {vi*0.5}
vbrkbn outbn fbbn dc 0 ac {vi*0.5*(cm-dm)}
iinjbp 0 fbbp dc 0 ac {ii*0.5}
iinjbn 0 fbbn dc 0 ac {ii*0.5*(cm-dm)}
lpinbp outbp vcm 1g
lpinbn outbn vcm 1g

* sub-ADCs 4 and 5
xsub4h outbp outbn r650 r550 p2eb q4h q4hb vddd vss comparator scale=1
xsub4l outbp outbn r550 r650 p2eb q4l q4lb vddd vss comparator scale=1
xsub5h outbp outbn r650 r550 p1eb q5h q5hb vddd vss comparator scale=1
xsub5l outbp outbn r550 r650 p1eb q5l q5lb vddd vss comparator scale=1
rhold4ha xsub4h.outa vddd {reven}
rhold4hb xsub4h.outb vss {reven}
rhold4la xsub4l.outa vss {reven}
rhold4lb xsub4l.outb vddd {reven}
rhold5ha xsub5h.outa vddd {rodd}
rhold5hb xsub5h.outb vss {rodd}
rhold5la xsub5l.outa vss {rodd}
rhold5lb xsub5l.outb vddd {rodd}

* Stages 5 and 6 around OTA C; the flash reads its output
xstage5 outbp outbn sum5p sum5n cf5p cf5n p1 p1b p1e p1eb lo p2 lo
+ vrefp vrefn vcm vcmi vddd vss stage scale=0.4
xstage6 fbcp fbcn sum6p sum6n p2 p2b p2e p2eb lo p1 lo
+ vrefp vrefn vcm vcmi vddd vss stage_even scale=0.4
xotac sum5p sum5n cf5p cf5n sum6p sum6n outcp outcn fbcp fbcn
+ p1 p1b p2 p2b vcm nbias_c vdda vss ota scale=0.25
vbrkcp outcp fbcp dc 0 ac {vi*0.5}
vbrkcn outcn fbcn dc 0 ac {vi*0.5*(cm-dm)}
iinjcp 0 fbcp dc 0 ac {ii*0.5}
iinjcn 0 fbcn dc 0 ac {ii*0.5*(cm-dm)}
lpincp outcp vcm 1g
lpincn outcn vcm 1g

* sub-ADC 6 and the flash
xsub6h outcp outcn r650 r550 p2eb q6h q6hb vddd vss comparator scale=1
xsub6l outcp outcn r550 r650 p2eb q6l q6lb vddd vss comparator scale=1
xflash2 outcp outcn r700 r500 p1eb f2 f2b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8
xflash1 outcp outcn r600 r600 p1eb f1 f1b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8
xflash0 outcp outcn r500 r700 p1eb f0 f0b vddd vss comparator scale=16 pair_length=2u load_length=130u latch_scale=8
rhold6ha xsub6h.outa vddd {reven}
rhold6hb xsub6h.outb vss {reven}
rhold6la xsub6l.outa vss {reven}
rhold6lb xsub6l.outb vddd {reven}
rhold_f2a xflash2.outa vddd {rodd}
rhold_f2b xflash2.outb vss {rodd}
rhold_f1a xflash1.outa vddd {rodd}
rhold_f1b xflash1.outb vss {rodd}
rhold_f0a xflash0.outa vss {rodd}
rhold_f0b xflash0.outb vddd {rodd}

* reference ladder of the comparators
xladder vrefp vrefn r500 r550 r600 r650 r700 vss refladder

.control
set num_threads=1
save outap outan fbap fban vbrkap#branch vbrkan#branch outbp outbn fbbp fbbn vbrkbp#branch vbrkbn#branch outcp outcn fbcp fbcn vbrkcp#branch vbrkcn#branch xcore.inp xcore.inn weak vcm
save q2h q2l q3h q3l q4h q4l q5h q5l q6h q6l f2 f1 f0 vddd

* gate level of the weak summing-node switches at this corner, from an operating point with them fully on
op
let wk = v(weak)
alterparam wk = $&wk

* latched comparators with p2 high: sub-ADCs 3 and 5 and the flash
let held_err = abs(v(q3h)) + abs(v(q5h)) + abs(v(f2)) + abs(v(f1))
let held_err = held_err + abs(v(vddd) - v(q3l)) + abs(v(vddd) - v(q5l)) + abs(v(vddd) - v(f0))
echo "latch_error_p2_v = $&held_err"
if held_err > 0.05
  echo "a latched comparator is not at its held decision with p2 high"
  quit 1
end

* p2 high: stages 1, 3 and 5 amplify
alterparam odd = 1
alterparam dm = 1
alterparam cm = 0
alterparam vi = 1
alterparam ii = 0
reset
ac dec 40 100 3g
alterparam dm = 1
alterparam cm = 0
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 100 3g
alterparam dm = 0
alterparam cm = 1
alterparam vi = 1
alterparam ii = 0
reset
ac dec 40 100 3g
alterparam dm = 0
alterparam cm = 1
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 100 3g
setplot ac1
let tv_dm_a1 = -(outap - outan) / (fbap - fban)
setplot ac2
let ix = vbrkap#branch - vbrkan#branch
let ti = -ix / (ix + 1)
let t = (ac1.tv_dm_a1 * ti - 1) / (ac1.tv_dm_a1 + ti + 2)
let tdb_dm_a1 = db(t)
let tph_dm_a1 = 180 / pi * cph(t)
meas ac fc_dm_a1 when tdb_dm_a1=0 fall=1
meas ac ph_dm_a1 find tph_dm_a1 at=fc_dm_a1
set wr_singlescale
set wr_vecnames
wrdata loop_a1.txt tdb_dm_a1 tph_dm_a1
let pm_dm_a1 = 180 + ph_dm_a1 - 360 * floor((ph_dm_a1 + 180) / 360)
let ugf_dm_a1 = fc_dm_a1 / 1e6
setplot const
let pm_dm_a1 = ac2.pm_dm_a1
let ugf_dm_a1 = ac2.ugf_dm_a1
setplot ac1
let tv_dm_b3 = -(outbp - outbn) / (fbbp - fbbn)
setplot ac2
let ix = vbrkbp#branch - vbrkbn#branch
let ti = -ix / (ix + 1)
let t = (ac1.tv_dm_b3 * ti - 1) / (ac1.tv_dm_b3 + ti + 2)
let tdb_dm_b3 = db(t)
let tph_dm_b3 = 180 / pi * cph(t)
meas ac fc_dm_b3 when tdb_dm_b3=0 fall=1
meas ac ph_dm_b3 find tph_dm_b3 at=fc_dm_b3
let pm_dm_b3 = 180 + ph_dm_b3 - 360 * floor((ph_dm_b3 + 180) / 360)
let ugf_dm_b3 = fc_dm_b3 / 1e6
setplot const
let pm_dm_b3 = ac2.pm_dm_b3
let ugf_dm_b3 = ac2.ugf_dm_b3
setplot ac1
let tv_dm_c5 = -(outcp - outcn) / (fbcp - fbcn)
setplot ac2
let ix = vbrkcp#branch - vbrkcn#branch
let ti = -ix / (ix + 1)
let t = (ac1.tv_dm_c5 * ti - 1) / (ac1.tv_dm_c5 + ti + 2)
let tdb_dm_c5 = db(t)
let tph_dm_c5 = 180 / pi * cph(t)
meas ac fc_dm_c5 when tdb_dm_c5=0 fall=1
meas ac ph_dm_c5 find tph_dm_c5 at=fc_dm_c5
let pm_dm_c5 = 180 + ph_dm_c5 - 360 * floor((ph_dm_c5 + 180) / 360)
let ugf_dm_c5 = fc_dm_c5 / 1e6
setplot const
let pm_dm_c5 = ac2.pm_dm_c5
let ugf_dm_c5 = ac2.ugf_dm_c5

setplot ac3
let tv_cm_a1 = -(outap + outan) / (fbap + fban)
setplot ac4
let ix = vbrkap#branch + vbrkan#branch
let ti = -ix / (ix + 1)
let t = (ac3.tv_cm_a1 * ti - 1) / (ac3.tv_cm_a1 + ti + 2)
let tdb_cm_a1 = db(t)
let tph_cm_a1 = 180 / pi * cph(t)
meas ac fc_cm_a1 when tdb_cm_a1=0 fall=1
meas ac ph_cm_a1 find tph_cm_a1 at=fc_cm_a1
let pm_cm_a1 = 180 + ph_cm_a1 - 360 * floor((ph_cm_a1 + 180) / 360)
let ugf_cm_a1 = fc_cm_a1 / 1e6
setplot const
let pm_cm_a1 = ac4.pm_cm_a1
let ugf_cm_a1 = ac4.ugf_cm_a1
setplot ac3
let tv_cm_b3 = -(outbp + outbn) / (fbbp + fbbn)
setplot ac4
let ix = vbrkbp#branch + vbrkbn#branch
let ti = -ix / (ix + 1)
let t = (ac3.tv_cm_b3 * ti - 1) / (ac3.tv_cm_b3 + ti + 2)
let tdb_cm_b3 = db(t)
let tph_cm_b3 = 180 / pi * cph(t)
meas ac fc_cm_b3 when tdb_cm_b3=0 fall=1
meas ac ph_cm_b3 find tph_cm_b3 at=fc_cm_b3
let pm_cm_b3 = 180 + ph_cm_b3 - 360 * floor((ph_cm_b3 + 180) / 360)
let ugf_cm_b3 = fc_cm_b3 / 1e6
setplot const
let pm_cm_b3 = ac4.pm_cm_b3
let ugf_cm_b3 = ac4.ugf_cm_b3
setplot ac3
let tv_cm_c5 = -(outcp + outcn) / (fbcp + fbcn)
setplot ac4
let ix = vbrkcp#branch + vbrkcn#branch
let ti = -ix / (ix + 1)
let t = (ac3.tv_cm_c5 * ti - 1) / (ac3.tv_cm_c5 + ti + 2)
let tdb_cm_c5 = db(t)
let tph_cm_c5 = 180 / pi * cph(t)
meas ac fc_cm_c5 when tdb_cm_c5=0 fall=1
meas ac ph_cm_c5 find tph_cm_c5 at=fc_cm_c5
let pm_cm_c5 = 180 + ph_cm_c5 - 360 * floor((ph_cm_c5 + 180) / 360)
let ugf_cm_c5 = fc_cm_c5 / 1e6
setplot const
let pm_cm_c5 = ac4.pm_cm_c5
let ugf_cm_c5 = ac4.ugf_cm_c5

* open-loop gain of OTA A at 100 Hz, from its own input
setplot ac1
let gain = db((outap - outan) / (xcore.inp - xcore.inn))
setplot const
let dc_gain_a = ac1.gain[0]

* p1 high: stages 2, 4 and 6 amplify
alterparam odd = 0
alterparam dm = 1
alterparam cm = 0
alterparam vi = 1
alterparam ii = 0
reset

* latched comparators with p1 high: sub-ADCs 2, 4 and 6
op
let held_err = abs(v(q2h)) + abs(v(q4h)) + abs(v(q6h))
let held_err = held_err + abs(v(vddd) - v(q2l)) + abs(v(vddd) - v(q4l)) + abs(v(vddd) - v(q6l))
echo "latch_error_p1_v = $&held_err"
if held_err > 0.05
  echo "a latched comparator is not at its held decision with p1 high"
  quit 1
end
ac dec 40 100 3g
alterparam dm = 1
alterparam cm = 0
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 100 3g
alterparam dm = 0
alterparam cm = 1
alterparam vi = 1
alterparam ii = 0
reset
ac dec 40 100 3g
alterparam dm = 0
alterparam cm = 1
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 100 3g
setplot ac5
let tv_dm_a2 = -(outap - outan) / (fbap - fban)
setplot ac6
let ix = vbrkap#branch - vbrkan#branch
let ti = -ix / (ix + 1)
let t = (ac5.tv_dm_a2 * ti - 1) / (ac5.tv_dm_a2 + ti + 2)
let tdb_dm_a2 = db(t)
let tph_dm_a2 = 180 / pi * cph(t)
meas ac fc_dm_a2 when tdb_dm_a2=0 fall=1
meas ac ph_dm_a2 find tph_dm_a2 at=fc_dm_a2
set wr_singlescale
set wr_vecnames
wrdata loop_a2.txt tdb_dm_a2 tph_dm_a2
let pm_dm_a2 = 180 + ph_dm_a2 - 360 * floor((ph_dm_a2 + 180) / 360)
let ugf_dm_a2 = fc_dm_a2 / 1e6
setplot const
let pm_dm_a2 = ac6.pm_dm_a2
let ugf_dm_a2 = ac6.ugf_dm_a2
setplot ac5
let tv_dm_b4 = -(outbp - outbn) / (fbbp - fbbn)
setplot ac6
let ix = vbrkbp#branch - vbrkbn#branch
let ti = -ix / (ix + 1)
let t = (ac5.tv_dm_b4 * ti - 1) / (ac5.tv_dm_b4 + ti + 2)
let tdb_dm_b4 = db(t)
let tph_dm_b4 = 180 / pi * cph(t)
meas ac fc_dm_b4 when tdb_dm_b4=0 fall=1
meas ac ph_dm_b4 find tph_dm_b4 at=fc_dm_b4
let pm_dm_b4 = 180 + ph_dm_b4 - 360 * floor((ph_dm_b4 + 180) / 360)
let ugf_dm_b4 = fc_dm_b4 / 1e6
setplot const
let pm_dm_b4 = ac6.pm_dm_b4
let ugf_dm_b4 = ac6.ugf_dm_b4
setplot ac5
let tv_dm_c6 = -(outcp - outcn) / (fbcp - fbcn)
setplot ac6
let ix = vbrkcp#branch - vbrkcn#branch
let ti = -ix / (ix + 1)
let t = (ac5.tv_dm_c6 * ti - 1) / (ac5.tv_dm_c6 + ti + 2)
let tdb_dm_c6 = db(t)
let tph_dm_c6 = 180 / pi * cph(t)
meas ac fc_dm_c6 when tdb_dm_c6=0 fall=1
meas ac ph_dm_c6 find tph_dm_c6 at=fc_dm_c6
let pm_dm_c6 = 180 + ph_dm_c6 - 360 * floor((ph_dm_c6 + 180) / 360)
let ugf_dm_c6 = fc_dm_c6 / 1e6
setplot const
let pm_dm_c6 = ac6.pm_dm_c6
let ugf_dm_c6 = ac6.ugf_dm_c6

setplot ac7
let tv_cm_a2 = -(outap + outan) / (fbap + fban)
setplot ac8
let ix = vbrkap#branch + vbrkan#branch
let ti = -ix / (ix + 1)
let t = (ac7.tv_cm_a2 * ti - 1) / (ac7.tv_cm_a2 + ti + 2)
let tdb_cm_a2 = db(t)
let tph_cm_a2 = 180 / pi * cph(t)
meas ac fc_cm_a2 when tdb_cm_a2=0 fall=1
meas ac ph_cm_a2 find tph_cm_a2 at=fc_cm_a2
let pm_cm_a2 = 180 + ph_cm_a2 - 360 * floor((ph_cm_a2 + 180) / 360)
let ugf_cm_a2 = fc_cm_a2 / 1e6
setplot const
let pm_cm_a2 = ac8.pm_cm_a2
let ugf_cm_a2 = ac8.ugf_cm_a2
setplot ac7
let tv_cm_b4 = -(outbp + outbn) / (fbbp + fbbn)
setplot ac8
let ix = vbrkbp#branch + vbrkbn#branch
let ti = -ix / (ix + 1)
let t = (ac7.tv_cm_b4 * ti - 1) / (ac7.tv_cm_b4 + ti + 2)
let tdb_cm_b4 = db(t)
let tph_cm_b4 = 180 / pi * cph(t)
meas ac fc_cm_b4 when tdb_cm_b4=0 fall=1
meas ac ph_cm_b4 find tph_cm_b4 at=fc_cm_b4
let pm_cm_b4 = 180 + ph_cm_b4 - 360 * floor((ph_cm_b4 + 180) / 360)
let ugf_cm_b4 = fc_cm_b4 / 1e6
setplot const
let pm_cm_b4 = ac8.pm_cm_b4
let ugf_cm_b4 = ac8.ugf_cm_b4
setplot ac7
let tv_cm_c6 = -(outcp + outcn) / (fbcp + fbcn)
setplot ac8
let ix = vbrkcp#branch + vbrkcn#branch
let ti = -ix / (ix + 1)
let t = (ac7.tv_cm_c6 * ti - 1) / (ac7.tv_cm_c6 + ti + 2)
let tdb_cm_c6 = db(t)
let tph_cm_c6 = 180 / pi * cph(t)
meas ac fc_cm_c6 when tdb_cm_c6=0 fall=1
meas ac ph_cm_c6 find tph_cm_c6 at=fc_cm_c6
let pm_cm_c6 = 180 + ph_cm_c6 - 360 * floor((ph_cm_c6 + 180) / 360)
let ugf_cm_c6 = fc_cm_c6 / 1e6
setplot const
let pm_cm_c6 = ac8.pm_cm_c6
let ugf_cm_c6 = ac8.ugf_cm_c6

* open-loop gain of OTA A at 100 Hz in the stage-2 configuration
setplot ac5
let gain2 = db((outap - outan) / (xcore.inp - xcore.inn))
setplot const
let dc_gain_a2 = ac5.gain2[0]

* figures
setplot const
let pm_b = min(pm_dm_b3, pm_dm_b4)
let pm_c = min(pm_dm_c5, pm_dm_c6)
let pm_cm = min(min(min(pm_cm_a1, pm_cm_a2), min(pm_cm_b3, pm_cm_b4)), min(pm_cm_c5, pm_cm_c6))
echo "loop a1: differential $&ugf_dm_a1 MHz $&pm_dm_a1 deg, common mode $&ugf_cm_a1 MHz $&pm_cm_a1 deg"
echo "loop a2: differential $&ugf_dm_a2 MHz $&pm_dm_a2 deg, common mode $&ugf_cm_a2 MHz $&pm_cm_a2 deg"
echo "loop b3: differential $&ugf_dm_b3 MHz $&pm_dm_b3 deg, common mode $&ugf_cm_b3 MHz $&pm_cm_b3 deg"
echo "loop b4: differential $&ugf_dm_b4 MHz $&pm_dm_b4 deg, common mode $&ugf_cm_b4 MHz $&pm_cm_b4 deg"
echo "loop c5: differential $&ugf_dm_c5 MHz $&pm_dm_c5 deg, common mode $&ugf_cm_c5 MHz $&pm_cm_c5 deg"
echo "loop c6: differential $&ugf_dm_c6 MHz $&pm_dm_c6 deg, common mode $&ugf_cm_c6 MHz $&pm_cm_c6 deg"
echo "pm_a_stage1_deg = $&pm_dm_a1"
echo "pm_a_stage2_deg = $&pm_dm_a2"
echo "pm_b_deg = $&pm_b"
echo "pm_c_deg = $&pm_c"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_beta_a_mhz = $&ugf_dm_a1"
echo "dc_gain_a_db = $&dc_gain_a"
echo "dc_gain_a_stage2_db = $&dc_gain_a2"

* clocked run: output common mode at the end of each phase of the tenth cycle
alterparam force = 0
reset
tran 0.1n 1u 0 0.5n
meas tran vop_a_p1 avg outap from=940n to=948n
meas tran von_a_p1 avg outan from=940n to=948n
meas tran vcm_a_p1 avg vcm from=940n to=948n
meas tran vop_a_p2 avg outap from=990n to=998n
meas tran von_a_p2 avg outan from=990n to=998n
meas tran vcm_a_p2 avg vcm from=990n to=998n
meas tran vop_b_p1 avg outbp from=940n to=948n
meas tran von_b_p1 avg outbn from=940n to=948n
meas tran vcm_b_p1 avg vcm from=940n to=948n
meas tran vop_b_p2 avg outbp from=990n to=998n
meas tran von_b_p2 avg outbn from=990n to=998n
meas tran vcm_b_p2 avg vcm from=990n to=998n
meas tran vop_c_p1 avg outcp from=940n to=948n
meas tran von_c_p1 avg outcn from=940n to=948n
meas tran vcm_c_p1 avg vcm from=940n to=948n
meas tran vop_c_p2 avg outcp from=990n to=998n
meas tran von_c_p2 avg outcn from=990n to=998n
meas tran vcm_c_p2 avg vcm from=990n to=998n
set cmfb_fail = 0
let vocm_a_stage1 = (vop_a_p2 + von_a_p2) / 2
echo "vocm_a_stage1_v = $&vocm_a_stage1"
if abs(vocm_a_stage1 - vcm_a_p2) > 0.02
  echo "output common mode of OTA A at the end of p2 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
let vocm_a_stage2 = (vop_a_p1 + von_a_p1) / 2
echo "vocm_a_stage2_v = $&vocm_a_stage2"
if abs(vocm_a_stage2 - vcm_a_p1) > 0.02
  echo "output common mode of OTA A at the end of p1 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
let vocm_b_stage3 = (vop_b_p2 + von_b_p2) / 2
echo "vocm_b_stage3_v = $&vocm_b_stage3"
if abs(vocm_b_stage3 - vcm_b_p2) > 0.02
  echo "output common mode of OTA B at the end of p2 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
let vocm_b_stage4 = (vop_b_p1 + von_b_p1) / 2
echo "vocm_b_stage4_v = $&vocm_b_stage4"
if abs(vocm_b_stage4 - vcm_b_p1) > 0.02
  echo "output common mode of OTA B at the end of p1 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
let vocm_c_stage5 = (vop_c_p2 + von_c_p2) / 2
echo "vocm_c_stage5_v = $&vocm_c_stage5"
if abs(vocm_c_stage5 - vcm_c_p2) > 0.02
  echo "output common mode of OTA C at the end of p2 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
let vocm_c_stage6 = (vop_c_p1 + von_c_p1) / 2
echo "vocm_c_stage6_v = $&vocm_c_stage6"
if abs(vocm_c_stage6 - vcm_c_p1) > 0.02
  echo "output common mode of OTA C at the end of p1 is more than 20 mV from vcm"
  set cmfb_fail = 1
end
if $cmfb_fail = 1
  quit 1
end
* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
