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

* strobe at 10 MHz, evaluating from 1 ns
vstrobe strobe_src 0 pulse(0 {vdd} 1n 100p 100p 48n 100n)
rstrobe strobe_src strobe 50

* Each input comes through 1 kohm with 500 fF, about what an OTA output shows at the
* strobe edge.
vsubp sub_p1 vcm dc 0.05
rsubp sub_p1 sub_inp 1k
csubp sub_inp vss 500f
vsubn sub_n1 vcm dc -0.05
rsubn sub_n1 sub_inn 1k
csubn sub_inn vss 500f

vflp fl_p1 vcm dc 0.1
rflp fl_p1 fl_inp 1k
cflp fl_inp vss 500f
vfln fl_n1 vcm dc -0.1
rfln fl_n1 fl_inn 1k
cfln fl_inn vss 500f

* devices under test, with pa low so that the decoder stays static
xsub sub_inp sub_inn r650 r550 strobe vss up mid down qh ql vddsub vss subadc
xflash fl_inp fl_inn r500 r600 r700 strobe f2 f1 f0 vddflash vss flash

* Start every SR latch at q = 0. Without this the operating point leaves the latches
* at their metastable point.
.ic v(qh)=0 v(ql)=0 v(f2)=0 v(f1)=0 v(f0)=0

.control
set num_threads=1
save v(qh) v(f2) v(strobe) v(vddsub) i(vvddsub) i(vvddflash) v(r650) v(r550)
set failed = 0

* Search both thresholds at once, as offsets from the ideal +100 mV and +200 mV.
* Time steps longer than about 50 ps across the latch edges can stall the solver.
set sub_lo = -0.128
set sub_hi = 0.128
set flash_lo = -0.064
set flash_hi = 0.064
set sub_ones = 0
set sub_zeros = 0
set flash_ones = 0
set flash_zeros = 0
set steps = 0
while $steps < 9
  let sub_x = ($sub_lo + $sub_hi) / 2
  let flash_x = ($flash_lo + $flash_hi) / 2
  let sub_half = (0.1 + sub_x) / 2
  let sub_minus = -sub_half
  let flash_half = (0.2 + flash_x) / 2
  let flash_minus = -flash_half
  alter vsubp dc = $&sub_half
  alter vsubn dc = $&sub_minus
  alter vflp dc = $&flash_half
  alter vfln dc = $&flash_minus
  set sub_test = $&sub_x
  set flash_test = $&flash_x
  tran 10p 3.5n 0 50p
  let last = length(time) - 1
  if time[last] < 3.4n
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
let offset_flash_mv = 1000 * ($flash_lo + $flash_hi) / 2
if $failed > 0
  echo threshold search: a transient stopped early, no threshold reported
else
  if $sub_ones > 0 & $sub_zeros > 0
    print offset_subadc_mv
  else
    echo sub-ADC threshold outside the search range: $sub_ones ones, $sub_zeros zeros
  end
  if $flash_ones > 0 & $flash_zeros > 0
    print offset_flash_mv
  else
    echo flash threshold outside the search range: $flash_ones ones, $flash_zeros zeros
  end
end

* time both comparators 2 mV above their thresholds, from q = 0, over one clock cycle
let sub_half = (0.1 + 0.001 * offset_subadc_mv + 0.002) / 2
let sub_minus = -sub_half
let flash_half = (0.2 + 0.001 * offset_flash_mv + 0.002) / 2
let flash_minus = -flash_half
alter vsubp dc = $&sub_half
alter vsubn dc = $&sub_minus
alter vflp dc = $&flash_half
alter vfln dc = $&flash_minus
tran 10p 101n 0 100p
let last = length(v(qh)) - 1
let supply = v(vddsub)[last]
let half_supply = supply / 2
let settled = 0.9 * supply
meas tran t_strobe when v(strobe)=$&half_supply rise=1
meas tran t_sub when v(qh)=$&settled rise=1
meas tran t_flash when v(f2)=$&settled rise=1
meas tran i_sub avg i(vvddsub) from=0.9n to=100.9n
meas tran i_flash avg i(vvddflash) from=0.9n to=100.9n

* kick of one sub-ADC on its tap pair, at its peak and just before the next decision
let tap_difference = v(r650) - v(r550)
meas tran tap_before find tap_difference at=0.9n
meas tran tap_after find tap_difference at=100.9n
meas tran tap_max max tap_difference from=0.9n to=100.9n
meas tran tap_min min tap_difference from=0.9n to=100.9n

* the decoder of the sub-ADC is static, so its supply carries two comparators
let decision_ns = (t_sub - t_strobe) * 1e9
let decision_flash_ns = (t_flash - t_strobe) * 1e9
let power_subadc_uw = -i_sub * supply / 2 * 1e6
let power_flash_uw = -i_flash * supply / 3 * 1e6
let tap_kick_uv = max(abs(tap_max - tap_before), abs(tap_min - tap_before)) * 1e6
let tap_recovery_uv = abs(tap_after - tap_before) * 1e6
print decision_ns decision_flash_ns power_subadc_uw power_flash_uw tap_kick_uv tap_recovery_uv
.endc
.end
