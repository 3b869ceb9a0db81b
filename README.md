# numpipetrim

numpipetrim is an 8-bit, 10 MS/s pipelined ADC macro on IHP SG13G2 for the column read-out of a CMOS image sensor. A few converters serve many columns, so a missing code or a DNL error across the 0.8 Vpp differential range would show as column banding. The input is sampled by bootstrapped switches directly onto the stage-1 capacitors. Six 1.5-bit flip-around stages follow, and a 2-bit flash resolves the last residue.

One fully differential two-stage Miller OTA serves two consecutive stages. It amplifies the odd stage's residue while the even stage samples, then the even stage's residue while the odd stage of the next pair samples, so it never rests and has no reset phase. Three such OTAs (A, B and C, the later ones scaled down) serve the six stages. A 4-bit capacitor bank of about 0.22 % steps trims the stage-1 gain at production test, and SystemVerilog logic aligns and adds the 14 stage bits into the output code.

```
 vinp/vinn -> [bootstrap] -> stage 1 --\            stage 3 --\            stage 5 --\
                              |        OTA A          |        OTA B          |        OTA C
                              |  trim  stage 2 --/    |        stage 4 --/    |        stage 6 --/ -> [2-bit flash]
              2 comparators each stage, 3 in the flash -> raw[14:0] -> [correction logic] -> d[7:0], valid
 clk -> [clkgen] -> p1, p1e, p2, p2e        vrefp, vrefn, vcm, vcmi, ibias from outside
```

## Results

The figures of every row at every corner, power by supply, the noise estimate, the trim procedure and what was not verified are in `doc/datasheet.md`. They come from run T, `.ci/run` on a clean clone of commit feaa0d6. It gave `SIGNOFF PASS core_a`, and every one of the 28 items of the numpipetrim spec check passed, but `signoff run signoff/numpipetrim.toml` ended in `SIGNOFF FAIL`, because the planted fault ota_b_compensation was not caught: the loop bench's clocked common-mode run stopped with "timestep too small" at tt on the faulty OTA B, so its row gave no value. The clocked run's largest step was then moved from 0.2 ns to 0.5 ns, with which `signoff sim` of the loop bench completes at the four corners (the same margins) and catches the fault at all four (doc/notes/ota-a-margin-extracted.md). No clean-clone run with that change is recorded here. Every locked row is met in run T: the ramp converts all 128 samples to the ideal code at every corner with core_a extracted, the model agrees with it on every sample, the model's DNL is at most 0.47 LSB (ss_cold) with no missing code, every phase margin is at least 64.8 degrees, and the correction logic routes with no violation and positive slack at both corners. The crossing conditions and the whole converter under mismatch, which CI does not run, are in `doc/notes/crossing-runs.md`.

core_a (OTA A, its sharing switches, the stage-1 summing-node switches and the common-centroid stage-1 array with the trim bank) is drawn in Magic and passes DRC, LVS and extraction in `signoff run signoff/core_a.toml` (69,727 um2, OTA A 1.29 mW at tt). Every bench simulates its extraction (capacitance only). The other cells are schematics with estimated wire loads. The layout is shown in `doc/core_a.png` and described in `doc/notes/core_a-layout.md`.

The ramp bench counts 936 transistors in the simulated netlists, against the plan's 800, because the extracted core_a holds the dummy devices of its matched rows and splits even finger counts into two-finger units (762 transistors in the schematic converter).

| Ramp run cost in run T | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| Newton iterations a cycle | 1308 | 1318 | 1554 | 1425 | 800 |
| rejected timepoints (%) | 17.1 | 16.8 | 19.7 | 19.2 | 10 |
| reltol that completed | 1e-3 | 1e-3 | 5e-4 | 1e-3 | |
| CPU minutes, trim search (and at tt the model's block runs) included | 31.9 | 27.7 | 32.1 | 30.1 | 25 |

The iteration and rejection budgets are not met after three recorded attempts and stay in `signoff/pending` with their best figure (see `doc/notes/ramp-runtime.md`). The iteration counts at tt, ss_cold and ff_cold are those of run S on commit a33c41e within 0.5 %, but each iteration took about 1.7 times as long on this machine in run T, so the CPU minutes, which the budget counts, exceed 25. At ss_hot the first try stopped with "timestep too small" and the retry at reltol 5e-4 completed.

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

In run T, `.ci/run` took about 50 minutes on eight cores. Each simulation runs on one thread, so the core-minutes below are the summed run times of each bench's runs, taken from the times of their run folders. The benches that run S also had took about 164 core-minutes in run S on commit a33c41e, without the model, logic and flow benches. Iteration counts did not change between the two runs, so most of the rise is the machine's speed in run T, and the rest is the model bench, the model fault and the loop bench's shorter step.

| Bench | Runs | Core-minutes in run T |
|---|---|---|
| ramp (trim search and whole converter, model block runs at tt) | 4 corners | 123.2 |
| trim_mc | 20 mismatch samples | 71.6 |
| settle | 4 corners | 27.1 |
| model (block runs and model) | 4 corners | 20.6 |
| memory | 4 corners | 16.0 |
| comparator | 20 samples and a nominal run at each of 4 corners | 15.1 |
| loop | 4 corners | 11.8 |
| clkgen | 4 corners | 3.5 |
| flow (OpenROAD on 2 threads) | | 1.2 |
| logic | | under 0.1 |
| planted faults (loop and model at 4 corners each, logic) | | 26.5 |
| core_a: DRC, LVS, extraction, supply bench, planted layout fault | | under 0.5 |
| in all | | about 317 |

This is above the plan's 200 core-minutes, and on a machine of two cores at run T's speed CI would not finish within its 120 minutes.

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
| tools | crossing table, datasheet table and plots |
| signoff | sign-off configurations of the converter and of core_a, the locked limits, the crossing configuration and the pending list |
| tests | pytest cases, the Icarus bench of the correction logic, planted faults |
| doc | design review, notes on design failures, the core_a layout plot |
