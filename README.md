# numpipetrim

numpipetrim is an 8-bit, 10 MS/s pipelined ADC macro on IHP SG13G2 for the column read-out of a CMOS image sensor. A few converters serve many columns, so a missing code or a DNL error across the 0.8 Vpp differential range would show as column banding. The input is sampled by bootstrapped switches directly onto the stage-1 capacitors. Six 1.5-bit flip-around stages follow, and a 2-bit flash resolves the last residue.

One fully differential two-stage Miller OTA serves two consecutive stages. It amplifies the odd stage's residue while the even stage samples, then the even stage's residue while the odd stage of the next pair samples, so it never rests and has no reset phase. Three such OTAs (A, B and C, the later ones scaled down) serve the six stages. A 4-bit capacitor bank of about 0.24 % steps trims the stage-1 gain at production test, and SystemVerilog logic aligns and adds the 14 stage bits into the output code.

```
 vinp/vinn -> [bootstrap] -> stage 1 --\            stage 3 --\            stage 5 --\
                              |        OTA A          |        OTA B          |        OTA C
                              |  trim  stage 2 --/    |        stage 4 --/    |        stage 6 --/ -> [2-bit flash]
              2 comparators each stage, 3 in the flash -> raw[14:0] -> [correction logic] -> d[7:0], valid
 clk -> [clkgen] -> p1, p1e, p2, p2e        vrefp, vrefn, vcm, vcmi, ibias from outside
```

## Results

The figures of every row at every corner, power by supply, the noise estimate, the trim procedure and what was not verified are in `doc/datasheet.md`. They come from run AA, `.ci/run` on a clean clone of commit 536a8f9 with an empty HOME, which ended `SIGNOFF PASS core_a` and `SIGNOFF PASS numpipetrim`: every one of the 32 items of the numpipetrim spec check passed and all three planted faults were caught. The ramp converts all 128 samples to the ideal code at every corner with core_a extracted, the model agrees with it on every code, every stage decision that differs is within a comparator's offset budget of its threshold, and the stage-1 residues agree within 0.0114 LSB. The model's DNL is at most 0.3121 LSB with no missing code, every phase margin is at least 64.6 degrees, the trim bank steps by 0.2275 % to 0.2551 % a code, and the correction logic routes with no violation and positive slack at both corners. The crossing conditions and the whole converter under mismatch, which CI does not run, are in `doc/notes/crossing-runs.md`. Run Z, `.ci/run` on a clean clone of commit d010c10, before the comparator's timing run had a deck of its own, also ended SIGNOFF PASS for both configurations, with the same ramp counts and model DNL, in 28 minutes and 167 core-minutes.

core_a (OTA A, its sharing switches, the stage-1 summing-node switches and the common-centroid stage-1 array with the trim bank) is drawn in Magic and passes DRC, LVS and extraction in `signoff run signoff/core_a.toml` (72,144 um2, OTA A 1.29 mW at tt). Its summing-node trunks are shielded from the trim plates, so no plate couples more than 0.08 fF to the other side's summing node (`doc/notes/core_a-trim-coupling.md`). Every bench simulates its extraction (capacitance only), with the identical parallel fingers that Magic writes one by one joined into devices of m copies by `layout/reduce.py`, which keeps their currents and charges exactly. The other cells are schematics with estimated wire loads. The layout is shown in `doc/core_a.png` and described in `doc/notes/core_a-layout.md`.

| Ramp run cost in run AA | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| Newton iterations a cycle | 1159 | 1162 | 1108 | 1231 | 800 |
| rejected timepoints (%) | 14.5 | 13.8 | 14.4 | 16.4 | 10 |
| transistors evaluated | 745 | 745 | 745 | 745 | 940 |
| device-iterations of the whole ramp | 1.23e8 | 1.23e8 | 1.17e8 | 1.30e8 | 1.0e8 |
| reltol that completed | 1e-3 | 1e-3 | 1e-3 | 1e-3 | |
| CPU minutes, trim run at code 8 (and at tt the model's block runs) included | 15.6 | 12.9 | 12.6 | 13.3 | |

Against the clean-clone run of commit 5c0f20a (1.74e8 device-iterations at tt), the joined fingers, the clock generator of one receiver a phase and the two-cycle trim points took the ramp to 0.70 of its cost and the stage-1 trim deck to 0.44. The iteration, rejection and device-iteration budgets are still not met and stay in `signoff/pending` with their best figure (`doc/notes/ramp-runtime.md`, `doc/notes/clocking-solver-cost.md`). The ramp bench's time-out is 60 minutes, more than three times its 15.6 minutes at tt in run AA, the fastest recorded, and three times the 18.6 minutes of run Z on a slower day.

## Set-up and use

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus shim (`ivlng`), xschem, Magic, Netgen, KLayout with its Python module, Icarus Verilog, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with pytest (and matplotlib from `requirements-plots.txt` for `make plots` alone), the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the typical ramp (trim search, then the whole converter through 128 samples, printing every code and its error):

```
make ramp
```

Run the tests (pytest, the correction-logic bench in Icarus, and `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages and then runs `make test`. `make layout` draws core_a in Magic and writes build/layout/core_a.gds, and `make test` builds it first.

Draw the datasheet plots and its figure table from the run folders of a sign-off run (`RUN` defaults to `build/signoff/numpipetrim`, and `MODEL_CORNER` names the corner of the model plots):

```
make plots RUN=build/signoff/numpipetrim MODEL_CORNER=ss_cold
```

Run the crossing conditions and the whole converter under mismatch, which CI does not run (results in `doc/notes/crossing-runs.md`):

```
make crossing
make mismatch
```

In run AA, `.ci/run` took 24 minutes on eight cores and 138 CPU minutes. Each simulation runs on one thread, so the core-minutes below are the summed run times of each bench's runs, taken from the times of their run folders, and the device-iterations are the Newton iterations that every ngspice run prints times the transistors of its netlist, both by `python3 tools/cost_table.py build/signoff/numpipetrim` on that run's folders. The table is that output grouped by the plan's simulation-time table, with core_a's times from its own sign-off report.

| Bench | Runs | Core-minutes in run AA | Device-iterations | Plan's core-minutes |
|---|---|---|---|---|
| ramp (trim run at code 8 and whole converter, model block runs at tt) | 4 corners | 54.5 | 5.51e8 | 60 |
| trim_mc | 20 mismatch samples | 18.9 | 2.05e8 | 25 |
| comparator (threshold search) and comparator_timing | 20 samples and a nominal timing run at each of 4 corners | 8.6 | 8.82e7 | 12 |
| loop, settle, memory, clkgen | 4 corners each | 19.9 | 2.07e8 | 25 |
| model (block runs and model) | 4 corners | 15.3 | 1.46e8 | 12 |
| trim_steps | tt | 1.3 | 1.50e7 | 4 |
| planted faults (model and loop at 4 corners each, logic) | | 18.6 | 1.71e8 | 20 |
| flow (OpenROAD on 2 threads), logic | | 1.0 | | |
| core_a: DRC, LVS, extraction, supply bench, planted layout fault | | under 0.5 | | |
| in all | | about 139 | 1.38e9 | about 170 |

This is within the plan's 170 core-minutes. The model bench is over its share and stays in `signoff/pending` with the ramp's counts. On a day three times slower the same run would take about 72 minutes on eight cores, and on two cores about 70 minutes on a day like run AA's; both are estimates from run AA's times, and neither was run. The planted fault model_flash_tap runs in a patched copy that signoff removes afterwards, so its transistors were counted from the unpatched netlists, which the patch, a moved ladder tap, leaves with the same transistors.

## Macro ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | analog input, 0.8 Vpp differential around 0.6 V |
| clk | in | conversion clock, 10 MHz, 48 % to 52 % duty |
| rst_n | in | reset of the correction logic, active low |
| vrefp, vrefn | in | 0.8 V and 0.4 V references |
| vcm | in | 0.6 V common mode |
| vcmi | in | 0.3 V summing-node bias of the OTAs |
| ibias | in | 10 uA bias current |
| trim[3:0] | in | static stage-1 gain trim code, 8 is nominal |
| d[7:0], valid | out | output code, 4 clock cycles after its sample |
| vdda, vddd, vss | supply | 1.2 V analog and digital supplies, one ground |

## Timing

p1 is high while clk is high and p2 while clk is low. The early phases p1e and p2e fall about 1 ns before p1 and p2. Stage 1 samples at the fall of p1e, which follows the fall of clk. Odd stages and the flash decide just after the fall of clk, and even stages just after its rise, so the correction logic takes odd stages and the flash on the rising edge and even stages on the falling edge, half a cycle after each decision. The code of the sample taken in cycle n is registered at the rising edge that starts cycle n + 4.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a file |
| spice | hand-written levels above the leaves: sub-ADC, flash, stage pairs, converter core |
| layout | Magic script of core_a, its EXTBlock step and its plot |
| rtl | correction logic |
| model | real-number SystemVerilog model of the converter and its runner |
| flow | OpenROAD flow configuration and constraints of the correction logic |
| benches | ngspice decks and command benches of `signoff` |
| numpipetrim | Python trim procedure, ramp judgement, the model's parameter runs and its measurements |
| tools | crossing table, datasheet table, plots and the cost table of a sign-off run |
| signoff | sign-off configurations of the converter and of core_a, the locked limits, the crossing configuration and the pending list |
| tests | pytest cases, the Icarus bench of the correction logic, planted faults |
| doc | design review, notes on design failures, the core_a layout plot |
