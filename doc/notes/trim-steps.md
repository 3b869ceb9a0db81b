# Trim bank weights and steps

The stage-1 trim bank is measured by one transient of the stage-1 bench loaded by stage 2 (benches/stage1.spice, the bench of the trim procedure). The bench's trim sources step through the codes while the input alternates between the two inner trim points, Vref/4 minus and plus 60 mV. Every code gets one point on each side of the transition, and the last code two more, at minus and plus 90 mV, that give the slope. Each point is held for two cycles, as in the trim deck, and read in its second. The code changes 5 ns into the sampling phase of a code's first cycle, while stage 1 samples and OTA A serves stage 2. The input changes in the amplifying phase before its cycle. The start-up ends on the upper point, so that every pair follows the same input and OTA A carries the same residue into it.

| Run | Codes, in order | Cycles |
|---|---|---|
| weights, in the model bench | 9, 10, 12, 0, 8 | 10 start-up + 24 = 34 |
| trim_steps bench | 9, 10, 12, 0, 7, 15, 8 | 10 start-up + 32 = 42 |

The slope and the DAC step of a flip-around stage both follow (Cs + trim)/Cf, so at every code the residue is (1 + k + S/Vref) x - S d + o. The loop-gain factor k is shared by all codes, and the step S and offset o belong to each code. One least-squares fit over every point gives them, and the gain error of a code is S/Vref - 1, which is the residue gap at the transition over Vref, less one, as the trim procedure defines it. Each point must decide 0 below the transition and +1 above it, or the reading fails and names the code and point. The bit weights come from a second fit, error = base + the sum of each set bit's weight, which needs five codes that set and clear every bit. With more codes the largest departure of a measured code from that fit shows whether the bank adds its groups linearly.

Only the weights are used.

The first version held each point for one cycle (22 and 26 cycles). At tt its gain errors came out about 0.05 % below the trim deck's at every code, which cancels in the weights, but at ss_cold they did not. In the model bench of the clean-clone run U (commit d6a06d1) it gave bit 3 a weight of 1.397 % at ss_cold, and the gain errors at codes 0, 8 and 9 were -1.519 %, -0.122 % and +0.157 %, where the trim deck, with the same header and netlist and each code held from the start, gives -2.1005 %, -0.2275 % and +0.0112 %. The first point after each code change was the furthest off. With an extra cycle at the upper point after each code change the weights were still 0.15 % off at bit 3. With every point held for two cycles the run gives -2.1113 %, -0.2265 % and +0.0119 %, and bit 3 1.8848 % against 1.873 % from the trim decks, so the points are now held for two cycles. These runs are stand-alone calls of trim.measure and trim.measure_weights on the ss_cold header and netlist of run U, and the scripts that made them are not kept. At tt, `signoff sim signoff/numpipetrim.toml trim_steps --corner tt` with two-cycle points gives -0.1718 % at code 8 against -0.1698 % from the trim deck, and the same weights within 0.0002 % as with one-cycle points.

## Accuracy

The trim deck (trim.measure, then 22 cycles a code, four points held for three cycles each) was run by hand at codes 8, 9, 10, 12, 0, 7 and 15, one after another, with the tt header and the extracted netlist that signoff wrote for the trim_steps run. Its deck text is the same at e905f27 as at 5c0f20a. The weights from those runs are the gain error at 9, 10 and 12 less that at 8, and at 8 less that at 0. The trim_steps column is `signoff sim signoff/numpipetrim.toml trim_steps --corner tt` at 151613a, and the model column is the weights run inside `signoff sim signoff/numpipetrim.toml model --corner tt` at 6fff0f6.

| Bit | Trim decks | trim_steps (26 cycles, one-cycle points) | Model bench (22 cycles, one-cycle points) |
|---|---|---|---|
| 0 | 0.0644 % | 0.0645 % | 0.0637 % |
| 1 | 0.5173 % | 0.5173 % | 0.5164 % |
| 2 | 0.9835 % | 0.9830 % | 0.9822 % |
| 3 | 1.9784 % | 1.9768 % | 1.9777 % |

Every weight is within 0.002 % of gain of the trim decks', against the 0.02 % that the model needs. The trim decks also follow superposition: codes 7 and 15 gave -0.4973 % and +1.4811 %, and code 0 plus the weights gives -0.4973 % and +1.4811 %. An earlier, uncommitted version of the run with all four points at every code (38 cycles for seven codes) gave weights within 0.0016 % of the trim decks' too, so the pairs lose nothing that the model needs.

A shorter run is possible. With k and the offset taken from the last code, one point above the transition at each other code gives its step, which would make the model's run 18 cycles instead of 22. It then checks only one side of the transition at those codes, so the pair is kept.

## Trim steps bench

`benches/trim_steps.py` runs the 42-cycle version on core_a extracted at tt and prints each code's gain error, each bit's weight and its share per unit (weight over 2 to the bit), and the 15 steps between neighbouring codes. The steps come from the weights, which is valid where the bank adds its groups linearly. Codes 7 and 15 are measured to show that it does: `superposition_departure_pct` is the largest difference between a measured code and the weights' sum. The rows trim_step_min and trim_step_max hold every step and every share per unit between 0.15 % and 0.30 %. They are judged at tt alone, because the code is chosen at 1.2 V and 27 C. The model bench measures the weights at every corner and prints them.

With the present core_a layout the rows are missed. The bit-0 group moves the gain by 0.0645 % against 0.2166 % drawn, and the steps alternate between 0.0645 % and 0.40 % to 0.45 %. The figures are from `signoff sim signoff/numpipetrim.toml trim_steps --corner tt` at 151613a:

| Figure | Value |
|---|---|
| bit 0, 1, 2, 3 weight | 0.0645 %, 0.5173 %, 0.9830 %, 1.9768 % |
| steps 0 to 1, 2 to 3 and every other odd step | 0.0645 % |
| steps 1 to 2, 5 to 6, 9 to 10, 13 to 14 | 0.4528 % |
| steps 3 to 4, 11 to 12 | 0.4012 % |
| step 7 to 8 | 0.4121 % |
| trim_step_min_pct, trim_step_max_pct | 0.0645, 0.4528 |
| superposition_departure_pct | 0.0001 |
| cycles, iterations a cycle, transistors | 26, 1334, 503 |
| cpu_minutes | 1.36 (1.68 in a run of the same code before it was committed) |

The cause is in the layout. In the extracted netlist of that run, the trim0p plate couples 4.22 fF to sum1n and 0.76 fF to sum1p, and trim0n couples 0.61 fF to sum1n and 0.17 fF to sum1p. A selected plate follows its side's Cs bottom plate, so its coupling to the other side's summing node counts against its unit. Bit 0 then adds about 0.66 fF a side instead of 2.17 fF, 0.30 of a unit, close to the 0.0645 % measured. The fix is in core_a (a shielded summing-node trunk, with equal couplings on the two sides). The rows stay missed until it lands.

## Trim search

The search measures at code 8, picks the code and confirms it. When it picked code 8 again it ran the same deck a second time in the same mismatch draw, which gives the same figure. The run at code 8 is now the confirmation when the code stays at 8, so such a search costs one stage-1 run instead of two. A pytest case replaces ngspice and fails if a deck is run twice.

## Open observation

In `signoff sim signoff/numpipetrim.toml trim_mc --corner tt -j 2` on the shielded bank (commit 77bf658 of the layout, 20 samples), samples 4 and 6 read code 9 less code 8 as 0.175 % and 0.180 %, against 0.241 % to 0.246 % in the other 17 samples that ran both codes. The kit's MIM mismatch of a 1.15 um unit (0.87 %) can't explain a difference of that size. One possible cause is a stage-2 decision that changes between the two codes at a trim point whose stage-1 residue lies near a stage-2 threshold, which moves OTA A's memory term, but this was not looked into. Both samples were trimmed within the row (0.111 % at most over the 20).

## Code step of the trim search

With the shielded bank, the search still picked its code with the drawn step, one small unit over Cf (0.2166 %), while the bank steps by 0.2443 % a code on average (code 15 less code 0 over 15, trim_steps at tt on commit 73a0950). The plates' wiring also couples to their own summing node, which adds to every weight. For a part 1 % off at code 8 the drawn step gives 4.6 codes and picks code 13, which leaves +0.22 %, outside the 0.15 % row, while the measured step gives code 12 and -0.02 %. The 20 trim_mc samples at tt all lay within 0.3 % of zero, so they did not show it. The search now picks with `levels.TRIM_CODE_STEP`, the measured step, and `tests/test_trim.py` checks the case of a part 1 % off.
