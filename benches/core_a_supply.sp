* core_a quiescent supply current, drawn core extracted

* supplies, references and bias
vvdda vdda 0 {vdd}
vvss vss 0 0
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vbias vbias 0 {vdd}
iref vbias nref 10u

* bench copy of the bias cell's reference branch and isolation resistor
xmref nref nref refmid vss sg13_lv_nmos w=11.5u l=0.6u ng=2
xrref refmid vss vss rppd w=0.5u l=48u b=0
xriso nref nbias vss rppd w=0.5u l=38u b=0

* stage 2 amplifying (p1 high), its summing nodes at vcmi, stage-1 plates at vcm
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vsum2p sum2p vcmi 0
vsum2n sum2n vcmi 0
vcs1p cs1p vcm 0
vcs1n cs1n vcm 0
vcf1p cf1p vcm 0
vcf1n cf1n vcm 0

* outputs held near vcm, as the feedback and CMFB hold them in operation
routp outp vcm 10k
routn outn vcm 10k

xdut cs1p cs1n cf1p cf1n sum2p sum2n outp outn outp outn p1 p1b p1e p1eb p2 p2b
+ lo lo lo hi vcmi vcm nbias vdda vss core_a

.control
op
let current = -i(vvdda) * 1e3
let power = current * v(vdda)
echo "current_ma = $&current"
echo "power_mw = $&power"
* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
