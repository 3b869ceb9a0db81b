* Threshold search of the comparator fixture (control commands), included inside the
* .control sections of the comparator, comparator_timing and model_thresholds decks,
* each of which sets first, in volts and halvings:
*   set sub_span = ...     the sub-ADC searches span -sub_span to +sub_span
*   set flash_span = ...   the flash searches span -flash_span to +flash_span
*   set halvings = ...     the number of search transients
* It leaves offset_subadc_high_mv, offset_subadc_low_mv and offset_flash_f*_mv, printed
* only where every threshold was found. The saved vectors serve the timing run as well.
set num_threads=1
save v(qh) v(xsub.qhb) v(lowql) v(xsublow.qlb) v(strobe) v(vddsub)
save v(f2) v(xflash.f2_b) v(midf1) v(xflashmid.f1_b) v(lowf0) v(xflashlow.f0_b)
save i(vvddsub) i(vvddflash) v(r650) v(r550)
set failed = 0

* Search the five thresholds at once, as offsets from the ideal +100 mV and -100 mV of
* the sub-ADC and +200 mV, 0 mV and -200 mV of the flash. Time steps longer than about
* 50 ps across the latch edges can stall the solver. A threshold outside its span gives
* no figure.
set high_lo = -$sub_span
set high_hi = $sub_span
set low_lo = -$sub_span
set low_hi = $sub_span
set f2_lo = -$flash_span
set f2_hi = $flash_span
set f1_lo = -$flash_span
set f1_hi = $flash_span
set f0_lo = -$flash_span
set f0_hi = $flash_span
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
echo threshold search: $halvings steps
while $steps < $halvings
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
