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

The figures below are from the schematic (leaf cells with estimated wire loads). No layout is drawn yet, so none is extracted. Each row names the run that made it. Rows of the model, the logic bench and the flow have no figure yet and are listed in `signoff/pending`.

| Row | Limit | tt | Run |
|---|---|---|---|
| ramp_typical, worst code error over the 128-sample ramp (LSB) | at most 1 | 0 (every code exact) | E |
| power, all supply and reference sources during the ramp (mW) | at most 7 | 2.654 | E |
| Stage-1 gain error at code 8, then at the chosen code 9 (%) | at most 0.15 after trim | -0.131, then +0.086 | E |
| ota_a_pm_stage1 (deg) | at least 55 | 67.6 | F |
| ota_a_pm_stage2 (deg) | at least 55 | 88.3 | F |
| ota_b_pm (deg) | at least 55 | 75.3 | F |
| ota_c_pm (deg) | at least 55 | 67.6 | F |
| cmfb_pm (deg) | at least 55 | 96.4 | F |
| OTA A loop crossover in the stage-1 configuration (MHz) | at least 55 | 98.0 | F |
| comparator_offset_subadc, comparator_offset_flash, 3 sigma of 20 samples (mV) | at most 50, at most 20 | 32.4, 14.0 | G |
| comparator_decision (ns) | at most 2 | 0.78 | G |
| nonoverlap_min, nonoverlap_max, stage2_sample_delay (ns) | 1.5 to 2.5, at least 42 | 1.886, 1.886, 45.17 | H |

- E: `signoff sim signoff/numpipetrim.toml ramp --corner tt` on the cells and benches of commit 0d46a04: trim search at 1.2 V and 27 C, then the whole converter from a supply ramp through 10 start-up cycles, 128 samples and 4 latency cycles, with the correction logic. The run completed at reltol 1e-3 and took 1321 Newton iterations and 288 timepoints a cycle, 17.1 % of the attempted timepoints rejected, and 15.7 CPU minutes with nine other simulations on the eight cores.
- F: `signoff sim signoff/numpipetrim.toml loop --corner tt` on the cells of commit d9395a2, whose loop-bench cells are those of 0d46a04.
- G: `signoff sim signoff/numpipetrim.toml comparator --corner tt` on the cells of commit 0d46a04.
- H: `signoff sim signoff/numpipetrim.toml clkgen --corner tt` on the cells of commit 0d46a04.

The whole converter holds 762 transistors (count of the netlists by the ramp bench's own counter). Every transistor bench also runs at ss_cold, ss_hot and ff_cold in `signoff run`. The run cost of the ramp is over the plan's budget of 800 iterations and 10 % rejected timepoints a cycle and stays in `signoff/pending` (see `doc/notes/ramp-runtime.md`).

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
