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

A third try without the event-driven instance stopped with "timestep too small" at 0.90 us (node vcm) with `trtol=10`, and at 1.50 us (node vinp) without it, each on a clock edge. Nodes that float while their switches are open (summing nodes, capacitor bottom plates, the bootstrap capacitor) left the solver without a DC path there.

## Fix

The trim and ramp decks use gear integration with `reltol=1e-3`, a largest step of 3 ns and `rshunt=1e9`, a 1 Gohm shunt from every node to ground. The shunt leaks 0.3 nA from a summing node at 0.3 V, which is 7.5 uV on its 2 pF over a 50 ns phase, against 312 uV for 0.1 LSB. With it the run passed both failing edges, and 18 cycles took 102 s (110 timepoints a cycle) where the same deck without it took 135 s for 12 cycles. The ramp records the clock and the 15 stage decisions of the transistor run, and a second ngspice run feeds them, as sharp-edged sources, through `adc_bridge` into the correction logic in Icarus through d_cosim. The correction logic has no path back into the analog circuit, so its codes are the ones it would give inside the transistor run. A pytest case runs the second deck on decisions of ideal stages and checks every code of the 128-sample ramp against an ideal converter.

The transistor count must also come down to the 800 of the plan, which shortens every iteration.
