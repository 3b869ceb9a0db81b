* Comparator decision time and power
* The same fixture and threshold search as the comparator deck, then one transient that
* decides 2 mV beyond each threshold found. Judged without mismatch only, so the mismatch
* samples of the comparator deck run the search alone.

.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/benches/comparator_fixture.spice

.control
* The spans, +-64 mV for the sub-ADC and +-32 mV for the flash, are beyond their 50 mV
* and 10 mV budgets; eight halvings end in 0.5 mV and 0.25 mV intervals.
set sub_span = 0.064
set flash_span = 0.032
set halvings = 8
.include $ROOT/benches/comparator_search.ctl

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
