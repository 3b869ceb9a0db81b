* stage-1 residue settling, loaded by stage 2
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

* Clock with the high phase of cycle 12 removed, so the p2 of cycle 11 lasts 150 ns
vclk clk_mid 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
vhold clk_src clk_mid pulse(0 {-vdd} 1.2u 100p 100p 49.9n 100n 1)
rclk clk_src clk 50

* Input alternates between the ends of the range each cycle, so every
* stage-1 residue follows a stage-2 residue of the other sign
vinp vinp_src 0 pulse(0.405 0.795 102n 1n 1n 99n 200n)
rinp vinp_src vinp 50
vinn vinn_src 0 pulse(0.795 0.405 102n 1n 1n 99n 200n)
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
save v(outp) v(outn) v(xdut.p2) v(xdut.p2e) v(vdda)
tran 0.05n 1.35u uic
let half = v(vdda)[length(v(vdda)) - 1] / 2
let residue = v(outp) - v(outn)
meas tran p2_rise when v(xdut.p2)=$&half rise=1 td=1.14u
meas tran p2e_fall when v(xdut.p2e)=$&half fall=1 td=1.25u
let at40 = p2_rise + 40n
let atend = p2e_fall - 0.2n
meas tran v40 find residue at=$&at40
meas tran vfinal find residue at=$&atend
let error = 100 * abs(v40 - vfinal) / abs(vfinal)
let p2_ns = (p2e_fall - p2_rise) * 1e9
echo "residue_final_v = $&vfinal"
echo "long_p2_ns = $&p2_ns"
echo "error_pct = $&error"
.endc
.end
