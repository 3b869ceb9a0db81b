# numpipetrim datasheet

numpipetrim is an 8-bit, 10 MS/s pipelined ADC macro on IHP SG13G2 (sg13_lv MOS, cap_cmim MIM capacitors) for the column read-out of a CMOS image sensor. It converts a 0.8 Vpp differential input to an 8-bit code with a latency of 4 clock cycles, from a 1.2 V supply. A 4-bit capacitor bank on the stage-1 feedback lets you trim the stage-1 gain at production test, so that no code goes missing at the stage-1 transitions, where an untrimmed gain error would show as column banding.

The input is sampled by bootstrapped NMOS switches directly onto the stage-1 capacitors. Six 1.5-bit flip-around stages follow, served in pairs by three fully differential two-stage Miller OTAs with switched-capacitor common-mode feedback (OTA A for stages 1 and 2, OTA B at half its size for stages 3 and 4, OTA C at a quarter for stages 5 and 6). Each OTA amplifies its odd stage's residue while the clock is low and its even stage's residue while it is high, so it has no reset phase. A 2-bit flash resolves the last residue, and the correction logic aligns the 14 stage decisions and adds them with one bit of overlap a stage.

```
 vinp/vinn -> [bootstrap] -> stage 1 --\            stage 3 --\            stage 5 --\
                              |        OTA A          |        OTA B          |        OTA C
                   trim[3:0] -+  stage 2 --/          |  stage 4 --/          |  stage 6 --/ -> [2-bit flash]
              2 comparators each stage, 3 in the flash -> raw[14:0] -> [correction logic] -> d[7:0], valid
 clk -> [clkgen] -> p1, p1e, p2, p2e        vrefp, vrefn, vcm, vcmi, ibias from outside the macro
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vinp, vinn | in | 0.6 V common mode, 0.8 Vpp differential full scale | analog input |
| clk | in | 0 to vddd, 48 % to 52 % duty | conversion clock, 10 MHz |
| rst_n | in | active low | asynchronous reset of the correction logic, released synchronously to a rising edge of clk |
| vrefp, vrefn | in | 0.8 V, 0.4 V | references (Vref = 0.4 V differential) |
| vcm | in | 0.6 V | common mode of the stage outputs |
| vcmi | in | 0.3 V | summing-node bias of the OTA input pairs |
| ibias | in | 10 uA into the macro | bias of every OTA |
| trim[3:0] | in | static logic levels | stage-1 gain trim code, 8 is nominal |
| d[7:0] | out | vddd logic | output code, offset binary (0 at -0.4 V, 255 at +0.4 V) |
| valid | out | vddd logic | high once d holds a converted sample after reset |
| vdda, vddd, vss | supply | 1.2 V | analog supply, digital supply, common ground |

## Timing

| Event | Time |
|---|---|
| input sampled | fall of p1e, just after the fall of clk |
| stage 1 amplifies | while clk is low (p2) |
| odd stages and flash decide | 0.38 ns to 1.25 ns after the fall of clk |
| even stages decide | 0.34 ns to 1.11 ns after the rise of clk |
| d and valid | registered on the rise of clk, 4 cycles after the sample |
| start-up | correct codes within 10 clock cycles of a supply ramp with every capacitor discharged |

The decision times are the spread over every raw edge of the whole-converter ramp of run AA at the slow corners (latest) and the fast corner (earliest). The correction logic's constraints take them as input delays from an earlier run, as its section says. After rst_n is released, valid rises on the fourth rising edge of clk, and the codes before it must be discarded.

## Operating conditions

| Quantity | Range |
|---|---|
| vdda, vddd | 1.08 V to 1.32 V |
| Temperature | -40 C to 85 C |
| Process | tt, ss and ff MOS corners, with typical, bcs and wcs resistors and capacitors |
| Clock | 10 MHz, 48 % to 52 % duty, edges of 100 ps |
| References | each driven through at most 10 ohm |

CI judges every row at four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -40 C, bcs). Seven crossing conditions are run outside CI and recorded in the crossing-run note.

## Specified figures

Every figure below comes from run AA, `.ci/run` on a clean clone of commit 536a8f9 with an empty HOME (`signoff run signoff/numpipetrim.toml`, SIGNOFF PASS, with every row met and every planted fault caught), and the table is the output of `tools/datasheet_table.py` on that run's values (`make plots RUN=...`, which also writes it to `doc/plots/figures.md`). "core_a extracted" means that the drawn core (OTA A, its sharing switches, the stage-1 summing-node switches and the stage-1 capacitor array with the trim bank) is simulated from its capacitance extraction and every other cell from its schematic with estimated wire loads. A comparator row gives the mean minus and plus 3 sigma of 20 mismatch samples, and a trim row the range over 20 mismatch samples at tt. The model rows are the real-number model with the parameters of that corner's block runs, every random part at 3 sigma or its budget with the sign that gives the largest DNL. Every row is met.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| ramp_typical | ≤ 1 | LSB | 0 | not judged | not judged | not judged | transistors, core_a extracted |
| ramp_corners | ≤ 1.5 | LSB | 0 | 0 | 0 | 0 | transistors, core_a extracted |
| power | ≤ 7 | mW | 2.67 | not judged | not judged | not judged | transistors, core_a extracted |
| model_agreement | ≤ 1 | LSB | 0 | not judged | not judged | not judged | transistors, core_a extracted |
| ota_a_pm_stage1 | ≥ 55 | deg | 68.52 | 77.52 | 70.21 | 64.6 | transistors, core_a extracted |
| ota_a_pm_stage2 | ≥ 55 | deg | 94.36 | 106.1 | 93.26 | 94.96 | transistors, core_a extracted |
| ota_b_pm | ≥ 55 | deg | 83.94 | 95.68 | 83.33 | 83.68 | transistors, core_a extracted |
| ota_c_pm | ≥ 55 | deg | 67.54 | 77.55 | 67.26 | 66.21 | transistors, core_a extracted |
| cmfb_pm | ≥ 55 | deg | 98.72 | 100.8 | 99.68 | 98 | transistors, core_a extracted |
| residue_settling | ≤ 0.1 | % | 0.0003581 | 0.01073 | 0.0005985 | 0.0002689 | transistors, core_a extracted |
| gain_error_trimmed | ≤ 0.15 | % | 0.0199 to 0.1201 | not judged | not judged | not judged | transistors, core_a extracted, 20 mismatch samples |
| gain_error_untrimmed (stretch) | none | % | 0.0668 to 0.2683 | not judged | not judged | not judged | transistors, core_a extracted, 20 mismatch samples |
| model_dnl | ≤ 0.5 | LSB | 0.3121 | 0.3119 | 0.3119 | 0.312 | model, block runs at the corner |
| model_missing_codes | ≤ 0 | codes | 0 | 0 | 0 | 0 | model, block runs at the corner |
| model_sndr (stretch) | ≥ 46 | dB | 48.11 | 48.05 | 48.09 | 48.18 | model, block runs at the corner |
| model_sfdr (stretch) | ≥ 54 | dB | 68.77 | 69.23 | 68.41 | 69.08 | model, block runs at the corner |
| logic_bench | ≤ 0 | samples | 0 | not judged | not judged | not judged | Icarus |
| logic_reset | ≤ 0 | bits | 0 | not judged | not judged | not judged | Icarus |
| flow_setup | ≥ 0 | ns | 29.24 | not judged | not judged | not judged | OpenROAD, sg13g2_stdcell |
| flow_hold | ≥ 0 | ns | 0.1233 | not judged | not judged | not judged | OpenROAD, sg13g2_stdcell |
| flow_violations | ≤ 0 | markers | 0 | not judged | not judged | not judged | OpenROAD, sg13g2_stdcell |
| comparator_offset_subadc_high | ≥ -50 and ≤ 50 | mV | -27.7 to 32.35 | -28.48 to 33.38 | -28.09 to 32.54 | -27.57 to 32.42 | schematic, 20 mismatch samples |
| comparator_offset_subadc_low | ≥ -50 and ≤ 50 | mV | -16.9 to 21.6 | -18.89 to 22.79 | -16.39 to 21.74 | -17.83 to 21.78 | schematic, 20 mismatch samples |
| comparator_offset_flash_f2 | ≥ -10 and ≤ 10 | mV | -7.596 to 6.296 | -7.317 to 6.242 | -7.738 to 6.588 | -7.486 to 6.161 | schematic, 20 mismatch samples |
| comparator_offset_flash_f1 | ≥ -10 and ≤ 10 | mV | -5.091 to 4.441 | -4.816 to 4.241 | -5.537 to 4.787 | -4.654 to 4.154 | schematic, 20 mismatch samples |
| comparator_offset_flash_f0 | ≥ -10 and ≤ 10 | mV | -6.302 to 6.877 | -6.27 to 6.545 | -7.137 to 7.612 | -5.95 to 6.5 | schematic, 20 mismatch samples |
| comparator_decision | ≤ 2 | ns | 0.8239 | 1.368 | 1.447 | 0.5296 | schematic |
| nonoverlap_min | ≥ 1.5 | ns | 1.977 | 1.996 | 2.078 | 1.863 | schematic with estimated loads |
| nonoverlap_max | ≤ 2.5 | ns | 2.01 | 2.053 | 2.128 | 1.887 | schematic with estimated loads |
| stage2_sample_delay | ≥ 42 | ns | 45.26 | 44.87 | 44.87 | 45.56 | schematic with estimated loads |
| trim_step_min | ≥ 0.15 | % | 0.2275 | not judged | not judged | not judged | transistors, core_a extracted |
| trim_step_max | ≤ 0.3 | % | 0.2551 | not judged | not judged | not judged | transistors, core_a extracted |
| memory_stage1 | ≤ 0.1 | LSB | 0.01447 | 0.04869 | 0.02332 | 0.007632 | transistors, core_a extracted |
| model_decisions | ≤ 0 | decisions | 0 | not judged | not judged | not judged | transistors, core_a extracted |
| model_residue | ≤ 0.1 | LSB | 0.0114 | not judged | not judged | not judged | transistors, core_a extracted |

The whole-converter ramp chose trim code 9 at every corner and converted every one of its 128 samples, each at the centre of a code, to the ideal code. The model, run on the same samples with the parameters of the typical block runs and no noise, gave the same 128 codes. Of its stage decisions, 20 differ from those of the transistors, each where the model's input to that stage lies within the comparator's offset budget of its threshold, and its stage-1 residue agrees within 0.071 mV.

## Power

Power of the transistor circuit during the typical ramp (run AA, tt, 1.2 V, 27 C), by supply, with the correction logic from its flow:

| Source | Power (mW) | What draws it |
|---|---|---|
| vdda | 2.460 | OTAs A, B and C, bias mirrors, bootstrap switches |
| vddd | 0.188 | clock generator, comparators, decoders |
| vrefp and vrefn | 0.022 | DAC charge |
| vcm and vcmi | 0.000 | |
| correction logic | 0.033 | routed sg13g2_stdcell netlist, typical Liberty, activity of the logic bench |
| in all | 2.703 | against 7 mW |

OTA A with its bias draws 1.29 mW from vdda at tt (core_a's own row in run AA, static in the stage-2 amplifying phase). At the other corners the transistor circuit draws 2.234 mW (ss_cold), 2.199 mW (ss_hot) and 3.224 mW (ff_cold). The references see only the switched charge of the DACs, but every bench drives them through 10 ohm from ideal sources, so your reference buffers must settle that charge within a phase.

## Area

core_a, the only drawn part, covers 72,144 um2 (run AA, `signoff run signoff/core_a.toml`, SIGNOFF PASS with zero DRC errors and an LVS match). The correction logic was placed on a 134.5 um square die by its flow at 25 % utilization. The other cells are not drawn, so the area of the whole macro is not known.

## Gain trim

The stage-1 gain sets the residue gap at the two stage-1 transitions (inputs of -100 mV and +100 mV, between codes 95 and 96 and between codes 159 and 160). A gain error e of stage 1 moves that transition by e times 200 mV at the input, which is 64 e LSB, so 0.15 % of gain error is about 0.1 LSB of DNL at those codes. Capacitor mismatch gave gain errors of 0.067 % to 0.268 % at code 8 over the 20 mismatch samples of run AA, and the trim bank takes them back in steps of 0.2275 % to 0.2551 % (about 0.16 LSB at those codes).

The bank's weights on the extraction at tt (`trim_steps` in run AA) are below. Each is a little over its drawn share (the unit over Cf is 0.2166 %), because each plate's wiring also couples to its own summing node, and the four add up linearly within 0.0001 %.

| Bit | Weight | Weight a unit |
|---|---|---|
| trim[0] | 0.2436 % | 0.2436 % |
| trim[1] | 0.4988 % | 0.2494 % |
| trim[2] | 0.9699 % | 0.2425 % |
| trim[3] | 1.9535 % | 0.2442 % |

| trim[3:0] | Stage-1 gain error at tt, nominal part |
|---|---|
| 0 | -2.125 % |
| 8 | -0.172 % |
| 9 | +0.072 % |
| 15 | +1.541 % |

Each code adds small MIM units (about 2.17 fF each) to the stage-1 sampling capacitors of both sides, against a feedback capacitor of about 1 pF. The trim inputs are static: set them before conversion starts and hold them, because a change during conversion disturbs the stage-1 residue of that cycle.

The project's own trim procedure, which the benches run, measures the stage-1 residue directly: with four DC inputs at +100 mV minus 90 mV and 60 mV and plus 60 mV and 90 mV, each held for two clock cycles on the stage-1 bench loaded by stage 2, it extrapolates the residue of each side to the transition and takes the gap over Vref, less one, as the gain error. It measures at code 8, chooses the code nearest to zero error with the bank's measured step of 0.2443 % a code, and confirms it with one run at that code, or takes the run at code 8 as the confirmation where the code stays at 8. trim_mc confirms every one of its 20 samples so; the ramp and model benches take the code from the run at code 8 alone. The code is chosen at 1.2 V and 27 C and then held across supply and temperature.

On silicon the residue is not a pin, so you trim from the output codes. Apply a slow ramp or a histogram input around -100 mV and +100 mV at 1.2 V and 27 C, with code 8 on the trim pins, and take the DNL of codes 96 and 160. Divide their mean by about 0.16 LSB a code to estimate the number of codes to step, apply that code, and measure again. Keep the code whose two DNL values lie nearest zero, and store it for the part. This output-code procedure was not simulated here.

## Noise

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench runs .noise on each stage's sampling network with its switches on, and on each OTA open loop, and gives the model a sampled noise at each stage input from those runs (the noise parameters in the model note). At tt the model bench of run AA gave 65 uV rms at the stage-1 input and 441 uV, 458 uV, 616 uV, 631 uV and 862 uV at the inputs of stages 2 to 6. Divided by the gain of 2 of each stage ahead, they sum to about 0.27 mV rms at the converter input (0.087 LSB), which is under a third of the quantization noise of 0.9 mV rms. Stage 2 contributes most, because its 250 fF capacitors and the noise of OTA A both count there. The transistor ramp carries no noise, so the model is compared with it without noise.

## Correction logic

The correction logic (rtl/correction.sv) takes odd stages and the flash on the rising edge of clk and even stages on the falling edge, half a cycle after each decision, aligns them and adds them with one bit of overlap. The sum cannot exceed 255, so the clip at the output never acts. In run AA:

| Check | Result |
|---|---|
| self-checking bench around the model (ramp, sine and over-range at both ends, ideal and with comparator offsets near their budgets) | 0 failures |
| reset test in Icarus | 0 unknown output bits |
| setup slack, 5 % derate, slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C) | 29.24 ns and 29.59 ns |
| hold slack, 5 % derate, fast corner and slow corner | 0.123 ns and 0.372 ns |
| detailed-route violations | 0 |
| power, typical corner | 0.033 mW |

The raw inputs are constrained by the decision times of the clean-clone CI run of commit 983020e (latest 1.602 ns after the fall of clk). Run AA measured at most 1.247 ns (ss_cold), inside that constraint.

## Plots

Each plot was drawn by `make plots RUN=... MODEL_CORNER=tt` (tools/plots.py) from the run folders of run AA.

| Plot | Shows | Source |
|---|---|---|
| plots/ramp_error.png | code error of each of the 128 ramp samples | transistors, core_a extracted, tt |
| plots/loop_gain.png | loop gain of OTA A in the stage-1 and stage-2 configurations | transistors, core_a extracted, tt |
| plots/settling.png | stage-1 residue at stage 2's sampling plates and its settling error | transistors, core_a extracted, tt |
| plots/linearity.png | DNL and INL against code | model, tt (largest DNL, 0.3121 LSB) |
| plots/spectrum.png | output spectrum of the -1 dBFS sine near 1 MHz | model, tt |
| core_a.png | the core_a layout | layout/plot.py on build/layout/core_a.gds |

The loop gain falls below about 100 kHz because the bench closes a DC path that exists only in the bench to set the operating point.

## What was not verified

- The noise figures are estimates from .noise, as described above. No transient noise was simulated on transistors.
- The model's random parts (comparator offsets at their budgets, capacitor ratio errors at 3 sigma) take signs from a search for the largest DNL, which is not a proof of the worst combination.
- Only core_a is drawn. The other cells are schematics with estimated wire loads, and no layout of the whole macro, its area or its pins exists. The extraction of core_a is of capacitance only.
- The clock generator and comparator rows come from the schematic. The crossing conditions of the comparator and clock benches were run on the schematic only, and the whole-converter mismatch ramps were run on older cells (crossing-run note). The crossing runs were not repeated since the comparator's timing run moved to a deck of its own, which gave the same comparator rows at the four corners in run AA as the single deck in run V.
- The production trim from output codes, above, was not simulated.
- The references, vcm, vcmi and ibias come from ideal sources through a series resistance in every bench. No reference buffer is part of the macro.
- The correction logic assumes that rst_n is released synchronously to a rising edge of clk. Its power is at the typical Liberty corner.
- The flash offset at ff, 1.08 V and 85 C has 0.6 mV of margin to its 10 mV budget over 20 samples (crossing-run note), and more seeds were not run there.
- The ramp's run-cost budgets (800 Newton iterations and 10 % rejected timepoints a cycle, 1.0e8 device-iterations) and the model bench's 3-minute budget are not met, and stay in the pending list. The whole CI took 138 core-minutes in run AA, within the plan's 170.
- The clock generator's rising phase edges take 0.35 ns at tt and 0.60 ns at ss_cold from 10 % to 90 % (clock generator timepoints note). Every bench runs with them, but no bench isolates their effect on the switches.
