# Solver stall in the comparator timing run

The comparator bench judges each of the five comparator positions (sub-ADC upper and lower, flash f2, f1 and f0), so it now holds two sub-ADCs and three flashes, 13 comparators in all, searched together in the same short transients (nine then, eight since the spans were halved). After the search, one transient of 103.5 ns times every judged comparator 2 mV beyond its threshold and takes the power.

## What failed

With the three flashes in place, the full run at ff_cold stopped in mismatch sample 11 (`signoff sim signoff/numpipetrim.toml comparator --corner ff_cold`). The threshold search had finished, and the timing run stopped at 0.76 ns, during the first decision, with "Timestep too small" at node vrefp. Because any ngspice error voids a run, all five offset rows were reported as not measured at that corner.

The timing run allowed steps of up to 100 ps, and the latch edges take about 20 ps. Stand-alone runs of the nominal tt deck of the same bench, with only the largest step of the timing transient changed, also showed that 100 ps read the decision times short:

| Largest step of the timing run | decision_ns | decision_flash_ns |
|---|---|---|
| 100 ps (the former bench) | 0.773 | 0.687 |
| 50 ps | 0.800 | 0.709 |
| 20 ps | 0.821 | 0.726 |
| 10 ps | 0.825 | 0.729 |
| 100 ps, paced at 50 ps after each strobe (the present bench) | 0.823 | 0.729 |

A 50 ps step over the whole timing run also got sample 11 through, but it made each run about 50 % slower. A pacing source that was active in the search transients too got through as well, but it moved two thresholds of sample 11 by two search steps (0.5 mV and 0.25 mV) and cost more.

## Fix

A bench-only PWL source (vpace, into 1 Mohm) is idle during the search. Before the timing run, `alter` gives it breakpoints every 50 ps from 0.5 ns to 1.5 ns and from 100.5 ns to 101.5 ns, which covers both decisions. The search transients and their thresholds are unchanged, sample 11 at ff_cold completes, and the decision times come within 0.3 % of the 10 ps figures. Each run costs about 7 % more in a stand-alone timing at tt.

The timing run has since moved to its own deck, comparator_timing, which runs without mismatch only, with the same pacing (run cost of the benches note). The mismatch samples run the threshold search alone, so the stall of sample 11 can no longer occur there.
