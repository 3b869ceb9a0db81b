# Ramp stops and run time

## What was seen

The converter deck of the ramp stopped with "timestep too small" at every corner, each time on a clock edge where a phase rises (about 2.4 ns after an edge of clk), and always naming the node vrefp. Where the stop fell moved with any change to the deck, the circuit or the tolerances. The first converter also took about 1400 Newton iterations and 25 % rejected timepoints a cycle.

## Cause of the stops

With `set ngdebug` in `.spiceinit`, ngspice reports at the stop that node vrefp is NaN. vrefp is only the first node that its convergence test reads, so its name says nothing about the cause.

To find where the NaN comes from, ngspice was run under gdb with floating-point traps set in the thread that evaluates the devices, from the first device evaluation on. On the first converter deck at tt, trim code 8, the first invalid operation of the whole run is a square root inside the PSP model of one transistor, in the Newton iteration of the step that failed. The node voltages that this iteration handed the model were megavolts (drain 9.7e6 V, source 5.9e5 V and gate 1.5e3 V on a decoder PMOS of sub-ADC 5), so the Newton iteration had diverged before the model returned NaN. After a failed iteration ngspice starts the next try from the last iterate, and a device model compiled through OSDI reads its voltages from it, so no smaller step recovers from a NaN.

Four such stops were traced, each to another device: the decoder of sub-ADC 5, the input pair of the upper flash comparator, a reset PMOS of a StrongARM latch, the hold PMOS of a bootstrap switch and a DAC switch of stage 6. Each diverged iteration took a step of 0.3 ns to 0.4 ns. The clock generator's RC delays are slow ramps, so the solver lets its step grow on them, and the next step then crosses the phase edge and every latch, decoder and switch that it drives. The stops are therefore a property of the step sequence across those edges, not of one cell.

## Attempts

Each run is a stand-alone ngspice run on this machine of the deck that `numpipetrim.converter.converter_deck` writes, with the change named, at tt with trim code 8 (or the codes named), gear integration, reltol 1e-3 and `itl4=100`, started from a supply ramp. "Ramp input" is the first deck's linear ramp or the present staircase. The counts of a cycle come from `rusage`: "steady" rows are the difference between runs of 8 and 12 cycles, "whole run" rows the mean over the run. A run "stops" with "timestep too small". The decks and logs of these runs are not kept in the tree.

| Attempt | Input, largest step | Result |
|---|---|---|
| first converter deck | ramp, 3 ns | stops at 0.30 us |
| kit rppd resistors replaced by ideal ones, as a probe | ramp, 3 ns | completes 20 cycles; steady 1334 iterations, 215 accepted and 69 rejected timepoints (24 %) a cycle |
| the same probe | staircase, 1 ns | code 8 completes 20 cycles, codes 6 and 10 stop at 13 ns and 1.30 us |
| 20 pF on vrefp, vrefn and vcm | ramp, 3 ns | stops at the same instant as the first deck |
| bulk of the DAC mid-level PMOS on vddd instead of vcm | ramp, 3 ns | stops at the same instant |
| ngbehavior without hsa | ramp, 3 ns | stops at the same instant |
| ideal resistors and `vntol=1e-4` | ramp, 3 ns | steady 1294 iterations a cycle |
| ideal resistors and `trtol=10` | ramp, 3 ns | stops at 0.15 us |
| ideal resistors and 20 fF on every inner net of the clock generator, to slow its edges | ramp, 3 ns | steady 1374 iterations and 244 accepted timepoints a cycle |
| step at most 1 ns | ramp, 1 ns | completes 20 cycles |
| step at most 1 ns | staircase, 1 ns | code 6 completes 20 cycles; codes 8 and 10 stop at 0.40 us and 0.80 us |
| reltol 5e-4 | staircase, 1 ns | completes 40 cycles at codes 6, 8 and 10, whole run 1770 iterations a cycle |
| estimated wiring on the inner nets of the comparator, decoder, bootstrap and clock generator | staircase, 3 ns | completes 20 cycles at codes 6 and 10; whole runs of 142 cycles stop at 6.6 us (code 7) and 12.4 us (code 9) |
| the same wiring, `itl4=10` | staircase, 3 ns | stops at 2.4 us and 2.6 us (codes 6 and 10) |
| the same wiring, reltol 5e-4 | staircase, 3 ns | whole run at code 7 stops at 2.7 us |
| the same wiring, breakpoints every 0.3 ns from 0.3 ns to 4.8 ns after each clock edge | staircase, 3 ns | completes 40 cycles at codes 6, 8 and 10, whole run 1420 iterations a cycle, 13 % rejected |
| the same breakpoints without the wiring | staircase, 3 ns | completes 40 cycles at codes 6, 8 and 10, whole run 1430 iterations a cycle |
| the wiring, breakpoints every 0.5 ns from 0.5 ns to 5 ns after each edge | staircase, 3 ns | completes 40 cycles at codes 6, 8 and 10, whole run 1318 iterations a cycle, 17 % rejected; whole runs of 142 cycles complete at codes 7, 8 and 10, 1316 iterations a cycle |

## Fix

The ramp and trim decks carry a bench-only voltage source, `vpace`, that drives only its own resistor. Its breakpoints every 0.5 ns from 0.5 ns to 5 ns after each clock edge, and through the supply ramp, reset the solver's step at each of them, so no step across the phase edges is longer than about 0.2 ns. It changes no element of the converter, and a shorter step moves no figure. The inner nets of the comparator, decoder, bootstrap and clock generator carry estimated wiring of 0.5 fF to 2 fF, which they lacked. A run that still stops is run again at reltol 5e-4 and then 2e-4, and the bench prints the tolerance that served.

The ramp's input is a staircase, so each sample sits at the centre of its code, and the correction logic runs in a second ngspice run on the recorded decisions, because an event-driven instance in the transistor run doubles its timepoints.

## Reading the input

The first clean-clone run with the paced decks completed the ramp at every corner with every code exact, but the bench failed at ff_cold on its own check that each sample sits at its code centre: sample 0 read 0.055 LSB low. The bench read the input at vinp and vinn, behind the sources' 50 ohm, where the sampler's own kick at the instant it opens reaches 0.06 LSB at ff_cold (0.03 LSB at tt). The input is now read at the sources, which is the input that the converter is given.

## Budgets

The iteration and rejection budgets of the plan (800 iterations and 10 % rejected timepoints a cycle at tt) are not met. In `.ci/run` on a clean clone of commit 1859191 the ramp took 1321 iterations a cycle with 17.1 % rejected at tt (1260 to 1434 and 15.6 % to 18.6 % over the four corners), and 15.5 to 17.9 CPU minutes a corner with the trim search, within the 25-minute budget.

### Where the timepoints go

A 20-cycle copy of the converter deck that the ramp bench wrote at tt on the cells of commit 4c60dbd (trim code 9, every node saved) took 27115 iterations, 5885 accepted and 1175 rejected timepoints, so 1356 iterations and 294 accepted timepoints a cycle at 3.8 iterations an attempted point. Of the accepted timepoints of cycles 8 to 20, about 115 fall in the 5 ns after each clock edge and only about 60 in the remaining 90 ns. Taking a node as switching when it moves faster than 2 V/ns, the clock generator switches at 115 timepoints a cycle, and at 42 of them nothing else switches: its input buffer at the clock edge, the receivers of its two RC delays and the series NMOS of its NAND gates. Every sub-ADC, DAC and stage switches at 40 to 50 timepoints a cycle, all in the same few nanoseconds. About six switching events follow one another after each edge, each needing 10 to 25 timepoints.

### Attempts on the budget

Each attempt is the 20-cycle deck above with one change, run stand-alone with ngspice 45 on this machine; the counts are ngspice's `rusage` over the 20 cycles. The error column is the largest difference of OTA A's differential output at the end of each phase (cycles 10 to 20) from a reference run at reltol 2e-4, and the power is that of all sources over cycles 10 to 20 (2.6418 mW in the reference).

| Attempt | Iterations a cycle | Rejected | OTA A error (uV) | Power (mW) | Outcome |
|---|---|---|---|---|---|
| deck as it stands | 1356 | 16.6 % | 19 | 2.6418 | |
| 1a. no pacing source | 1361 | 25.0 % | | 2.6417 | fewer accepted points, but more rejected and more iterations a point |
| 1b. pacing every 1 ns from 0.5 ns to 4.5 ns | 1317 | 21.2 % | | | |
| 1c. pacing every 0.5 ns from 0.5 ns to 3.5 ns | 1312 | 18.3 % | | 2.6417 | not taken: 3 % is within the spread between corners, and the pacing would stop before the later phase edges of the slow corners |
| 2a. abstol 1e-9 | 1304 | 16.8 % | 19 | 2.6418 | not taken: 4 % |
| 2b. reltol 2e-3 | 1110 | 13.5 % | 68 | 2.6417 | not taken: a looser tolerance that moves the settled residues |
| 3a. chgtol 3e-14 | 1088 | 12.3 % | 60 | | |
| 3b. chgtol 1e-13 | 907 | 6.0 % | 93 | 2.6420 | whole ramp at tt stopped ("timestep too small") at reltol 1e-3 and 5e-4 |
| 3c. chgtol 2e-13 | 813 | 3.1 % | | | whole ramp at tt stopped at reltol 1e-3, 5e-4 and 2e-4 (10.95 us) |
| 3d. chgtol 3e-13 | 811 | 2.3 % | 154 | 2.6434 | |
| 3e. chgtol 1e-12 | 773 | 0.1 % | 58 | 2.6442 | |
| 3f. chgtol 1e-13 and pacing to 3.5 ns | 835 | 6.4 % | | | |

The whole ramps of 3b and 3c are `signoff sim signoff/numpipetrim.toml ramp --corner tt` on copies of the tree at commit 4c60dbd with the charge tolerance added to the converter deck. Their trim searches, which kept the default tolerance, gave the same gain errors as run R (-0.131 % at code 8, +0.086 % at code 9).

The charge tolerance is what holds the step down. Its floor of 1e-14 C applies to every charge of every device, and most of the converter's devices are small logic and switch transistors whose charges are a few femtocoulombs, so they set the step at every edge. Raising the floor removes a third of the iterations and most rejected points without moving the power, but it lets the step grow again across the phase edges, and the whole ramp then stops where the first converter did. None of the three attempts is taken, and the deck keeps ngspice's default tolerances.

The budget needs fewer switching events one after another at each edge, most of all in the clock generator, whose 42 lone timepoints a cycle come from its buffer, its two RC receivers and its NAND gates. Such a clock generator must hold the non-overlap between 1.5 ns and 2.5 ns, which it met at ss_cold by 0.09 ns. It was rebuilt later with one receiver a phase (clock generator timepoints note). The best figure is that of the clean-clone run of commit a33c41e, with core_a extracted: 1311 iterations and 17.1 % rejected a cycle at tt (1219 to 1421 and 14.8 % to 19.1 % over the corners, 15.7 to 18.0 CPU minutes a corner), in `signoff/pending`.

### Clean-clone run of commit feaa0d6

In `.ci/run` on a clean clone of commit feaa0d6 (run T), with the flash comparators at scale 8 and the OTA compensation changed, the ramp took 1308, 1318, 1554 and 1425 iterations a cycle and 17.1 %, 16.8 %, 19.7 % and 19.2 % rejected timepoints at tt, ss_cold, ss_hot and ff_cold. At ss_hot the run at reltol 1e-3 stopped with "timestep too small" and the retry at 5e-4 completed, which accounts for its higher count. The ramp took 27.7 to 32.1 CPU minutes a corner, against 15.7 to 18.0 in run S with nearly the same counts, so each iteration cost about 1.7 times as much on the machine that day. The tt figure includes about 4 minutes of the model's block runs.

## Second series: the extraction's fingers and the charge tolerance

In the clean-clone run of commit 5c0f20a every ramp was stopped by its 45-minute limit, so the run time had to come down. The cost of a run is its Newton iterations times the transistors it evaluates, and the extraction of core_a held 242 transistors against 68 in its schematic. Magic writes every finger of a device as a device of its own, and 22 of the 242 were dummies with every terminal on one net.

### Joining the fingers

`layout/reduce.py` joins the fingers that have the same model, gate, bulk, nets, width, length and junction areas and perimeters into one device of m copies, and drops the shorted dummies. `make extraction` writes `build/extracted/core_a_reduced.spice` from `signoff extract`, and `signoff/numpipetrim.toml` names it as core_a's own extraction, so signoff still matches it against the schematic and checks its capacitance against Magic's. core_a then holds 73 transistors and the converter 767 instead of 936.

The first version joined fingers into one device of ng fingers. That is not the same circuit in this kit's PSP model. Two 9.6 um fingers, stand-alone at 0.6 V drain and 0.7 V gate, have 13.79 fF of drain capacitance as two devices, 11.86 fF as one device of ng = 2 and 13.92 fF as one 19.2 um finger, and 101.9 fF, 98.1 fF and 102.3 fF of gate capacitance. `signoff sim signoff/numpipetrim.toml loop --corner tt` gave ota_a_pm_stage1 71.48 degrees with ng against 68.90 degrees on Magic's netlist. With m = 2 both capacitances and the drain current agree with the two fingers in six digits, and the loop bench gave 68.897 degrees with m, as on Magic's netlist. A device of m copies draws its mismatch once, with the kit's sigma for the whole area, as the schematic's ng device does.

| Run, at tt | Iterations a cycle | Rejected | Transistors | Device-iterations of a whole ramp |
|---|---|---|---|---|
| 24-cycle copy of the converter deck, Magic's extraction | 1301 | 16.5 % | 936 | |
| the same, fingers joined with m | 1314 | 16.8 % | 767 | |
| whole ramp, Magic's extraction (`signoff sim ... ramp --corner tt` on 5c0f20a) | 1308 | 17.1 % | 936 | 1.74e8 |
| whole ramp, fingers joined (the same on a copy of the tree with the reduced extraction) | 1316 | 17.3 % | 767 | 1.43e8 |

In the run with the fingers joined, all four corners completed at reltol 1e-3 with every code exact: 1316, 1325, 1229 and 1434 iterations a cycle and 17.3 %, 16.7 %, 15.2 % and 19.1 % rejected timepoints at tt, ss_cold, ss_hot and ff_cold, with four ramps beside each other and the other cores busy.

### The charge tolerance again

The 24-cycle copy with the fingers joined was run with a raised charge tolerance, and the runs that looked worth it were run as whole ramps at tt. Each is a stand-alone ngspice run of the converter deck written on commit 5c0f20a, with the change named, on the first version of the joined netlist (fingers joined with ng), whose capacitances differ by the few per cent given above.

| Change | 24 cycles | Whole ramp at tt |
|---|---|---|
| chgtol 1e-13 | 868 iterations a cycle, 4.8 % rejected | stops at 3.453 us; the last accepted steps grew to 0.15 ns and the next, of up to 0.24 ns, ran into the rise of p2 |
| chgtol 5e-14 | | stops at 1.700 us |
| chgtol 2e-14 | | completes, 1116 iterations a cycle, 13.6 % rejected |
| chgtol 1e-13, pacing every 0.25 ns from 0.25 ns to 5 ns | | stops at 11.950 us, in a step of at most 84 ps while the odd-stage comparators regenerate after p1e falls; 1071 iterations a cycle up to there |
| itl4 = 10 in place of 100 | the same counts as with 100 | |

A raised charge tolerance lets the step grow at the latches and phase edges, and the PSP model has no voltage limiting (its Verilog-A calls no $limit), so a Newton iteration that starts from a poor guess there can diverge. ngspice then starts the retry from the diverged iterate, and no shorter step recovers. Even 84 ps steps are not safe while the comparators regenerate. 2e-14 completed once, but a ramp that stops must run again at a tighter tolerance, which doubles its time, so none of these is taken and the decks keep ngspice's default tolerances. The same itl4 counts show that no timepoint of the 24 cycles needed more than ten iterations, so the limit of 100 costs nothing.

### Where the timepoints go now

At each accepted timepoint of cycles 12 to 23 of the 24-cycle copy (every node saved), the node with the largest third divided difference of its voltage was taken as the one that limits the step. The clock generator came first at about 100 of 283 timepoints a cycle (its NAND stacks, the receivers of its RC delays free1, free2, late1b and late2b, its input buffer and the driver tapers), then the sub-ADC comparators and decoders at about 55, the stage-1 DAC at about 29, the bootstraps at about 19 and pairs B and C at about 18. By offset from the clock edge, each half cycle has about 12 timepoints in the first 0.25 ns, 30 from 1 ns to 2 ns (the fall of a phase) and 38 from 2.5 ns to 4 ns (the rise of the other phase, the decoders and DAC switches).

The clock generator was then rebuilt with one receiver on an RC node of its own for each phase and 38 transistors instead of 64. On the same 24-cycle copy it cut the Newton iterations by 14 % (1129 a cycle) and the rejected timepoints to 14.5 % of those attempted, with the same decisions (clock generator timepoints note).

### Trim deck

The trim deck now holds each point for two cycles. The residue is read at the end of the last amplifying phase of a point, and in both the second and the third cycle OTA A carries into it the stage-2 residue of the same point, so the third cycle adds nothing. At tt, code 8, on the joined extraction, the four residues of 18 cycles agree with those of 22 cycles within 2 uV and the gain error is -0.0843 % against -0.0842 %. The deck took 23900 iterations with 334 transistors, 8.0e6 device-iterations, against 28721 iterations with 503 transistors, 1.44e7, before: 0.55 of it. With the measured run taken as the confirmation where the code stays at 8, a search that keeps code 8 now costs 0.28 of the two decks it ran before. Shorter start-ups of 8 and 6 cycles gave -0.0843 % and -0.0841 %, but every transistor bench keeps the 10 start-up cycles of the plan. With the rebuilt clock generator the deck at code 9 of the tt search in the run below took 20190 iterations with 312 transistors, 6.3e6 device-iterations, 0.44 of the deck of commit 5c0f20a.

### Whole ramp with every change

`signoff sim signoff/numpipetrim.toml ramp settle memory --corner tt,ss_cold -j 6` on commit 9259c70 (fingers joined, the rebuilt clock generator, the shielded trim bank and the 10 mV flash comparators) completed both ramps at reltol 1e-3 with every code exact. At tt it took 1159 iterations a cycle with 14.5 % rejected timepoints and 745 transistors, 1.23e8 device-iterations, and the bench 13.5 CPU minutes with its trim search and the model's block runs. At ss_cold it took 1.23e8 device-iterations with 13.8 % rejected and 11.1 CPU minutes.

### The trim code from the run at code 8

Since commit 6f5d9d7 the ramp bench takes the trim code from the stage-1 run at code 8 and the measured step, as the model bench does, and runs no confirming trim deck; it prints the error that it expects at the chosen code, and trim_mc keeps the full search with its confirmation. This saves one trim deck of 18 cycles at each corner where the code moves, which is every corner here (code 9). The converter run itself is unchanged: run X (`.ci/run` on a clean clone of 6f5d9d7), run Z (the same on d010c10) and run AA (the same on 536a8f9) took the same 1159, 1162, 1108 and 1231 iterations a cycle, 14.5 %, 13.8 %, 14.4 % and 16.4 % rejected timepoints and 1.23e8, 1.23e8, 1.17e8 and 1.30e8 device-iterations at tt, ss_cold, ss_hot and ff_cold as run V, with every code exact. The bench took 16.8, 14.1, 13.7 and 15.1 CPU minutes in run X, 18.6, 15.4, 15.0 and 15.8 in run Z and 15.6, 12.9, 12.6 and 13.3 in run AA, against 18.3, 14.9, 14.2 and 16.0 in run V; the tt figure includes the model's block runs. The device-iteration budget stays open in signoff/pending with the figure of run AA.
