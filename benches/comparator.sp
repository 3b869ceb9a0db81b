* Comparator offset, threshold error and decision time

.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* supplies and references
vvddsub vddsub 0 {vdd}
vvddflash vddflash 0 {vdd}
vvss vss 0 0
vrefp_src vrefp_src 0 0.8
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 0.4
rrefn vrefn_src vrefn 10
vcm_src vcm_src 0 0.6
rcm vcm_src vcm 10

xladder vrefp vrefn r500 r550 r600 r650 r700 vss refladder

* strobe at 10 MHz, evaluating from 0.5 ns
vstrobe strobe_src 0 pulse(0 {vdd} 0.5n 100p 100p 48n 100n)
rstrobe strobe_src strobe 50

* Each input comes through 1 kohm with 500 fF, about what an OTA output shows at the
* strobe edge. The step sources take every input 4 mV (differential) lower during the
* reset at 60 ns, so the second decision of the timing run goes the other way.
vsubp sub_p1 sub_p2 dc 0.05
vsubpstep sub_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rsubp sub_p1 sub_inp 1k
csubp sub_inp vss 500f
vsubn sub_n1 sub_n2 dc -0.05
vsubnstep sub_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rsubn sub_n1 sub_inn 1k
csubn sub_inn vss 500f

vlowp low_p1 low_p2 dc -0.05
vlowpstep low_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rlowp low_p1 low_inp 1k
clowp low_inp vss 500f
vlown low_n1 low_n2 dc 0.05
vlownstep low_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rlown low_n1 low_inn 1k
clown low_inn vss 500f

vf2p f2_p1 f2_p2 dc 0.1
vf2pstep f2_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rf2p f2_p1 f2_inp 1k
cf2p f2_inp vss 500f
vf2n f2_n1 f2_n2 dc -0.1
vf2nstep f2_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rf2n f2_n1 f2_inn 1k
cf2n f2_inn vss 500f

vf1p f1_p1 f1_p2 dc 0
vf1pstep f1_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rf1p f1_p1 f1_inp 1k
cf1p f1_inp vss 500f
vf1n f1_n1 f1_n2 dc 0
vf1nstep f1_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rf1n f1_n1 f1_inn 1k
cf1n f1_inn vss 500f

vf0p f0_p1 f0_p2 dc -0.1
vf0pstep f0_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rf0p f0_p1 f0_inp 1k
cf0p f0_inp vss 500f
vf0n f0_n1 f0_n2 dc 0.1
vf0nstep f0_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rf0n f0_n1 f0_inn 1k
cf0n f0_inn vss 500f

* Devices under test: one sub-ADC at each of its thresholds and one flash at each of
* its three, pa held low so that the decoders stay static. The comparators that are
* not judged in an instance still load its inputs and the ladder as in the converter.
xsub sub_inp sub_inn r650 r550 strobe vss vddsub up mid down qh ql vddsub vss subadc
xsublow low_inp low_inn r650 r550 strobe vss vddsub lowup lowmid lowdown lowqh lowql vddsub vss subadc
xflash f2_inp f2_inn r500 r600 r700 strobe f2 f1 f0 vddflash vss flash
xflashmid f1_inp f1_inn r500 r600 r700 strobe midf2 midf1 midf0 vddflash vss flash
xflashlow f0_inp f0_inn r500 r600 r700 strobe lowf2 lowf1 lowf0 vddflash vss flash

* Bench-only pacing source for the timing run, idle during the search
vpace pace 0 pwl(0 0 1u 0)
rpace pace 0 1meg

* Start every SR latch at q = 0. Without this the operating point leaves the latches
* at their metastable point.
.ic v(qh)=0 v(ql)=0 v(lowqh)=0 v(lowql)=0 v(f2)=0 v(f1)=0 v(f0)=0
.ic v(midf2)=0 v(midf1)=0 v(midf0)=0 v(lowf2)=0 v(lowf1)=0 v(lowf0)=0

.control
set num_threads=1
save v(qh) v(xsub.qhb) v(lowql) v(xsublow.qlb) v(strobe) v(vddsub)
save v(f2) v(xflash.f2_b) v(midf1) v(xflashmid.f1_b) v(lowf0) v(xflashlow.f0_b)
save i(vvddsub) i(vvddflash) v(r650) v(r550)
set failed = 0

* Search the five thresholds at once, as offsets from the ideal +100 mV and -100 mV of
* the sub-ADC and +200 mV, 0 mV and -200 mV of the flash. Time steps longer than about
* 50 ps across the latch edges can stall the solver. The spans, +-64 mV for the sub-ADC
* and +-32 mV for the flash, are beyond their 50 mV and 10 mV budgets; eight halvings
* end in 0.5 mV and 0.25 mV intervals, and a threshold outside its span gives no figure.
set high_lo = -0.064
set high_hi = 0.064
set low_lo = -0.064
set low_hi = 0.064
set f2_lo = -0.032
set f2_hi = 0.032
set f1_lo = -0.032
set f1_hi = 0.032
set f0_lo = -0.032
set f0_hi = 0.032
set high_ones = 0
set high_zeros = 0
set low_ones = 0
set low_zeros = 0
set f2_ones = 0
set f2_zeros = 0
set f1_ones = 0
set f1_zeros = 0
set f0_ones = 0
set f0_zeros = 0
set steps = 0
echo threshold search: eight steps
while $steps < 8
  let high_x = ($high_lo + $high_hi) / 2
  let low_x = ($low_lo + $low_hi) / 2
  let f2_x = ($f2_lo + $f2_hi) / 2
  let f1_x = ($f1_lo + $f1_hi) / 2
  let f0_x = ($f0_lo + $f0_hi) / 2
  let high_half = (0.1 + high_x) / 2
  let high_minus = -high_half
  let low_half = (-0.1 + low_x) / 2
  let low_minus = -low_half
  let f2_half = (0.2 + f2_x) / 2
  let f2_minus = -f2_half
  let f1_half = f1_x / 2
  let f1_minus = -f1_half
  let f0_half = (-0.2 + f0_x) / 2
  let f0_minus = -f0_half
  alter vsubp dc = $&high_half
  alter vsubn dc = $&high_minus
  alter vlowp dc = $&low_half
  alter vlown dc = $&low_minus
  alter vf2p dc = $&f2_half
  alter vf2n dc = $&f2_minus
  alter vf1p dc = $&f1_half
  alter vf1n dc = $&f1_minus
  alter vf0p dc = $&f0_half
  alter vf0n dc = $&f0_minus
  set high_test = $&high_x
  set low_test = $&low_x
  set f2_test = $&f2_x
  set f1_test = $&f1_x
  set f0_test = $&f0_x
  tran 10p 3n 0 50p
  let last = length(time) - 1
  if time[last] < 2.9n
    set failed = 1
  end
  let half_supply = v(vddsub)[last] / 2

  * step each search by the decision it saw
  if v(qh)[last] > half_supply
    set high_hi = $high_test
    let count = $high_ones + 1
    set high_ones = $&count
  else
    set high_lo = $high_test
    let count = $high_zeros + 1
    set high_zeros = $&count
  end
  if v(lowql)[last] > half_supply
    set low_hi = $low_test
    let count = $low_ones + 1
    set low_ones = $&count
  else
    set low_lo = $low_test
    let count = $low_zeros + 1
    set low_zeros = $&count
  end
  if v(f2)[last] > half_supply
    set f2_hi = $f2_test
    let count = $f2_ones + 1
    set f2_ones = $&count
  else
    set f2_lo = $f2_test
    let count = $f2_zeros + 1
    set f2_zeros = $&count
  end
  if v(midf1)[last] > half_supply
    set f1_hi = $f1_test
    let count = $f1_ones + 1
    set f1_ones = $&count
  else
    set f1_lo = $f1_test
    let count = $f1_zeros + 1
    set f1_zeros = $&count
  end
  if v(lowf0)[last] > half_supply
    set f0_hi = $f0_test
    let count = $f0_ones + 1
    set f0_ones = $&count
  else
    set f0_lo = $f0_test
    let count = $f0_zeros + 1
    set f0_zeros = $&count
  end
  destroy all
  let next = $steps + 1
  set steps = $&next
end

* report a threshold only where the search saw both decisions
let offset_subadc_high_mv = 1000 * ($high_lo + $high_hi) / 2
let offset_subadc_low_mv = 1000 * ($low_lo + $low_hi) / 2
let offset_flash_f2_mv = 1000 * ($f2_lo + $f2_hi) / 2
let offset_flash_f1_mv = 1000 * ($f1_lo + $f1_hi) / 2
let offset_flash_f0_mv = 1000 * ($f0_lo + $f0_hi) / 2
set found = 1
if $high_ones = 0 | $high_zeros = 0
  set found = 0
  echo upper sub-ADC threshold outside the search range: $high_ones ones, $high_zeros zeros
end
if $low_ones = 0 | $low_zeros = 0
  set found = 0
  echo lower sub-ADC threshold outside the search range: $low_ones ones, $low_zeros zeros
end
if $f2_ones = 0 | $f2_zeros = 0
  set found = 0
  echo flash f2 threshold outside the search range: $f2_ones ones, $f2_zeros zeros
end
if $f1_ones = 0 | $f1_zeros = 0
  set found = 0
  echo flash f1 threshold outside the search range: $f1_ones ones, $f1_zeros zeros
end
if $f0_ones = 0 | $f0_zeros = 0
  set found = 0
  echo flash f0 threshold outside the search range: $f0_ones ones, $f0_zeros zeros
end
if $failed > 0
  echo threshold search: a transient stopped early, no threshold reported
  set found = 0
end
if $found > 0
  print offset_subadc_high_mv offset_subadc_low_mv
  print offset_flash_f2_mv offset_flash_f1_mv offset_flash_f0_mv
end

* Time every judged comparator 2 mV beyond its threshold, from q = 0 at the first
* strobe and back to q = 0 at the second, and take the power over the first clock cycle.
let high_half = (0.1 + 0.001 * offset_subadc_high_mv + 0.002) / 2
let high_minus = -high_half
let low_half = (-0.1 + 0.001 * offset_subadc_low_mv + 0.002) / 2
let low_minus = -low_half
let f2_half = (0.2 + 0.001 * offset_flash_f2_mv + 0.002) / 2
let f2_minus = -f2_half
let f1_half = (0.001 * offset_flash_f1_mv + 0.002) / 2
let f1_minus = -f1_half
let f0_half = (-0.2 + 0.001 * offset_flash_f0_mv + 0.002) / 2
let f0_minus = -f0_half
alter vsubp dc = $&high_half
alter vsubn dc = $&high_minus
alter vlowp dc = $&low_half
alter vlown dc = $&low_minus
alter vf2p dc = $&f2_half
alter vf2n dc = $&f2_minus
alter vf1p dc = $&f1_half
alter vf1n dc = $&f1_minus
alter vf0p dc = $&f0_half
alter vf0n dc = $&f0_minus
* Pace the solver at 50 ps through the nanosecond after each strobe edge. Without it
* the timing run stalled at ff_cold (sample 11) and its decision times read 6 % short.
alter @vpace[pwl] = [ 0 0
+ 0.50n 0 0.55n 0 0.60n 0 0.65n 0 0.70n 0 0.75n 0 0.80n 0 0.85n 0 0.90n 0 0.95n 0 1.00n 0 1.05n 0 1.10n 0 1.15n 0 1.20n 0 1.25n 0 1.30n 0 1.35n 0 1.40n 0 1.45n 0 1.50n 0
+ 100.50n 0 100.55n 0 100.60n 0 100.65n 0 100.70n 0 100.75n 0 100.80n 0 100.85n 0 100.90n 0 100.95n 0 101.00n 0 101.05n 0 101.10n 0 101.15n 0 101.20n 0 101.25n 0 101.30n 0 101.35n 0 101.40n 0 101.45n 0 101.50n 0 1u 0 ]
echo timing and power run
tran 10p 103.5n 0 100p
let last = length(v(qh)) - 1
let supply = v(vddsub)[last]
let half_supply = supply / 2
let high_level = 0.9 * supply
let low_level = 0.1 * supply
meas tran strobe_first when v(strobe)=$&half_supply rise=1
meas tran strobe_second when v(strobe)=$&half_supply rise=2

* A decision is complete when both outputs of the latch are within 10 % of their rails.
meas tran high_up_q when v(qh)=$&high_level rise=1
meas tran high_up_qb when v(xsub.qhb)=$&low_level fall=1
meas tran high_down_q when v(qh)=$&low_level fall=1 td=60n
meas tran high_down_qb when v(xsub.qhb)=$&high_level rise=1 td=60n
meas tran low_up_q when v(lowql)=$&high_level rise=1
meas tran low_up_qb when v(xsublow.qlb)=$&low_level fall=1
meas tran low_down_q when v(lowql)=$&low_level fall=1 td=60n
meas tran low_down_qb when v(xsublow.qlb)=$&high_level rise=1 td=60n
meas tran f2_up_q when v(f2)=$&high_level rise=1
meas tran f2_up_qb when v(xflash.f2_b)=$&low_level fall=1
meas tran f2_down_q when v(f2)=$&low_level fall=1 td=60n
meas tran f2_down_qb when v(xflash.f2_b)=$&high_level rise=1 td=60n
meas tran f1_up_q when v(midf1)=$&high_level rise=1
meas tran f1_up_qb when v(xflashmid.f1_b)=$&low_level fall=1
meas tran f1_down_q when v(midf1)=$&low_level fall=1 td=60n
meas tran f1_down_qb when v(xflashmid.f1_b)=$&high_level rise=1 td=60n
meas tran f0_up_q when v(lowf0)=$&high_level rise=1
meas tran f0_up_qb when v(xflashlow.f0_b)=$&low_level fall=1
meas tran f0_down_q when v(lowf0)=$&low_level fall=1 td=60n
meas tran f0_down_qb when v(xflashlow.f0_b)=$&high_level rise=1 td=60n
meas tran i_sub avg i(vvddsub) from=0.4n to=100.4n
meas tran i_flash avg i(vvddflash) from=0.4n to=100.4n

* kick of one sub-ADC on its tap pair, at its peak and just before the next decision
let tap_difference = v(r650) - v(r550)
meas tran tap_before find tap_difference at=0.4n
meas tran tap_after find tap_difference at=100.4n
meas tran tap_max max tap_difference from=0.4n to=100.4n
meas tran tap_min min tap_difference from=0.4n to=100.4n

let high_up_ns = (max(high_up_q, high_up_qb) - strobe_first) * 1e9
let high_down_ns = (max(high_down_q, high_down_qb) - strobe_second) * 1e9
let low_up_ns = (max(low_up_q, low_up_qb) - strobe_first) * 1e9
let low_down_ns = (max(low_down_q, low_down_qb) - strobe_second) * 1e9
let f2_up_ns = (max(f2_up_q, f2_up_qb) - strobe_first) * 1e9
let f2_down_ns = (max(f2_down_q, f2_down_qb) - strobe_second) * 1e9
let f1_up_ns = (max(f1_up_q, f1_up_qb) - strobe_first) * 1e9
let f1_down_ns = (max(f1_down_q, f1_down_qb) - strobe_second) * 1e9
let f0_up_ns = (max(f0_up_q, f0_up_qb) - strobe_first) * 1e9
let f0_down_ns = (max(f0_down_q, f0_down_qb) - strobe_second) * 1e9
let decision_ns = max(max(high_up_ns, high_down_ns), max(low_up_ns, low_down_ns))
let decision_flash_ns = max(max(f2_up_ns, f2_down_ns), max(max(f1_up_ns, f1_down_ns), max(f0_up_ns, f0_down_ns)))
print high_up_ns high_down_ns low_up_ns low_down_ns
print f2_up_ns f2_down_ns f1_up_ns f1_down_ns f0_up_ns f0_down_ns

* The decoders are static, so the sub-ADC supply carries four comparators and the
* flash supply nine.
let power_subadc_uw = -i_sub * supply / 4 * 1e6
let power_flash_uw = -i_flash * supply / 9 * 1e6
let tap_kick_uv = max(abs(tap_max - tap_before), abs(tap_min - tap_before)) * 1e6
let tap_recovery_uv = abs(tap_after - tap_before) * 1e6
print decision_ns decision_flash_ns power_subadc_uw power_flash_uw tap_kick_uv tap_recovery_uv
* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
