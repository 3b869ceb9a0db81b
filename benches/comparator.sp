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

vflp fl_p1 fl_p2 dc 0.1
vflpstep fl_p2 vcm pulse(0 -2m 60n 1n 1n 1 2)
rflp fl_p1 fl_inp 1k
cflp fl_inp vss 500f
vfln fl_n1 fl_n2 dc -0.1
vflnstep fl_n2 vcm pulse(0 2m 60n 1n 1n 1 2)
rfln fl_n1 fl_inn 1k
cfln fl_inn vss 500f

* Devices under test: one sub-ADC at each of its thresholds, pa held low so that the
* decoders stay static
xsub sub_inp sub_inn r650 r550 strobe vss vddsub up mid down qh ql vddsub vss subadc
xsublow low_inp low_inn r650 r550 strobe vss vddsub lowup lowmid lowdown lowqh lowql vddsub vss subadc
xflash fl_inp fl_inn r500 r600 r700 strobe f2 f1 f0 vddflash vss flash

* Start every SR latch at q = 0. Without this the operating point leaves the latches
* at their metastable point.
.ic v(qh)=0 v(ql)=0 v(lowqh)=0 v(lowql)=0 v(f2)=0 v(f1)=0 v(f0)=0

.control
set num_threads=1
save v(qh) v(xsub.qhb) v(lowql) v(xsublow.qlb) v(f2) v(xflash.f2_b) v(strobe) v(vddsub)
save i(vvddsub) i(vvddflash) v(r650) v(r550)
set failed = 0

* Search the three thresholds at once, as offsets from the ideal +100 mV, -100 mV and
* +200 mV. Time steps longer than about 50 ps across the latch edges can stall the solver.
set sub_lo = -0.128
set sub_hi = 0.128
set low_lo = -0.128
set low_hi = 0.128
set flash_lo = -0.064
set flash_hi = 0.064
set sub_ones = 0
set sub_zeros = 0
set low_ones = 0
set low_zeros = 0
set flash_ones = 0
set flash_zeros = 0
set steps = 0
echo threshold search: nine steps
while $steps < 9
  let sub_x = ($sub_lo + $sub_hi) / 2
  let low_x = ($low_lo + $low_hi) / 2
  let flash_x = ($flash_lo + $flash_hi) / 2
  let sub_half = (0.1 + sub_x) / 2
  let sub_minus = -sub_half
  let low_half = (-0.1 + low_x) / 2
  let low_minus = -low_half
  let flash_half = (0.2 + flash_x) / 2
  let flash_minus = -flash_half
  alter vsubp dc = $&sub_half
  alter vsubn dc = $&sub_minus
  alter vlowp dc = $&low_half
  alter vlown dc = $&low_minus
  alter vflp dc = $&flash_half
  alter vfln dc = $&flash_minus
  set sub_test = $&sub_x
  set low_test = $&low_x
  set flash_test = $&flash_x
  tran 10p 3n 0 50p
  let last = length(time) - 1
  if time[last] < 2.9n
    set failed = 1
  end
  let half_supply = v(vddsub)[last] / 2
  if v(qh)[last] > half_supply
    set sub_hi = $sub_test
    let count = $sub_ones + 1
    set sub_ones = $&count
  else
    set sub_lo = $sub_test
    let count = $sub_zeros + 1
    set sub_zeros = $&count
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
    set flash_hi = $flash_test
    let count = $flash_ones + 1
    set flash_ones = $&count
  else
    set flash_lo = $flash_test
    let count = $flash_zeros + 1
    set flash_zeros = $&count
  end
  destroy all
  let next = $steps + 1
  set steps = $&next
end

* report a threshold only where the search saw both decisions
let offset_subadc_mv = 1000 * ($sub_lo + $sub_hi) / 2
let offset_subadc_low_mv = 1000 * ($low_lo + $low_hi) / 2
let offset_flash_mv = 1000 * ($flash_lo + $flash_hi) / 2
set found = 1
if $sub_ones = 0 | $sub_zeros = 0
  set found = 0
  echo upper sub-ADC threshold outside the search range: $sub_ones ones, $sub_zeros zeros
end
if $low_ones = 0 | $low_zeros = 0
  set found = 0
  echo lower sub-ADC threshold outside the search range: $low_ones ones, $low_zeros zeros
end
if $flash_ones = 0 | $flash_zeros = 0
  set found = 0
  echo flash threshold outside the search range: $flash_ones ones, $flash_zeros zeros
end
if $failed > 0
  echo threshold search: a transient stopped early, no threshold reported
  set found = 0
end
if $found > 0
  print offset_subadc_mv offset_subadc_low_mv offset_flash_mv
end

* Time every comparator 2 mV beyond its threshold, from q = 0 at the first strobe and
* back to q = 0 at the second, and take the power over the first clock cycle.
let sub_half = (0.1 + 0.001 * offset_subadc_mv + 0.002) / 2
let sub_minus = -sub_half
let low_half = (-0.1 + 0.001 * offset_subadc_low_mv + 0.002) / 2
let low_minus = -low_half
let flash_half = (0.2 + 0.001 * offset_flash_mv + 0.002) / 2
let flash_minus = -flash_half
alter vsubp dc = $&sub_half
alter vsubn dc = $&sub_minus
alter vlowp dc = $&low_half
alter vlown dc = $&low_minus
alter vflp dc = $&flash_half
alter vfln dc = $&flash_minus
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
meas tran sub_up_q when v(qh)=$&high_level rise=1
meas tran sub_up_qb when v(xsub.qhb)=$&low_level fall=1
meas tran sub_down_q when v(qh)=$&low_level fall=1 td=60n
meas tran sub_down_qb when v(xsub.qhb)=$&high_level rise=1 td=60n
meas tran low_up_q when v(lowql)=$&high_level rise=1
meas tran low_up_qb when v(xsublow.qlb)=$&low_level fall=1
meas tran low_down_q when v(lowql)=$&low_level fall=1 td=60n
meas tran low_down_qb when v(xsublow.qlb)=$&high_level rise=1 td=60n
meas tran flash_up_q when v(f2)=$&high_level rise=1
meas tran flash_up_qb when v(xflash.f2_b)=$&low_level fall=1
meas tran flash_down_q when v(f2)=$&low_level fall=1 td=60n
meas tran flash_down_qb when v(xflash.f2_b)=$&high_level rise=1 td=60n
meas tran i_sub avg i(vvddsub) from=0.4n to=100.4n
meas tran i_flash avg i(vvddflash) from=0.4n to=100.4n

* kick of one sub-ADC on its tap pair, at its peak and just before the next decision
let tap_difference = v(r650) - v(r550)
meas tran tap_before find tap_difference at=0.4n
meas tran tap_after find tap_difference at=100.4n
meas tran tap_max max tap_difference from=0.4n to=100.4n
meas tran tap_min min tap_difference from=0.4n to=100.4n

let sub_up_ns = (max(sub_up_q, sub_up_qb) - strobe_first) * 1e9
let sub_down_ns = (max(sub_down_q, sub_down_qb) - strobe_second) * 1e9
let low_up_ns = (max(low_up_q, low_up_qb) - strobe_first) * 1e9
let low_down_ns = (max(low_down_q, low_down_qb) - strobe_second) * 1e9
let flash_up_ns = (max(flash_up_q, flash_up_qb) - strobe_first) * 1e9
let flash_down_ns = (max(flash_down_q, flash_down_qb) - strobe_second) * 1e9
let decision_ns = max(max(sub_up_ns, sub_down_ns), max(low_up_ns, low_down_ns))
let decision_flash_ns = max(flash_up_ns, flash_down_ns)
print sub_up_ns sub_down_ns low_up_ns low_down_ns flash_up_ns flash_down_ns

* the decoders are static, so the sub-ADC supply carries four comparators
let power_subadc_uw = -i_sub * supply / 4 * 1e6
let power_flash_uw = -i_flash * supply / 3 * 1e6
let tap_kick_uv = max(abs(tap_max - tap_before), abs(tap_min - tap_before)) * 1e6
let tap_recovery_uv = abs(tap_after - tap_before) * 1e6
print decision_ns decision_flash_ns power_subadc_uw power_flash_uw tap_kick_uv tap_recovery_uv
.endc
.end
