* Comparator offset and threshold error
* Each mismatch sample searches the threshold of every comparator position; the decision
* times and power, judged without mismatch, are the comparator_timing deck's.

.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/benches/comparator_fixture.spice

.control
.include $ROOT/benches/comparator_search.ctl

* Newton iterations of every analysis of the run, for tools/cost_table.py
rusage totiter
.endc
.end
