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

The figures below are from the schematic (leaf cells with estimated wire loads). No layout is drawn yet, so none is extracted. Rows of the model, the logic bench and the flow have no figure yet and are listed in `signoff/pending`. Every figure comes from run R, `.ci/run` on a clean clone of commit 1859191 (`signoff run signoff/numpipetrim.toml`), read from its report and run logs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ramp_typical at tt, ramp_corners at every corner: worst code error over the 128-sample ramp (LSB) | at most 1 at tt, 1.5 extracted | 0 | 0 | 0 | 0 |
| power, all supply and reference sources during the ramp (mW) | at most 7 at tt | 2.654 | 2.227 | 2.188 | 3.202 |
| ota_a_pm_stage1 (deg) | at least 55 | 67.6 | 80.0 | 69.2 | 65.1 |
| ota_a_pm_stage2 (deg) | at least 55 | 88.3 | 101.0 | 87.0 | 89.6 |
| ota_b_pm (deg) | at least 55 | 75.3 | 88.0 | 75.4 | 75.1 |
| ota_c_pm (deg) | at least 55 | 67.6 | 78.5 | 68.1 | 66.2 |
| cmfb_pm (deg) | at least 55 | 96.4 | 98.4 | 97.9 | 95.9 |
| residue_settling, error at 40 ns (%) | at most 0.1 | 0.00003 | 0.0003 | 0.0007 | below 0.00001 |
| memory_stage1 (LSB) | at most 0.1 | 0.017 | 0.024 | 0.025 | 0.008 |
| comparator_offset_subadc, mean minus and plus 3 sigma of 20 samples (mV) | within 50 | -27.7, 32.4 | -28.7, 33.5 | -28.1, 32.5 | -27.9, 32.8 |
| comparator_offset_flash, mean minus and plus 3 sigma of 20 samples (mV) | within 20 | -16.7, 14.0 | -15.9, 13.5 | -16.5, 14.1 | -16.9, 14.1 |
| comparator_decision (ns) | at most 2 | 0.78 | 1.30 | 1.37 | 0.50 |
| nonoverlap_min and nonoverlap_max (ns) | 1.5 to 2.5 | 1.886 | 2.416 | 2.264 | 1.658 |
| stage2_sample_delay (ns) | at least 42 | 45.17 | 44.11 | 44.33 | 45.66 |
| trim code chosen at 1.2 V and 27 C, gain error at code 8 and at that code (%) | | 9: -0.131, +0.086 | 9: -0.118, +0.097 | 9: -0.118, +0.097 | 9: -0.146, +0.072 |

The comparator rows of the specification read only the upper bound; the lower bounds above are read from the same runs. The twenty mismatch samples of trim_mc at tt give a stage-1 gain error of 0.006 % to 0.226 % at code 8 and 0.006 % to 0.099 % after trim (row gain_error_trimmed, at most 0.15 %).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed (%) | 0.121 | 0.096 | 0.221 | 0.179 | 0.080 | 0.152 | 0.167 | 0.160 | 0.192 | 0.076 |
| trimmed (%) | 0.093 | 0.096 | 0.007 | 0.038 | 0.080 | 0.064 | 0.048 | 0.055 | 0.023 | 0.076 |

| Sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed (%) | 0.226 | 0.163 | 0.006 | 0.133 | 0.202 | 0.128 | 0.117 | 0.179 | 0.146 | 0.053 |
| trimmed (%) | 0.010 | 0.052 | 0.006 | 0.084 | 0.015 | 0.089 | 0.099 | 0.036 | 0.070 | 0.053 |

The whole converter holds 762 transistors (count of the netlists by the ramp bench's own counter). The ramp of each corner runs the trim search at 1.2 V and 27 C of its process, then the whole converter from a supply ramp through 10 start-up cycles, 128 samples and 4 latency cycles, with the correction logic, and it completed at reltol 1e-3 at every corner.

| Ramp run cost in run R | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| Newton iterations a cycle | 1321 | 1334 | 1260 | 1434 | 800 |
| rejected timepoints (%) | 17.1 | 16.5 | 15.6 | 18.6 | 10 |
| CPU minutes, trim search included | 16.7 | 16.4 | 15.5 | 17.9 | 25 |

The iteration and rejection budgets are not met and stay in `signoff/pending` (see `doc/notes/ramp-runtime.md`).

## Set-up and use

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus shim (`ivlng`), xschem, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the typical ramp (trim search, then the whole converter through 128 samples, printing every code and its error):

```
make ramp
```

Run the tests (pytest, the correction-logic bench in Icarus, and `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages and then runs `make test`.

In run R, `.ci/run` took 19 minutes on eight cores. Each simulation runs on one thread, so the core-minutes below are the summed run times of each bench's runs, taken from the times of their run folders.

| Bench | Runs | Core-minutes |
|---|---|---|
| ramp (trim search and whole converter) | 4 corners | 67.2 |
| trim_mc | 20 mismatch samples | 37.6 |
| memory | 4 corners | 10.9 |
| settle | 4 corners | 10.1 |
| comparator | 20 samples and a nominal run at each of 4 corners | 7.4 |
| loop | 4 corners | 1.5 |
| clkgen | 4 corners | 0.9 |
| planted fault ota_b_compensation (loop rerun) | | 0.5 |
| in all | | 136 |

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
| rtl | correction logic |
| benches | ngspice decks and command benches of `signoff` |
| numpipetrim | Python trim procedure and ramp judgement |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | pytest cases, the Icarus bench of the correction logic, planted faults |
| doc | design review and notes on design failures |
