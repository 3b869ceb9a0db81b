* shared OTA memory: stage-1 residue of one input after opposite extremes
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
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
rclk clk_src clk 50

* Ten start-up cycles between the ends of the range, then +50 mV after
* -390 mV, +390 mV, -390 mV, +390 mV and -390 mV in turn
vinp vinp_src 0 pwl(
+ 0n 0.4050 102n 0.4050 103n 0.7950 202n 0.7950 203n 0.4050 302n 0.4050 303n 0.7950
+ 402n 0.7950 403n 0.4050 502n 0.4050 503n 0.7950 602n 0.7950 603n 0.4050 702n 0.4050
+ 703n 0.7950 802n 0.7950 803n 0.4050 902n 0.4050 903n 0.7950 1002n 0.7950 1003n 0.4050
+ 1102n 0.4050 1103n 0.6250 1202n 0.6250 1203n 0.7950 1302n 0.7950 1303n 0.6250
+ 1402n 0.6250 1403n 0.4050 1502n 0.4050 1503n 0.6250 1602n 0.6250 1603n 0.7950
+ 1702n 0.7950 1703n 0.6250 1802n 0.6250 1803n 0.4050 1902n 0.4050 1903n 0.6250)
rinp vinp_src vinp 50
vinn vinn_src 0 pwl(
+ 0n 0.7950 102n 0.7950 103n 0.4050 202n 0.4050 203n 0.7950 302n 0.7950 303n 0.4050
+ 402n 0.4050 403n 0.7950 502n 0.7950 503n 0.4050 602n 0.4050 603n 0.7950 702n 0.7950
+ 703n 0.4050 802n 0.4050 803n 0.7950 902n 0.7950 903n 0.4050 1002n 0.4050 1003n 0.7950
+ 1102n 0.7950 1103n 0.5750 1202n 0.5750 1203n 0.4050 1302n 0.4050 1303n 0.5750
+ 1402n 0.5750 1403n 0.7950 1502n 0.7950 1503n 0.5750 1602n 0.5750 1603n 0.4050
+ 1702n 0.4050 1703n 0.5750 1802n 0.5750 1803n 0.7950 1902n 0.7950 1903n 0.5750)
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
save v(outp) v(outn) v(xdut.p2e) v(vdda)
* Steps of at most 0.2 ns, as the settle deck; 0.1 ns gave the same figures within
* 0.0001 LSB at the four corners (run W, and this deck run on 61cb52f).
tran 0.1n 2.02u 0 0.2n uic
let half = v(vdda)[length(v(vdda)) - 1] / 2
let residue = v(outp) - v(outn)

* Read the residue of cycles 11, 13, 15, 17 and 19 as stage 2 samples it
meas tran end11 when v(xdut.p2e)=$&half fall=1 td=1.19u
meas tran end13 when v(xdut.p2e)=$&half fall=1 td=1.39u
meas tran end15 when v(xdut.p2e)=$&half fall=1 td=1.59u
meas tran end17 when v(xdut.p2e)=$&half fall=1 td=1.79u
meas tran end19 when v(xdut.p2e)=$&half fall=1 td=1.99u
let at11 = end11 - 0.2n
let at13 = end13 - 0.2n
let at15 = end15 - 0.2n
let at17 = end17 - 0.2n
let at19 = end19 - 0.2n
meas tran r11 find residue at=$&at11
meas tran r13 find residue at=$&at13
meas tran r15 find residue at=$&at15
meas tran r17 find residue at=$&at17
meas tran r19 find residue at=$&at19

* One stage-1 LSB is the 0.8 V residue range over the 128 codes of the back end
let lsb = 0.8 / 128
let shift = abs(r13 - r11)
let next = abs(r15 - r13)
if next > shift
  let shift = next
end
let next = abs(r17 - r15)
if next > shift
  let shift = next
end
let next = abs(r19 - r17)
if next > shift
  let shift = next
end
let shift_lsb = shift / lsb
let residue_mv = r15 * 1000
echo "residue_mv = $&residue_mv"
echo "memory_shift_lsb = $&shift_lsb"
* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
