# Ramp run time over budget

## What was seen

The first ramp at tt ran the correction logic through d_cosim inside the transistor run, with `reltol=1e-4`, gear integration and a largest step of 1 ns. It was stopped by the 45-minute limit of the bench at 13.5 us of its 14.2 us. A second try with the settings below reached 9.75 us in 30 minutes and was stopped too.

## Causes

Two causes were found, each by timing the same deck with one change.

- The tolerance was tighter than the converter needs. On one stage-1 trim run (mismatch sample 1 at tt, code 8, no event-driven instance) the settings in the table cut the time from 3.0 to 1.15 minutes.
- Any event-driven instance in the transistor run makes ngspice take far smaller steps on and after every clock edge. A 0.6 us run of the whole converter took 119 s and 2703 timepoints with the correction logic, 68 s and 1131 timepoints without it, and still 108 s and 2698 timepoints with a single `adc_bridge` whose input was a constant source. Slower bridge edges and a `trtol` set again before `tran` changed nothing.

| Setting, stage-1 run | Minutes | Timepoints a cycle | Gain error at code 8 |
|---|---|---|---|
| reltol 1e-4, step 1 ns | 2.99 | 558 | -0.3044 % |
| reltol 1e-3, step 1 ns | 1.58 | 275 | -0.3023 % |
| reltol 1e-3, step 5 ns | 1.27 | 212 | -0.3024 % |
| reltol 1e-3, trtol 10, step 3 ns | 1.15 | 186 | -0.3055 % |

Looser settings were tried and dropped: `vntol=1e-5 abstol=1e-10` stopped with "timestep too small" at 1.70 us, KLU stopped the same way at 2.10 us at tt with singular-matrix warnings on the inner node of an rppd resistor, and trapezoidal integration halved the time but moved one residue by 0.21 mV and the gain error by 0.12 %, which is most of the trim tolerance.

A third try without the event-driven instance stopped with "timestep too small" at 0.90 us (node vcm) with `trtol=10`, and at 1.50 us (node vinp) without it, each on a clock edge where p1 rises and the DAC switches of the even stages turn on. A 1 Gohm shunt on every node (`rshunt=1e9`) did not help: the same deck stopped at 0.902 us on node vrefp. Raising the iteration limit to `itl4=100` got that deck past 1.0 us, but a confirming trim run at tt, code 9, still stopped at 1.40 us on vrefp. The same trim run passed with `reltol=5e-4`, and also passed with ideal resistors in place of the rppd units of the reference ladder, so the ladder resistor model at the vrefp node is involved. That was not taken further.

## Fix

The trim and ramp decks use gear integration with `reltol=1e-3`, `itl4=100` and a largest step of 3 ns. A run that stops with "timestep too small" is run again at `reltol=5e-4` and then `2e-4`, and the bench prints the tolerance that served. Any other failure is not retried. The ramp records the clock and the 15 stage decisions of the transistor run, and a second ngspice run feeds them, as sharp-edged sources, through `adc_bridge` into the correction logic in Icarus through d_cosim. The correction logic has no path back into the analog circuit, so its codes are the ones it would give inside the transistor run. A pytest case runs the second deck on decisions of ideal stages and checks every code of the 128-sample ramp against an ideal converter.

The transistor count was brought from 892 to 762 (comparator, decoder, OTA and even-stage cuts), which shortens every iteration.

## State

No ramp at tt has yet completed with these settings, so the run time of the whole bench and its figure are still open. The last estimate, from 12 cycles of the whole converter at `reltol=1e-3`, is about 11 s a cycle, 27 minutes for the 142 cycles plus about 4 minutes for the trim search, against the 25-minute budget and the 45-minute limit of the bench.
