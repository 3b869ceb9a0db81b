* Loop gain and output common mode of the shared OTAs

* Stages 1 to 6 are wired around OTAs A, B and C as in the converter, each OTA loaded by
* the stage that samples its output. Every source has a DC value for the AC runs and a
* waveform for the clocked run that follows them.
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
* Sub-ADC and flash comparators are estimated capacitors, 3 fF per input per unit of
* comparator scale (an AC run of the comparator in reset gave 1.9 fF), because latches
* make the operating point ambiguous.

.param vi=1 ii=0 dm=1 cm=0 odd=1 wk={vdd}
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
ccompap outap vss 12f
ccompan outan vss 12f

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
ccompbp outbp vss 12f
ccompbn outbn vss 12f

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
ccompcp outcp vss 60f
ccompcn outcn vss 60f

.control
set num_threads=1
save outap outan fbap fban vbrkap#branch vbrkan#branch outbp outbn fbbp fbbn vbrkbp#branch vbrkbn#branch outcp outcn fbcp fbcn vbrkcp#branch vbrkcn#branch xcore.inp xcore.inn weak vcm

* gate level of the weak summing-node switches at this corner, from an operating point with them fully on
op
let wk = v(weak)
alterparam wk = $&wk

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
tran 1n 1u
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
.endc
.end
