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

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| ramp_typical, code error (LSB) | at most 1 | not yet measured | | | | see below |
| ota_a_pm_stage1 (deg) | at least 55 | 69.4 | 79.2 | 70.5 | 66.8 | A |
| ota_a_pm_stage2 (deg) | at least 55 | 87.9 | 100.6 | 86.7 | 89.2 | A |
| ota_b_pm (deg) | at least 55 | 76.8 | 87.5 | 76.8 | 76.0 | A |
| ota_c_pm (deg) | at least 55 | 68.7 | 77.5 | 69.1 | 66.9 | A |
| cmfb_pm (deg) | at least 55 | 94.7 | 98.7 | 96.0 | 94.7 | A |
| residue_settling, error at 40 ns (%) | at most 0.1 | 0.00008 | 0.0003 | 0.0005 | below 0.00001 | A |
| memory_stage1 (LSB) | at most 0.1 | 0.017 | | | | B |
| OTA A loop crossover (MHz), DC gain (dB) | at least 55, at least 66 | 98.0, 70.6 | | | | C |
| Stage-1 gain error at code 8, then at the chosen code (%) | at most 0.15 after trim | -0.131 at code 8, code 9 chosen | | | | D |

- A: `signoff run signoff/numpipetrim.toml` on a clean clone of commit f875860, loop and settle benches, read from their run logs before the run was stopped.
- B: `signoff sim signoff/numpipetrim.toml memory --corner tt`, run in the work tree shortly before commit f875860; the OTA notes give the same figure for the cells of that commit and the other corners.
- C: `signoff sim signoff/numpipetrim.toml loop --corner tt` on the cells of commit f875860.
- D: trim search of the ramp bench at tt in `signoff run` on a clean clone of commit 3eaaf72, before its confirming run stopped on the solver (see `doc/notes/ramp-runtime.md`).

The whole converter holds 762 transistors (count of the netlists by the ramp bench's own counter). The ramp at tt, with the trim search, the 128-sample ramp and the correction logic, has not yet completed a run in this tree: every attempt so far stopped on run time or on "timestep too small", and the notes give each attempt. The comparator, clock generator and trim rows were run with `signoff sim` while each block was designed, and are in `doc/notes/`; their figures are repeated here once a whole sign-off run has them.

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
