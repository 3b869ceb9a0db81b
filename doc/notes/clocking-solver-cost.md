# Clock generator and the converter's timepoints

## Design

Each phase of clkgen is one inverter, the receiver, on an RC node of its own. Node go1 is charged through a 0.5 um by 20 um rppd resistor from p2_a, the predriver node of phase 2, so it rises only once phase 2 has ended. Its capacitance is an NMOS and a PMOS gate of 5 um by 2 um each. The receiver drives p1_a, and p1_a drives the main driver of p1, the two-inverter complement chain of p1b and a NOR gate that makes p1e from p1_a and ckb. The phase ends when the stop NMOS on go1 turns on. Its gate is late1, which ckb charges through a 0.5 um by 10 um rppd resistor into an 8 um by 8 um MIM capacitor after the clock falls, and which clk clears when the clock rises again. Phase 2 is the same with clk and ckb exchanged. The only clock buffer is the inverter that makes ckb, so clk itself drives the late2 resistor, the late1 clear device and the p2e NOR gate (about 30 um of gate).

The cell has 38 transistors (64 before). After a clock edge the events follow in this order (benches/clkgen.sp at tt on commit fba4bf8, fourth cycle):

| Time after the fall of clk (ns) | Event |
|---|---|
| 0.17 | p1e falls (NOR gate on ckb), late2 is cleared |
| 0.47 | late1 passes half supply |
| 0.76 | the stop NMOS pulls go1 through half supply |
| 1.00 | p1 falls, p1_a starts to charge go2 |
| 3.01 | p2 rises, then p2e, p2b and p2eb |

The non-overlap runs from the fall of p1 to the rise of p2. It contains the go2 RC delay, one receiver, and the difference between the rise of the p2 driver and the fall of the p1 driver. Because only one gate sits in the gap, the gap moves little with the MOS corner, and the resistor's 10 % corner is now the larger part of its spread.

## Cause

Each switching event that follows another after a clock edge costs the converter's transient 10 to 25 timepoints, and a gate with a slow input costs the most. In a 24-cycle converter run with the previous clkgen, 35 clkgen nets and phases crossed half supply after each clock edge, the last of them 4.7 ns after it. Four of them were receivers of slow RC nodes: the late-fall receiver and the feedback receiver of the phase that ends, and after the new phase began, the same two of the other phase being reset through their resistors, alone 3.5 ns and 4.7 ns after the edge. The phase edges also passed through a NAND gate and a three-stage taper.

Taking at each accepted timepoint the node with the largest third divided difference times the cube of the step, clkgen nets set 102 of the 282 accepted timepoints a cycle (cycles 8 to 24 of that run), and the phases themselves about 40 more. The same analysis of the run with attempt E below gives 36 of 258. In that run 20 clkgen nets and phases crossed half supply after each edge, the last 3.1 ns after it, and two of them were slow-input gates (the receiver and the stop NMOS).

## How the attempts were run

Every converter count below comes from a stand-alone `ngspice -b` run of a 24-cycle converter deck in the ramp bench's form at tt, trim code 8, on the cells of commit d5c3df5 (core_a extracted, its parallel fingers merged), with only the clkgen subcircuit replaced. The counts are ngspice's `rusage` over the whole run, start-up included. Each run also wrote clk, the phases, OTA A's outputs and raw0 to raw14, and a script compared them with the same deck on the previous clkgen. The raw bits were read 45 ns after each of the 48 clock edges, and the stage-1 residue 0.2 ns before each fall of p2e. The clkgen figures of the attempts come from benches/clkgen.sp at each corner, run in ngspice with the prototype netlist in place of the cell. The prototype netlists and the converter decks are not kept in the tree.

## Attempts

| Attempt | Transistors | nonoverlap, least to greatest over tt, ss_cold, ss_hot, ff_cold (ns) | Iterations | Accepted | Rejected |
|---|---|---|---|---|---|
| previous cell | 64 | 1.652 to 2.416 | 31538 | 6874 | 1386 |
| A. previous cell with a set PMOS on each RC node, clk straight into the phase-1 gate, p1eb and p2eb from the early phases, the complement chain from the predriver | 58 | 1.678 to 2.420 | 30168 | 6642 | 1338 |
| B. slow RC node rising into the top of a NAND stack, no receiver inverter | 50 | 2.110 (ff_cold) to 3.300 (ss_cold), three corners, not tuned | not run | | |
| C. the phase as a NAND of its non-overlap node and its late-delayed clock, one gate from the RC node to the predriver | 48 | 1.854 to 2.599, three corners | not run | | |
| D. receiver on the RC node, stop NMOS from the late node, 19 um resistor, 12/24 um drivers | 40 | 1.817 to 2.095 | 28633 | 6538 | 1304 |
| D with a 20 um non-overlap resistor | 40 | | 28222 | 6492 | 1218 |
| the same with a 12 um stop NMOS | 40 | | 28246 | 6493 | 1215 |
| D with a 20 um resistor and 1.05 fF of wiring per inner net, to see the scatter | 40 | | 28207 | 6480 | 1214 |
| D with a 20 um resistor and 6/12 um drivers, receiver and predriver scaled alike | 40 | | 26922 | 6277 | 1067 |
| the same with 18/36 um drivers | 40 | | 28293 | 6552 | 1165 |
| the same with 9/18 um drivers | 40 | | 27597 | 6345 | 1167 |
| the same with 12/24 um drivers and no second clock inverter (clk drives what ck drove) | 38 | | 27396 | 6383 | 1053 |
| E. D with a 20 um resistor, 9/18 um drivers and no second clock inverter | 38 | 1.856 to 2.119 | 27097 | 6320 | 1067 |
| present cell, E with a 2/4 um complement predriver (2.25/4.5 um in E) | 38 | 1.863 to 2.128 | 27100 | 6311 | 1067 |

The raw bits of every run that was made agreed with those of the previous cell at every one of the 48 clock edges, and for the present cell the 14 stage-1 residues from 1 us on agreed within 3 uV.

A saved about 10 accepted timepoints a cycle. The reset transitions it removed lay in the paced window after each edge, where the solver's breakpoints every 0.5 ns keep the step short in any case. B and C failed nonoverlap_max at ss_cold. A rising RC node has to reach the switching point of a two-NMOS stack, which lies well above half supply at 1.08 V and -40 C, so in C the NAND gate switched 0.85 ns after its input passed 0.6 V at ss_cold, against 0.25 ns at ff_cold. D puts a plain inverter on the RC node, whose switching point stays near half supply at every corner, and it narrowed the spread from 1.45 to 1.15 between the slowest and the fastest corner. A wiring change of 5 % moved the counts by 0.2 %, so the differences of a few percent between the variants of D are real. Weaker drivers give slower phase edges and fewer rejected timepoints. The 6/12 um drivers were not taken, because they stretch the rise of p2 to 0.75 ns at ss_cold.

## Result

The present cell cuts the 24-cycle run by 14.1 % in Newton iterations (1129 a cycle against 1314), 8.2 % in accepted timepoints (263 a cycle against 286) and 23 % in rejected timepoints, and rejected timepoints fall from 16.8 % to 14.5 % of those attempted. The plan's budgets of 800 iterations and 10 % rejected timepoints are still far off, because most of what remains follows the converter's own switching after each phase edge. The ramp bench itself was not run with the present cell.

The same pair of decks with the ss_cold models, 1.08 V and -40 C (the sources otherwise as at tt) took 31609 iterations, 6816 accepted and 1356 rejected timepoints with the previous cell, and 27203, 6282 and 964 with the present one. Their raw bits agree at every clock edge from 250 ns on. In the first five half cycles after the supply ramp the flash bits (raw12 to raw14) differ, which lies inside the 10 start-up cycles that every transistor bench discards.

From `signoff sim signoff/numpipetrim.toml clkgen --corner C` on commit fba4bf8:

| Corner | nonoverlap_ns | nonoverlap_max_ns | early_ns | sample_delay_ns | clkgen_power_uw |
|---|---|---|---|---|---|
| tt | 1.977 | 2.010 | 0.829 | 45.26 | 49.4 |
| ss_cold | 1.996 | 2.053 | 1.237 | 44.87 | 36.0 |
| ss_hot | 2.078 | 2.128 | 1.154 | 44.87 | 37.2 |
| ff_cold | 1.863 | 1.887 | 0.609 | 45.56 | 66.1 |

From `signoff sim signoff/crossing/crossing.toml clkgen --corner ff_hot,ff_hot_low,ss_cold_high,tt_low,tt_high,ss_bcs,ff_wcs -j 2 --schematic` on the same commit:

| Condition | nonoverlap_ns | nonoverlap_max_ns | sample_delay_ns |
|---|---|---|---|
| ff_hot | 1.890 | 1.915 | 45.57 |
| ff_hot_low | 1.898 | 1.931 | 45.45 |
| ss_cold_high | 2.060 | 2.093 | 45.06 |
| tt_low | 1.968 | 2.009 | 45.17 |
| tt_high | 1.974 | 2.003 | 45.33 |
| ss_bcs | 1.635 | 1.689 | 45.50 |
| ff_wcs | 2.244 | 2.270 | 45.01 |

The resistor corner now sets the ends of the range. ss_bcs and ff_wcs pair the resistor with the opposite MOS corner, so they give the shortest and the longest gaps, with 0.135 ns and 0.230 ns of margin. The previous cell ranged from 1.709 ns (ff_hot) to 2.135 ns (ss_bcs) at these conditions, 0.209 ns and 0.365 ns from the limits, and came within 0.084 ns of 2.5 ns at ss_cold.

## Caveats

- The rising edges of p1 and p2 are slower than before, because only the receiver and the driver follow the RC node. In benches/clkgen.sp on commit fba4bf8 (d5c3df5 for the previous cell), from 10 % to 90 % of the supply, p2 rises in 0.35 ns at tt and 0.60 ns at ss_cold (0.10 ns and 0.14 ns before), while the falling edges take 0.11 ns to 0.17 ns (0.08 ns to 0.12 ns before). p2 reaches 0.4 V, near where a switch with its source on vss starts to conduct, 65 ps before half supply at tt and 91 ps at ss_cold (17 ps before at tt).
- The stop NMOS holds its go node low against the resistor from the other phase's predriver for about 2.4 ns of each half cycle, until that phase begins. About 120 uA flows meanwhile, an estimated 7 uW at tt, while the cell as a whole takes 1.7 uW more than the previous one.
- If you change the output loads, the receiver or the drivers, run the four corners and the crossing conditions again, because the gap contains the difference between one driver's rise and the other's fall.
