* stage-1 residue settling, as stage 2 samples it
.include $ROOT/spice/numpipetrim.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/benches/stage1.spice

* supplies from a ramp with every capacitor discharged
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vrefp vrefp_src 0 0.8
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.4
rrefn vrefn_src vrefn 10
vcm vcm_src 0 0.6
rcm vcm_src vcm 10
vcmi vcmi_src 0 0.3
rcmi vcmi_src vcmi 10
ibias vdda ibias 10u
rbias vdda ibias 1meg

* Clock with the high phases of cycles 12 and 15 removed, so the p2 of cycles 11 and 14
* lasts 150 ns
vclk clk_mid 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
vhold clk_src clk_mid pulse(0 {-vdd} 1.2u 100p 100p 49.9n 300n 2)
rclk clk_src clk 50

* Stage 2 samples through 6/12 um transmission gates, whose resistance at ss_cold peaks
* at 11.0 kohm with the plate at 0.555 V (2.3 kohm at 0.645 V). Cycles 11 and 14 are read
* with residues of +90 mV and -90 mV, which put first the negative and then the positive
* plate at that level. Each follows the largest stage-2 residue of the other sign (-0.36 V
* and +0.36 V, from inputs at the ends of the range in cycles 10 and 13), so stage 2 also
* starts each plate from the far reference. Cycles 1 to 10 alternate between the ends of
* the range to start the circuit.
vinp vinp_src 0 pwl(
+ 0n 0.4050 102n 0.4050 103n 0.7950 202n 0.7950 203n 0.4050 302n 0.4050 303n 0.7950
+ 402n 0.7950 403n 0.4050 502n 0.4050 503n 0.7950 602n 0.7950 603n 0.4050 702n 0.4050
+ 703n 0.7950 802n 0.7950 803n 0.4050 902n 0.4050 903n 0.7950 1002n 0.7950 1003n 0.4050
+ 1102n 0.4050 1103n 0.6225 1302n 0.6225 1303n 0.7950 1402n 0.7950 1403n 0.5775)
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(
+ 0n 0.7950 102n 0.7950 103n 0.4050 202n 0.4050 203n 0.7950 302n 0.7950 303n 0.4050
+ 402n 0.4050 403n 0.7950 502n 0.7950 503n 0.4050 602n 0.4050 603n 0.7950 702n 0.7950
+ 703n 0.4050 802n 0.4050 803n 0.7950 902n 0.7950 903n 0.4050 1002n 0.4050 1003n 0.7950
+ 1102n 0.7950 1103n 0.5775 1302n 0.5775 1303n 0.4050 1402n 0.4050 1403n 0.6225)
rinn vinn_src vinn 50

* trim code 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3_src 0 {vdd}
rtrim3 trim3_src trim3 1k

xdut vinp vinn clk vrefp vrefn vcm vcmi ibias trim0 trim1 trim2 trim3 outp outn qh ql
+ vdda vddd 0 stage1_fixture

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xdut.xpaira.xstage2.csbp) v(xdut.xpaira.xstage2.csbn)
save v(xdut.p2) v(xdut.p2e) v(vdda)
* Steps of at most 0.2 ns, the spacing that paces the other stage-1 decks across the
* phase edges. The 0.05 ns of the first version took twice the time, and the figures
* at the four corners agreed within 0.00005 % (run W, and this deck run on 61cb52f).
tran 0.05n 1.62u 0 0.2n uic
let half = v(vdda)[length(v(vdda)) - 1] / 2
let residue = v(outp) - v(outn)
let plate = v(xdut.xpaira.xstage2.csbp) - v(xdut.xpaira.xstage2.csbn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt residue plate v(xdut.p2) v(xdut.p2e)

* time marks of the two long phases
meas tran p2_rise_plus when v(xdut.p2)=$&half rise=1 td=1.14u
meas tran p2e_fall_plus when v(xdut.p2e)=$&half fall=1 td=1.25u
meas tran p2_rise_minus when v(xdut.p2)=$&half rise=1 td=1.44u
meas tran p2e_fall_minus when v(xdut.p2e)=$&half fall=1 td=1.55u
let at40_plus = p2_rise_plus + 40n
let atend_plus = p2e_fall_plus - 0.2n
let at40_minus = p2_rise_minus + 40n
let atend_minus = p2e_fall_minus - 0.2n

* plate and OTA output at 40 ns and at the end
meas tran plate40_plus find plate at=$&at40_plus
meas tran platefinal_plus find plate at=$&atend_plus
meas tran plate40_minus find plate at=$&at40_minus
meas tran platefinal_minus find plate at=$&atend_minus
meas tran out40_plus find residue at=$&at40_plus
meas tran outfinal_plus find residue at=$&atend_plus
meas tran out40_minus find residue at=$&at40_minus
meas tran outfinal_minus find residue at=$&atend_minus
meas tran low_plate_plus find v(xdut.xpaira.xstage2.csbn) at=$&atend_plus
meas tran low_plate_minus find v(xdut.xpaira.xstage2.csbp) at=$&atend_minus

* errors of each sign and the worse of the two
let error_plus = 100 * abs(plate40_plus - platefinal_plus) / abs(platefinal_plus)
let error_minus = 100 * abs(plate40_minus - platefinal_minus) / abs(platefinal_minus)
let error = error_plus
if error_minus > error
  let error = error_minus
end
let output_error_plus = 100 * abs(out40_plus - outfinal_plus) / abs(outfinal_plus)
let output_error_minus = 100 * abs(out40_minus - outfinal_minus) / abs(outfinal_minus)
let p2_plus_ns = (p2e_fall_plus - p2_rise_plus) * 1e9
let p2_minus_ns = (p2e_fall_minus - p2_rise_minus) * 1e9
echo "residue_plus_v = $&platefinal_plus"
echo "residue_minus_v = $&platefinal_minus"
echo "low_plate_plus_v = $&low_plate_plus"
echo "low_plate_minus_v = $&low_plate_minus"
echo "long_p2_plus_ns = $&p2_plus_ns"
echo "long_p2_minus_ns = $&p2_minus_ns"
echo "output_error_plus_pct = $&output_error_plus"
echo "output_error_minus_pct = $&output_error_minus"
echo "error_plus_pct = $&error_plus"
echo "error_minus_pct = $&error_minus"
echo "error_pct = $&error"
* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
