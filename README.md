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

core_a (OTA A, its sharing switches, the stage-1 summing-node switches and the common-centroid stage-1 array with the trim bank) is drawn in Magic, and every bench below simulates its extraction (capacitance only). The other cells are schematics with estimated wire loads. Rows of the model, the logic bench and the flow have no figure yet and are listed in `signoff/pending`. Every figure comes from run S, `.ci/run` on a clean clone of commit a33c41e (`signoff run signoff/numpipetrim.toml` and `signoff run signoff/core_a.toml`), read from its report and run logs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ramp_typical at tt, ramp_corners at every corner: worst code error over the 128-sample ramp (LSB) | at most 1 at tt, 1.5 extracted | 0 | 0 | 0 | 0 |
| power, all supply and reference sources during the ramp (mW) | at most 7 at tt | 2.656 | 2.229 | 2.190 | 3.204 |
| ota_a_pm_stage1 (deg) | at least 55 | 59.1 | 70.1 | 60.1 | 57.5 |
| ota_a_pm_stage2 (deg) | at least 55 | 83.7 | 96.7 | 82.8 | 84.5 |
| ota_b_pm (deg) | at least 55 | 72.8 | 85.3 | 72.5 | 73.1 |
| ota_c_pm (deg) | at least 55 | 64.3 | 76.1 | 64.0 | 63.9 |
| cmfb_pm (deg) | at least 55 | 97.5 | 100.7 | 99.2 | 96.5 |
| residue_settling, error at 40 ns at stage 2's sampling plate (%) | at most 0.1 | 0.0003 | 0.022 | 0.0019 | 0.0002 |
| memory_stage1 (LSB) | at most 0.1 | 0.017 | 0.037 | 0.024 | 0.010 |
| comparator_offset_subadc_high, mean minus and plus 3 sigma of 20 samples (mV) | within 50 | -27.7, 32.4 | -28.5, 33.4 | -28.1, 32.5 | -27.9, 32.8 |
| comparator_offset_subadc_low (mV) | within 50 | -16.9, 21.7 | -18.9, 22.8 | -16.4, 21.9 | -17.9, 21.9 |
| comparator_offset_flash_f2 (mV) | within 20 | -16.8, 14.0 | -16.0, 13.5 | -16.6, 14.1 | -17.0, 14.1 |
| comparator_offset_flash_f1 (mV) | within 20 | -13.0, 10.9 | -12.0, 10.3 | -13.7, 11.4 | -12.2, 10.3 |
| comparator_offset_flash_f0 (mV) | within 20 | -13.4, 15.0 | -12.8, 13.9 | -13.7, 15.1 | -12.9, 14.4 |
| comparator_decision, worst position (ns) | at most 2 | 0.82 | 1.37 | 1.45 | 0.53 |
| nonoverlap_min and nonoverlap_max, each phase on its converter fan-out (ns) | 1.5 to 2.5 | 1.868, 1.882 | 2.397, 2.416 | 2.239, 2.260 | 1.652, 1.663 |
| stage2_sample_delay (ns) | at least 42 | 45.28 | 44.27 | 44.50 | 45.73 |
| trim code chosen at 1.2 V and 27 C | | 8 | 8 | 8 | 8 |

Every row above is met. The crossing conditions outside CI and the whole converter under mismatch are in `doc/notes/crossing-runs.md`: every row holds at seven crossing conditions except the flash offsets at ff with 1.08 V and 85 C (-24.0 mV and +27.7 mV), which is listed in `signoff/pending`, and the ramp on five mismatch samples gives every code within one code of ideal. Those runs were made on the schematic of core_a, not on its extraction.

The twenty mismatch samples of trim_mc at tt give a stage-1 gain error of 0.022 % to 0.189 % at code 8 and 0.022 % to 0.123 % after trim (row gain_error_trimmed, at most 0.15 %).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed (%) | 0.074 | 0.031 | 0.056 | 0.166 | 0.189 | 0.059 | 0.083 | 0.031 | 0.057 | 0.087 |
| trimmed (%) | 0.074 | 0.031 | 0.056 | 0.104 | 0.123 | 0.059 | 0.083 | 0.031 | 0.057 | 0.087 |

| Sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed (%) | 0.108 | 0.144 | 0.022 | 0.085 | 0.138 | 0.116 | 0.113 | 0.037 | 0.051 | 0.064 |
| trimmed (%) | 0.044 | 0.078 | 0.022 | 0.085 | 0.072 | 0.052 | 0.048 | 0.037 | 0.051 | 0.064 |

core_a passes DRC, LVS and extraction in `signoff run signoff/core_a.toml` (SIGNOFF PASS), with an area of 69,322 um2 (164.4 um by 421.7 um) and 1.29 mW of OTA A power at tt against the architecture's 1.5 mW. Its planted fault, one trim unit's bottom plate on the wrong trim node, is caught by LVS. The layout is shown in `doc/core_a.png`, drawn by `layout/plot.py`, and described in `doc/notes/core_a-layout.md`.

The ramp bench counts 936 transistors in the simulated netlists, against the plan's 800. The extracted core_a holds the dummy devices of its matched rows and splits even finger counts into two-finger units, so it counts more devices than its schematic (762 transistors in the schematic converter). The ramp of each corner runs the trim search at 1.2 V and 27 C of its process, then the whole converter from a supply ramp through 10 start-up cycles, 128 samples and 4 latency cycles, with the correction logic, and it completed at reltol 1e-3 at every corner.

| Ramp run cost in run S | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| Newton iterations a cycle | 1311 | 1322 | 1219 | 1421 | 800 |
| rejected timepoints (%) | 17.1 | 16.6 | 14.8 | 19.1 | 10 |
| CPU minutes, trim search included | 16.6 | 16.7 | 15.7 | 18.0 | 25 |

The iteration and rejection budgets are not met after three recorded attempts and stay in `signoff/pending` with their best figure (see `doc/notes/ramp-runtime.md`).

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

Run the crossing conditions and the whole converter under mismatch, which CI does not run (results in `doc/notes/crossing-runs.md`):

```
make crossing
make mismatch
```

In run S, `.ci/run` took 40 minutes on eight cores. Each simulation runs on one thread, so the core-minutes below are the summed run times of each bench's runs, taken from the times of their run folders.

| Bench | Runs | Core-minutes |
|---|---|---|
| ramp (trim search and whole converter) | 4 corners | 68.2 |
| trim_mc | 20 mismatch samples | 44.5 |
| settle | 4 corners | 15.4 |
| memory | 4 corners | 13.5 |
| comparator | 20 samples and a nominal run at each of 4 corners | 13.2 |
| loop | 4 corners | 4.2 |
| clkgen | 4 corners | 3.3 |
| planted fault ota_b_compensation (loop rerun) | | 1.2 |
| core_a: DRC, LVS, extraction, supply bench, planted layout fault | | under 0.3 |
| in all | | about 164 |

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
