# Real-number model

The model in model/numpipetrim_model.sv converts each sample through six 1.5-bit stages and the 2-bit flash with the equations of the circuit, one function for each effect. A stage adds its sampled noise to its input, decides with its two comparators (each threshold moved by its own offset), and forms its residue as gain times input less the DAC step times the decision plus an output offset. Capacitor mismatch scales Cs/Cf, so it moves the gain above one and the DAC step together, and the stage-1 trim does the same, each bit of the code with its own measured weight. The residue then carries a share of the OTA's previous residue (memory) and settles toward its final value from that previous output by the settling error. Residues are clipped at 1 V, so over-range inputs give 0 or 255 as the macro does.

The model samples vin at the falling clock edge, where stage 1 samples. It drives the raw bus 1 ns after the edge at which the macro's comparators fire (odd stages and the flash after the falling edge, even stages after the rising edge), in the bit order that rtl/correction.sv reads. Its own code leaves on the rising edge on which correction's d gives the same sample, 4 cycles after the sample, together with all 15 decisions of that sample and the residue of each stage.

| Port | Direction | Use |
|---|---|---|
| clk | in | conversion clock, 10 MHz, high while p1 is |
| vin | in, real | differential input in volts |
| raw[14:0] | out | comparator decisions: raw[2k-1] upper and raw[2k-2] lower of stage k, raw[14:12] flash f2, f1, f0 |
| code[7:0] | out | overlap add of the model's stage codes, clipped to 0 to 255 |
| decisions[14:0] | out | the raw bits of the sample whose code leaves, in the order of raw |
| residues[1:6] | out, real | the residue of each stage for that sample, as the next stage samples it |

The runner model/numpipetrim_model_run.sv writes a code a line to `+codes=FILE`, and with `+decisions=FILE` also a line a sample of the 15 raw bits (flash first) and the six residues. numpipetrim/model.py reads both (model.run_model).

## Parameters

You give the parameter file with the plusarg `+numpipetrim_params=FILE`. Without it the converter is ideal. Each line holds a name and a number, and a line starting with # is a comment. An unknown name or an unreadable line stops the simulation with $fatal. numpipetrim/model.py writes every name and refuses an incomplete or non-finite set.

| Name (k = 1 to 6) | Meaning | Run that gives it |
|---|---|---|
| gain_k, step_k, offset_k | residue = gain x - step d + offset, in volts | front (stages 1 and 2, at code 8), chain (3 to 6) |
| memory_k | share of the previous residue of the same OTA | front and chain, odd stages |
| settling_k | share of the step from the previous output left when the next stage samples | long phases of front and chain |
| noise_k | rms noise added at the stage input, volts | noise (.noise estimate) |
| high_offset_k, low_offset_k, flash_offset_0 to 2 | threshold errors, volts | thresholds, plus the budget at its worst sign |
| mismatch_k | Cs/Cf ratio error | 3 sigma of the kit's MIM matching, worst sign |
| trim_weight_0 to _3 | gain-error change of each trim bit, taken as a Cs/Cf ratio change | front |
| trim_reference, trim_code | the code at which the front run took stages 1 and 2 (8), and the code of the part | the front run, and the trim of the part |
| swing, decision_delay, seed | residue clip (V), raw delay (ns), noise seed | fixed |

For an even stage the OTA last held that stage's own input, so its memory can't be told apart from its gain and stays in the gain.

## Block runs

Every run uses $SIGNOFF_HEADER and $SIGNOFF_NETLIST of the corner, so core_a is simulated extracted.

| Run | What it simulates | Parameters |
|---|---|---|
| trim | the trim deck at code 8, at 1.2 V and 27 C of the corner's process, as the ramp's search measures it; at tt, which is that condition, the four points at code 8 of the front run are taken instead | trim code |
| front | the stage-1 bench at the corner's own supply and temperature, 54 cycles: 10 start-up cycles, then the trim code stepped through 9, 10, 12, 0 and 8 with a point held two cycles each side of the transition at each code and the other two trim points at code 8 (doc/notes/trim-steps.md), then at code 8 16 inputs of one cycle each (the four trim points among them) and a 150 ns p2 and a 150 ns p1 | trim_weight_0 to _3; stages 1 and 2 by a least-squares fit, settling |
| chain | pairs B and C with the flash as load; the bench sets every decision through the real decoders, cycling through the decisions that keep the residue within 0.32 V | stages 3 to 6 by fit, settling |
| thresholds | the threshold search of the comparator bench, without mismatch | systematic threshold error of each comparator position |
| noise | .noise of each stage's sampling network, and open-loop input noise and unity-gain frequency of each OTA | noise_k |

The stage-1 gain error from the four one-cycle trim points among the 16 inputs differs from the trim bench (at tt -0.159 % against -0.084 %, when these were a run of their own). The trim bench holds each point for two cycles, so OTA A carries the stage-2 residue of the same point into the read, while a one-cycle point carries that of the point before it, and that memory term adds to the gap (0.00014 of a 0.8 V jump of the stage-2 residue is 0.11 mV, about 0.03 %). The fit carries memory as its own term. The front run's two-cycle points at code 8 are read as the trim deck reads its points: at tt they gave -0.1717 %, and the trim deck at code 8 -0.172 % in run W. The model takes stage 1 at code 8 and credits the change to a part's code with the measured weights, as it does for the mismatched part.

The noise figures are estimates, because ngspice has no periodic noise analysis. A sampling network is simulated with its switches on, and the integrated noise across Cs is taken as the sampled noise. Cs and Cf sample through separate switches, so the input sees half the power of one capacitor on each side and the two sides add it back. An OTA's contribution to the next stage is its input density at 1 MHz times the square root of the noise bandwidth (pi/2 of beta times the unity-gain frequency) over beta, with beta taken as 0.5. The OTA of pair A is the ota cell at scale 1, which the core_a copy equals, and the OTAs are loaded by 200 fF times their scale. The noise deck sets `.option sparse`, because KLU breaks .noise. The stage-1 network is the bootstrap's sampling transistor (read from the netlist) with its gate held at input plus supply, onto 8 + 8 units of 9 um.

## Random parts

A run without mismatch samples can't draw the random parts, so the bench takes them at 3 sigma or at their budget. Each comparator threshold is the systematic error from the thresholds run plus 50 mV (sub-ADC) or 10 mV (flash, 20 mV before the flash comparators were enlarged). Each stage's Cs/Cf ratio error is 3 sigma of the kit's matching law, read from libs.tech/ngspice/models/capacitors_mod_mismatch.lib under $PDK_ROOT/ihp-sg13g2 (cap_cmim: sigma of dC/C = 0.01 / sqrt(area in um2)). For one square of side a on each of Cs and Cf of both sides, sigma of the differential ratio is 0.01 / a, and stage 1 has 8 units of 9 um in each.

Stage 1 is then trimmed as production trims that part. Its gain error at code 8 is the trim search's at 1.2 V and 27 C plus its ratio error, and its code is picked by the bank's measured mean step of 0.2443 % a code (levels.TRIM_CODE_STEP), as trim.search picks it. The change from code 8, at which the front run took stage 1, to the part's code is credited with the measured weights of the bits that it sets and clears. The bench prints the trim of a part at -3 and +3 sigma. In the tt run at 6fff0f6 (Results) a part at -3 sigma (ratio error -0.118 %) is at -0.202 % at code 8 and is trimmed to code 9, which the measured bit 0 (0.0637 %) leaves at -0.138 %. The trim decks at codes 8 and 9 (doc/notes/trim-steps.md) give bit 0 as 0.0644 %, so -0.137 %. With the drawn step of 0.2166 % a code, which the model credited before, the same part came out at +0.015 %.

The signs are searched for the largest |DNL| on a ramp of 16 hits a code without noise. The eight combinations of the flash signs are tried first, because flash errors add on the same codes, and then each part is flipped in turn while that makes the DNL worse, for at most two passes. This is a search, not a proof of the worst case.

## Measurement

DNL comes from the histogram of a slow ramp that runs two codes past each end of the range with 32 hits a code, against the mean count of codes 1 to 254. A code with no hit is missing. SNDR and SFDR come from a -1 dBFS sine of 409 cycles in 4096 samples (0.9985 MHz at 10 MS/s), coherently sampled with no window, with DC left out. Both records run with seeded kT/C noise.

## Results

Each row is `signoff sim signoff/numpipetrim.toml model --corner CORNER --out /tmp/model_CORNER`, with core_a extracted and every other block as schematic. The trim code was 8 at every corner. The search column is the sign search's figure (16 hits a code, no noise).

| Corner | dnl_lsb | missing_codes | sndr_db | sfdr_db | Search | Worst code | cpu_minutes |
|---|---|---|---|---|---|---|---|
| tt | 0.4078 | 0 | 47.789 | 67.984 | 0.3764 | 111 | 5.86 |
| ss_cold | 0.4706 | 0 | 47.775 | 68.311 | 0.4393 | 111 | 6.32 |
| ss_hot | 0.4075 | 0 | 47.792 | 68.300 | 0.3760 | 111 | 5.53 |
| ff_cold | 0.4393 | 0 | 47.824 | 67.207 | 0.3767 | 111 | 6.03 |

The tt, ss_cold and ff_cold runs used a thresholds deck whose flash searches spanned 64 mV either way (0.25 mV steps). The ss_hot run and the fault run below used the present deck (128 mV, 0.5 mV steps). The thresholds found at the first three corners lay within 0.25 mV of zero, so the wider search moves no figure by more than its step.

The DNL sits at the same code at every corner. The flash errors at their budget give about 0.25 LSB, and the 3 sigma ratio error of stage 2 (0.23 %) adds about 0.12 LSB on a neighbouring transition. At ss_cold the stage-4 ratio error joins them. The noise of the final ramp adds 0.03 to 0.06 LSB over the noiseless search.

With the planted fault model_flash_tap applied to a copy of the repository and `make netlist` run there, `signoff sim signoff/numpipetrim.toml model --corner tt --out /tmp/model_fault_tt` gave dnl_lsb = 0.5573, so model_dnl is missed, as it must be. The first try of that run stopped with no figure, because the threshold search of the flash spanned only 64 mV and the faulty thresholds lay outside it, so the search now spans 128 mV.

With each bit's weight measured (the weights run), `signoff sim signoff/numpipetrim.toml model --corner tt --out /tmp/hC/model2` at 6fff0f6 gave the weights 0.0637 %, 0.5164 %, 0.9822 % and 1.9777 %, trim code 8 for the part that the sign search chose (+3 sigma, +0.034 % at code 8), dnl_lsb 0.4078 at code 111, no missing code, sndr_db 47.772, sfdr_db 67.732 and cpu_minutes 5.88. The part at -3 sigma was trimmed to code 9 and left at -0.138 %. The DNL does not move, because neither sign of the stage-1 ratio error leaves code 8 at tt for the part of the worst DNL.

These four runs were made while the flash comparators (now scale 8 with 150 um loads) and the OTA compensation (now Rz 1 um by 6 um, Cc 1.2 pF) were being changed, so they do not all hold the present cells. On the present cells, `signoff sim signoff/numpipetrim.toml model --corner ss_cold` gave dnl_lsb 0.4704 at code 111, no missing code, sndr_db 47.70 and sfdr_db 67.46. The CI figures of the four corners are in the README with the run that made them.

With the flash comparators at 10 mV, the shielded trim bank and the weights run of two-cycle points, run V (`.ci/run` on a clean clone of commit 999ab64) gave dnl_lsb 0.3121, 0.3119, 0.3119 and 0.3120 at tt, ss_cold, ss_hot and ff_cold, no missing code, sndr_db 48.03 to 48.17 and sfdr_db 68.41 to 69.12, with trim code 9 at every corner and 4.0 to 4.3 CPU minutes a corner. The flash errors at their 10 mV budget no longer set the DNL. In run V the planted fault model_flash_tap gave dnl_lsb 0.5262 to 0.7740 over the four corners, so model_dnl is missed at every corner, as it must be.

## Agreement with the transistors

At tt the ramp bench runs the model on the ramp's own sampled inputs, without noise, with the corner's nominal parameters (no random part, and the search's code as the trim code, credited from code 8 by the measured weights). The ramp's samples sit at code centres, so the codes alone agree as long as the model is within half an LSB, however its stages get there. The bench therefore also compares every stage decision and the stage-1 residue of every sample.

The ramp deck saves p2e and OTA A's outputs (outap, outan). For each sample converter.read_stages reads the raw bits of stage k 25 ns after that stage's strobe, which comes (k - 1) half cycles after stage 1 samples (the flash three cycles after), and the stage-1 residue 0.2 ns before p2e falls in the sample's cycle, the instant at which stage 2 samples it and at which the trim and the block runs read it. The model gives the same 15 raw bits and its six stage residues for each sample. model.compare_stages then judges them:

- In each sample the stages are compared in pipeline order. The first stage that decides otherwise is explained when every comparator that differs has its threshold within its offset budget of the model's input to that stage (50 mV for the sub-ADC, model_runs.FLASH_BUDGET for the flash). The circuit's comparators are only held to those budgets, so a difference there is legitimate. A difference further from a threshold means that the model's stage input or threshold is wrong.
- The later stages of that sample see residues a DAC step apart. They are counted but not judged, and the code comparison judges them through the redundancy.
- The residue is compared on the samples where stage 1 decides alike.

| Figure | Row | Limit |
|---|---|---|
| model_decisions_differing | none, printed | |
| model_decisions_unexplained | model_decisions | 0 |
| model_residue_mv | none, printed | |
| model_residue_lsb | model_residue | 0.1 LSB of the stage-1 residue (6.25 mV), so 0.625 mV |

A residue 0.1 LSB off in the model moves every later transition by 0.1 LSB of the converter. That is under the stage-1 share of the DNL budget (0.14 LSB), so the model's stage 1 is held closer to the transistors than the error that it is meant to show. A model stage-1 gain 0.2 % off moves a 0.4 V residue by 0.8 mV and fails the row.

The ramp bench itself was not run with the comparison. The code was tried on a record of 20 cycles at tt: converter.converter_deck with its sample count set to 6 and its sample codes set to 1, 95, 96, 128, 159 and 200 (stage-1 inputs 1.6 mV from each stage-1 threshold among them), the correction logic on it, then the model from model_runs.parameter_runs at tt with the search's code 8. The script that did this is not kept. It ran on commit 6fff0f6 with the header and extracted netlist that signoff wrote for the model bench at tt.

| Sample | Input | Code, transistors and model | Raw bits, transistors and model | Stage-1 residue, transistors | Model less transistors |
|---|---|---|---|---|---|
| 0 | -395.312 mV | 1, 1 | 001000000000000, the same | -391.254 mV | +0.068 mV |
| 1 | -101.562 mV | 95, 95 | 001010101011100, the same | +195.933 mV | +0.021 mV |
| 2 | -98.438 mV | 96, 96 | 011010101010001, the same | -197.295 mV | +0.003 mV |
| 3 | +1.562 mV | 128, 128 | 011010101010101, the same | +2.605 mV | -0.001 mV |
| 4 | +98.438 mV | 159, 159 | 001010101011101, the same | +196.255 mV | +0.000 mV |
| 5 | +226.562 mV | 200, 200 | 011010100110111, the same | +52.821 mV | +0.002 mV |

No decision differed, and the largest residue difference was 0.068 mV (0.011 LSB) on the first sample after start-up, whose residue lies near the end of the swing.

The record took 26788 Newton iterations over its 20 cycles (1339 a cycle).

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Icarus stopped with "Unpacked structs not supported", then failed an assertion on a packed struct member | Icarus 13 takes neither an unpacked struct nor a part-select of a packed struct member in an array | the decision pipeline is three plain arrays of vectors |
| The chain gave settling errors of 1.8 and gains of -1505 | the bench decisions changed on their usual schedule inside the 150 ns phases, so the DAC switched halfway | every decision is held through the two long phases |
| The chain run stopped with "the settling step is under 1 mV" at stage 5 | the stage-6 residue before the long phase was within 0.6 mV of the stage-5 result, so the step to settle was nil | the last two chain inputs and the settling input were chosen for a step of at least 0.24 V into every long phase, and a step under 50 mV now stops the run |
| The chain start-up at plus and minus 0.39 V found no decision that kept stage 3 in range | stage 3 in the converter never sees more than the stage-2 residue range | the chain starts at plus and minus 0.15 V |
| The model bench gave no figure under the planted ladder fault ("expected one value of offset_subadc_high_mv, found 0") | the thresholds deck searched the flash only 64 mV either way, and the faulty f2 and f0 thresholds lay about 100 mV off | every threshold search spans 128 mV |
| Stage 3 took decision 0 on every measured sample | the decision cycled by sample parity, which lined up with the alternating input signs | the preferred decision rotates through -1, 0, +1 |
| The noise run printed no totals | after `noise`, `setplot previous` selected the spectrum plot, which has no onoise_total | totals are read from the plot that `noise` leaves current |
| The model left a stage 1 at -3 sigma at +0.015 % after trim (code 9), where the trim decks' weights give -0.137 % | the model credited every trim code with the drawn unit over Cf (0.2166 %), while the extracted bank's bit 0 moves the gain by 0.064 % | the weights run measures each bit's weight at the corner, and the model credits a code change bit by bit |
| The model agreed with the transistors on every code even with stage gains or thresholds far off | every ramp sample sits at a code centre, so both give the ideal code | every stage decision and the stage-1 residue are compared as well, with rows model_decisions and model_residue |
| The one-pass sign search found 0.281 LSB at ss_hot (tt: 0.313 LSB), in the first runs of each | a single greedy pass from all positive signs stops at the first local worst | all eight flash combinations first, then up to two passes |

## Cost

As first built, with separate trim, stage12 and weights runs, the bench took 5.5 to 6.3 minutes of one core a corner on this machine with other runs on it, against a target of 3. The parts, from the file times of the first tt run: trim search about 3.5 minutes (two stage-1 runs of 22 cycles), stage12 about 2 minutes (32 cycles), chain about 1.1 minutes (31 cycles), thresholds and noise 0.2 minutes, and the model runs in Icarus (sign search and measurement) 0.7 minutes. The trim search alone is more than the target. The bench now takes the code from the run at code 8 alone (trim.pick), because the confirming run moves no code, and expects the trimmed error from one trim step a code. The ramp bench at tt passes its full search. On the present cells the ss_cold run then took 6.8 CPU minutes with other runs on the machine: 2.0 for the trim run, 2.6 for stage12, 1.4 for the chain, 0.2 for thresholds and noise and 0.6 in Icarus. The 3-minute target is not met.

The weights run adds 34 cycles of the stage-1 bench (22 with the one-cycle points of the first version). In the tt run at 6fff0f6 above, with one-cycle points, it took 75 s (29376 Newton iterations, 1335 a cycle, on 503 transistors, so 1.5e7 device-iterations), beside 69 s for the trim run, 104 s for stage12, 63 s for the chain, 11 s for thresholds and noise and about 31 s in Icarus, 5.88 CPU minutes in all with other runs on the machine. doc/notes/trim-steps.md gives the accuracy of the weights against the trim deck and a shorter form of the run.

### Attempts on the 3-minute target

Runs 2 and 3 are `signoff sim signoff/numpipetrim.toml model --corner CORNER --out DIR` on this machine with two to four other simulations on it. The line before them is the same bench at ss_cold on commit 0851ac1 (the present cells, separate trim, stage12 and weights runs), run beside them. Its Icarus part already ran with the static functions of attempt 2, because the model is compiled when it is first run.

| Attempt | Change | Stage-1 bench cycles a corner | CPU minutes | Figures | Outcome |
|---|---|---|---|---|---|
| 1 | the code from the trim run at code 8 alone (no confirming run) | 18 (trim) + 30 (stage12) + 34 (weights) | 5.5 to 6.8 before, 4.0 to 4.3 in run V, 4.84 at ss_cold on 0851ac1 | as before | taken |
| 2 | one front run: the weights schedule, then the stage points at code 8 with stage 1 credited to the part's code by the weights; at tt its four code-8 points are the trim measurement; the model's functions static | 54 at tt, 18 + 54 elsewhere | 3.57 at tt, 4.31 at ss_cold | tt: dnl_lsb 0.3121, sndr_db 48.106, sfdr_db 68.769 (run W: 0.3121, 48.105, 68.742); ss_cold: 0.3119, 48.049, 69.233 (0.3119, 48.035, 69.122 on 0851ac1) | taken (commit 4ba6595) |
| 3 | 6 start-up cycles in place of 10 in the front and chain runs | 50 at tt, 18 + 50 elsewhere | 3.88 at ss_cold | stages 1 and 2 and the weights moved by under 0.0003 %, but the chain's decisions rotate with the cycle count, so it fitted other points: gain_3 1.99926 to 1.99807, memory_5 0.0044 to 0.0033, and dnl_lsb 0.3119 to 0.2824. With 14 start-up cycles the chain stopped on a settling step under 50 mV at stage 5 | not taken |

In attempt 2 the front run at tt took 59739 Newton iterations over its 54 cycles (1106 a cycle) on the 312 transistors of the stage-1 fixture, 1.86e7 device-iterations; at ss_cold 60935. The weights run alone took 38958 at tt in run W. Icarus ran a 4096-sample record in 0.56 s with static functions against 0.94 s with automatic ones, on the same parameters and with the same codes; the sign search runs about 50 records of 16 hits a code.

Attempt 3 shows that the chain's fitted parameters depend on which points it fits by up to 0.06 % in the stage-3 gain. The fit rms of stage 5 (384 uV at tt) says the same: the linear stage of the model does not hold stage 5 closer than that. This is not investigated further here.

What is left is set by the solver's cost a cycle, the cause of the ramp_run_cost row (doc/notes/ramp-runtime.md). A corner other than tt runs 18 + 54 stage-1 cycles and 31 chain cycles at about 1100 Newton iterations a cycle, about 2 s a cycle on this machine, and about half a minute in Icarus, so about 3.8 minutes; tt saves the 18 trim cycles. In the clean-clone runs with attempt 2 the bench took 3.66, 4.51, 4.31 and 4.51 CPU minutes at tt, ss_cold, ss_hot and ff_cold in run X (`.ci/run` on a clean clone of commit 6f5d9d7) 3.89, 4.43, 4.15 and 4.51 in run Z (the same on d010c10) and 3.36, 3.99, 3.80 and 4.05 in run AA (the same on 536a8f9), with dnl_lsb 0.3121, 0.3119, 0.3119 and 0.3120 in runs Z and AA. The 3-minute target stays in signoff/pending with these figures, after the three attempts above.
