# Solver stalls in the comparator bench

Runs of the comparator bench stopped twice with "Timestep too small", each time in a search step where two comparators were within 1 mV of their thresholds and several SR latches flipped in the same few hundred picoseconds. ngspice named the node vrefp both times, but moving the stop away from vrefp with an added capacitor did not help.

## What failed

- At ff_cold, mismatch sample 7 stopped at 5.27 ns in the ninth step of the threshold search. The operating point before each transient had left every SR latch at its metastable point (q and qb near 0.67 V).
- After the latch PMOS and the output inverters were resized, mismatch sample 13 at tt stopped at 5.36 ns in the seventh step, with the SR latches already starting from a stable state.

Both stops stayed at the same instant when reltol, abstol, vntol, pivtol or itl4 was changed, and with a largest time step anywhere from 100 ps to 1 ns. Both disappeared with a largest time step of 50 ps or less, and with the KLU solver, which made the run ten times slower. The latch and SR latch edges take about 20 ps, so a step of several hundred picoseconds across them leaves the solver a predictor far from the solution.

## Fix

The search transients now run 3 ns (2.5 ns after the strobe) with steps of at most 50 ps, and the run for timing and power, one clock cycle and one more strobe, with steps of at most 100 ps. The bench also sets `.ic` on every q output to 0. Without uic, ngspice holds those nodes during the operating point only, so every SR latch starts in a stable state, as it is in the converter. All 80 runs (20 samples at each of four corners, the two failing seeds among them) then completed, and so did the 80 runs of the present cell, with two sub-ADCs in the bench.

Benches that include comparators should start their SR latches the same way, or from a supply ramp, and keep the time step short across the decisions.
