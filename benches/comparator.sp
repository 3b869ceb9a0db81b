* Comparator offset and threshold error
* Each mismatch sample searches the threshold of every comparator position; the decision
* times and power, judged without mismatch, are the comparator_timing deck's.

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

* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
