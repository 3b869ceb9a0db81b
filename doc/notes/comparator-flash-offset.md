# Flash offset

The flash has no redundancy, and 200 mV at its input is 1 LSB, so each flash comparator must stay within 10 mV at 3 sigma, offset and threshold error together. The limit was 20 mV, and with the flash errors at that budget the model bench at ss_cold gave dnl_lsb 0.4704 against its 0.5 LSB row (`signoff sim signoff/numpipetrim.toml model --corner ss_cold`, as the model note gives it), of which the flash errors made about 0.25 LSB. The flash comparators then measured -17 mV to +16 mV, so the budget could not be tightened without a new flash comparator.

Each flash comparator is the comparator cell with scale=16 pair_length=2u load_length=130u latch_scale=8. The preamplifier pairs are 19.2 um by 2 um (38.4 um2, 32 times the sub-ADC pair), the loads 130 um long (66 kohm), and the StrongARM input pair, latch NMOS and latch PMOS are eight times as wide as in the sub-ADC at the same lengths. The tail switch, the reset devices and the SR latch keep the sub-ADC sizes, so the strobe load and the transistor count do not change. With the cell defaults (pair_length=1u, load_length=190u, latch_scale=1) the sub-ADC comparator is the one characterised before.

## Results

The figures below come from `signoff sim signoff/numpipetrim.toml comparator --corner C -j 2 --out /tmp/hB/final_C` at commit 0891e89, 20 mismatch samples at each corner. Bounds are mean minus and plus 3 sigma, in mV. The decision time and the power per comparator come from the nominal run of the same command.

| Corner | f2 | f1 | f0 | decision_flash_ns | Power per flash comparator (uW) |
|---|---|---|---|---|---|
| tt | -7.60, +6.30 | -5.09, +4.44 | -6.30, +6.88 | 0.895 | 15.2 |
| ss_cold | -7.32, +6.24 | -4.82, +4.24 | -6.27, +6.55 | 1.418 | 10.8 |
| ss_hot | -7.74, +6.59 | -5.54, +4.79 | -7.14, +7.61 | 1.574 | 12.0 |
| ff_cold | -7.49, +6.16 | -4.65, +4.15 | -5.95, +6.50 | 0.575 | 18.8 |

Before the change (`signoff sim signoff/numpipetrim.toml comparator --corner C -j 2` at commit 5c0f20a) the same bounds were:

| Corner | f2 | f1 | f0 | decision_flash_ns | Power per flash comparator (uW) |
|---|---|---|---|---|---|
| tt | -16.92, +13.67 | -15.27, +12.54 | -13.88, +16.35 | 0.685 | 12.5 |
| ss_cold | -15.43, +12.68 | -13.31, +11.16 | -12.93, +14.58 | 1.106 | 8.6 |
| ss_hot | -16.72, +13.67 | -15.95, +13.15 | -14.43, +16.88 | 1.249 | 9.9 |
| ff_cold | -16.73, +13.36 | -13.27, +11.07 | -12.96, +15.23 | 0.436 | 15.5 |

The standard deviation was 4.1 mV to 5.2 mV and is now 1.5 mV to 2.7 mV, and the worst bound moves from -16.9 mV to -7.7 mV (f2 at ss_hot). With 60 samples, `signoff sim signoff/numpipetrim.toml comparator --corner ss_hot --samples 60 -j 2` at commit 0891e89 gives bounds of -7.41 mV and +7.69 mV for f2, -5.09 mV and +4.76 mV for f1, and -7.00 mV and +6.91 mV for f0.

At the crossing conditions with the least preamplifier headroom, `signoff sim signoff/crossing/crossing.toml comparator --corner C --schematic -j 2` at commit 60fdf10 (the same cells) gives:

| Condition | f2 | f1 | f0 | decision_flash_ns |
|---|---|---|---|---|
| ff_hot | -8.05, +6.63 | -5.45, +4.75 | -6.25, +7.12 | 0.742 |
| ff_hot_low | -8.86, +8.01 | -5.87, +5.09 | -8.87, +9.37 | 1.088 |

ff_hot_low is the condition with the least margin, 0.63 mV on f0. The other five crossing conditions were run later on the same cell (crossing-run note), and none came closer than f2 at tt_high, -7.81 mV.

`signoff sim signoff/numpipetrim.toml model --corner ss_cold --out /tmp/hB/model_ss_cold` at commit 0891e89, with the flash budget at 10 mV, gives dnl_lsb 0.3119, missing_codes 0, sndr_db 48.018 and sfdr_db 69.103. Its sign search reaches 0.1884 LSB with the flash signs alone and 0.3135 LSB once the stage-2 ratio error joins them. The model was not run at the other corners.

## What sets the offset

The shares below come from stand-alone decks, which are not kept. Each is the flash part of the comparator bench (ladder, three flashes, the same sources and threshold search with 12 steps instead of 9) with corner models without mismatch. A 5 mV DC source in series with the gate of one device moves each threshold, and that shift per millivolt times the device's threshold sigma (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of its area) is its share. A pair's share adds its two devices in quadrature. The bench's standard deviations lie between 1 % below and 9 % above these sums before the change, and between 6 % below and 21 % above them after it. A standard deviation from 20 samples is itself uncertain by about 16 %. A run of the same deck with full mismatch over seeds 101 to 140 at ss_hot gave 2.02 mV, 1.58 mV and 2.52 mV for f2, f1 and f0 against 2.24 mV, 1.77 mV and 2.24 mV from the shares.

Standard deviations in mV, f2 first and f1 second (f0 mirrors f2):

| Corner | Cell | Preamplifier pairs | StrongARM input pair | Latch NMOS | Latch PMOS | Sum |
|---|---|---|---|---|---|---|
| tt | before | 3.55, 2.59 | 2.23, 2.07 | 2.49, 2.94 | 0.22, 0.22 | 4.87, 4.43 |
| ss_cold | before | 3.56, 2.61 | 1.96, 1.89 | 1.94, 2.44 | 0.06, 0.08 | 4.50, 4.04 |
| ss_hot | before | 3.52, 2.58 | 2.69, 2.51 | 2.54, 2.89 | 0.22, 0.20 | 5.11, 4.62 |
| ff_cold | before | 3.56, 2.61 | 1.78, 1.60 | 2.29, 2.44 | 0.20, 0.20 | 4.60, 3.92 |
| tt | now | 1.77, 1.29 | 0.79, 0.74 | 0.67, 0.74 | 0.12, 0.11 | 2.06, 1.67 |
| ss_cold | now | 1.78, 1.31 | 0.69, 0.67 | 0.53, 0.63 | 0.04, 0.04 | 1.98, 1.60 |
| ss_hot | now | 1.76, 1.29 | 1.10, 0.89 | 0.83, 0.81 | 0.14, 0.12 | 2.24, 1.77 |
| ff_cold | now | 1.78, 1.30 | 0.63, 0.58 | 0.56, 0.62 | 0.10, 0.10 | 1.97, 1.56 |

In the cell before the change, the SR latch devices, the tail switch and the reset devices moved no threshold by more than one search step. A 1 % longer load moves the thresholds by 0.5 mV to 1.0 mV, and 60 instances of a 150 um load at tt had a standard deviation of 0.22 %, so the loads add about 0.3 mV. The tail resistor moves nothing.

Three things make the flash harder than the sub-ADC.

- The four preamplifier devices share one tail. At the f2 threshold the devices at 0.7 V (inp and refp) carry nearly all of the current and the two at 0.5 V almost none, so only half of the input difference drives the preamplifier, and each strong device's threshold reaches the input with a weight of 2. The pairs then give 2.8 times the sigma of one device, against 2 times at f1, where all four conduct.
- The preamplifier gain is only 2.6 to 4.1 over the corners. It is about gm/Id times the drop across a load over 2, and the drop is limited by the headroom of the 0.7 V device, so the StrongARM offset reaches the input divided by about 3. Before the change the StrongARM gave as much as the pairs.
- When the strobe rises, the StrongARM input pair takes channel charge from the preamplifier outputs (da, db), which pulls them down by 100 mV with the sub-ADC sizes and by 250 mV with an input pair of 6 um by 0.8 um (tt, 2 mV overdrive). Near triode, at fast process, 85 C and 1.08 V, the preamplifier gain then collapses during the evaluation.

## What was tried

The candidates were compared in the stand-alone decks above, by the f2 sum of the shares (threshold voltage only, mV) and the flash decision time (2 mV overdrive, ns). "Pairs 4x" is 19.2 um by 2 um with 130 um loads unless named.

| Candidate | tt | ss_hot | ff_hot_low | Decision at ss_hot | Result |
|---|---|---|---|---|---|
| pairs 38.4 um by 1 um | | | | | at ff_hot_low 0.13 V, 0.07 V and 0.03 V of headroom with 110 um, 130 um and 150 um loads (gain 2.75, 1.34 and 0.39) |
| pairs 19.2 um by 2 um, 150 um loads | | | | | gain 1.75 at ff_hot_low with 0.10 V of headroom, so 130 um |
| pairs 4x, input pair 4 um by 1.2 um, latch NMOS 1.6 um by 0.6 um, sub-ADC PMOS | 2.17 | 2.33 | 3.28 | 1.85 | StrongARM outputs dip 44 mV to 88 mV lower with 2 mV overdrive |
| the same with PMOS 3.2 um by 0.6 um | 2.24 | 2.45 | | over 2.5 | slower than the 2.5 ns each search step allows |
| pairs 4x, input pair 6 um by 0.8 um, latch NMOS 2.4 um by 0.4 um, PMOS 4.8 um by 0.4 um | 2.15 | 2.32 | | 2.00 | metastable point 31 mV lower than before at ss_cold, 250 mV kick on da and db |
| pairs 4x, latch_scale 4 | 2.37 | 2.55 | 3.21 | 1.23 | |
| pairs 4x, latch_scale 6 | 2.16 | 2.33 | 2.96 | 1.38 | |
| pairs 4x, latch_scale 8 | 2.06 | 2.24 | 2.82 | 1.54 | chosen |
| latch_scale 8 with 30 fF more on da and db | 2.07 | 2.16 | 2.39 | 1.47 | needs a MIM capacitor, which the sub-ADC cell would carry too |
| latch_scale 8, pairs 16 um by 2.4 um, 120 um or 135 um loads | | 2.35, 2.33 | 2.90, 3.03 | | no better |
| latch_scale 8, 115 um loads | | 2.28 | 2.68 | 1.48 | 0.04 mV worse at ss_hot for 0.14 mV at ff_hot_low |

At the same area a wide, short latch NMOS gives less offset than a longer one (0.83 mV against 1.07 mV at ss_hot for 0.96 um2), and the decision is faster. Widening every StrongARM device by the same factor keeps its internal time constants, so only the tail switch, which keeps its size, slows it. A separate tail for each preamplifier pair would give the f2 and f0 devices a weight of 1, but the pair at 0.5 V would then run from a tail node of 0.05 V to 0.25 V over the corners with a resistor tail, and the cell would need a second tail resistor. It was not built.

## Costs

**Input capacitance.** An AC run at 1 MHz of one flash (three comparators, strobe low) on the ladder gives, per input:

| Corner | Cell | -0.4 V | 0 V | +0.4 V (differential input) |
|---|---|---|---|---|
| tt | before | 67 fF | 109 fF | 289 fF |
| tt | now | 195 fF | 334 fF | 1107 fF |
| ss_cold | before | 66 fF | 97 fF | 280 fF |
| ss_cold | now | 192 fF | 291 fF | 1088 fF |

**OTA C.** The loop bench still instantiates the flash comparators itself as scale=8 load_length=150u, so its rows do not see the change. In a copy of the repository at commit 60fdf10 with those three lines set to the flash parameters, `signoff sim signoff/numpipetrim.toml loop --corner C` gives the figures below, against the same command at commit 5c0f20a.

| Corner | ota_c_pm before (deg) | ota_c_pm now (deg) | cmfb_pm before (deg) | cmfb_pm now (deg) |
|---|---|---|---|---|
| tt | 74.44 | 67.54 | 101.53 | 98.72 |
| ss_cold | 84.07 | 77.55 | 104.45 | 100.80 |
| ss_hot | 74.21 | 67.26 | 103.12 | 99.68 |
| ff_cold | 73.14 | 66.21 | 100.52 | 98.01 |

The other loop rows do not change. The stage-6 crossover of OTA C falls from 100 MHz to 89 MHz at tt and from 174 MHz to 136 MHz at ss_cold. The crossing conditions of the loop bench were run with the new flash later, and ota_c_pm came to 57.85 degrees at ff_hot_low (crossing-run note). On the extracted core_a, ota_c_pm was 66.3 degrees at ff_hot_low and at ff_wcs with the old flash, and a loss of about 7 degrees would leave about 59 degrees there.

**Strobe and transistors.** The tail switch and the reset devices are unchanged, so the strobe fan-out is the same and `python3 -m pytest -q tests/test_clock_loads.py` passes. The comparator keeps its 23 MOS and 3 rppd.

**Solver.** With `rusage all` added to a copy of the nominal deck of the tt run above, the timing transient took 5413 Newton iterations with 36 of 1980 timepoints rejected, against 4877 iterations and none of 1914 rejected at commit 5c0f20a. The same copy with latch_scale 1, 2, 4 and 6 took 4883, 4996, 5129 and 5244 iterations with 0, 9, 20 and 27 rejected, so the wider StrongARM costs about 11 % more iterations in this bench and the larger pairs almost nothing. The ramp was not run, so the cost in the converter is not known.

**Decision time.** decision_flash_ns was 0.44 ns to 1.25 ns over the four corners and is now 0.58 ns to 1.57 ns. The flash output is taken half a cycle later, so that is no constraint. Each search step of the bench lasts 2.5 ns after the strobe, which a flash comparator near its threshold must beat.

**Ladder kick.** The wider StrongARM kicks da and db harder, and the larger pairs carry that kick to the ladder taps through the gate-drain capacitance of the reference devices. The bench's tap_kick_uv (the r650 to r550 difference, one sub-ADC's taps) was 119 uV to 473 uV over the four corners and is now 1307 uV to 1953 uV, and tap_recovery_uv (100 ns later) was under 1 uV and is now 12 uV to 99 uV. The sub-ADC comparator is unchanged, but its bench rows move by up to 0.36 mV (ff_cold, upper threshold) because it shares the bench's ladder and strobe with the flash.

**Threshold error without mismatch.** In the stand-alone decks at tt the flash thresholds lie within 0.15 mV of ideal with 1 kohm and 500 fF or 300 ohm and 200 fF at the inputs, and within 0.6 mV with 1 ohm and 200 fF (0.29 mV before the change). At ss_cold they lie within 0.21 mV for all three sources.

**Settling after a full-scale step.** In a stand-alone deck at ss_hot the inputs of one flash step through 1 kohm and 500 fF from -0.4 V or +0.4 V to the f2 threshold, with the strobe low. After 40 ns the preamplifier output of f2 differs from its final value by 0.3 mV and 0.8 mV referred to the input (0.03 mV and 0.05 mV before the change). Up to 0.39 mV of it is the r700 to r500 tap difference, which the larger pairs disturb through their gate capacitance and the 1 pF tap capacitors recover slowly. The comparator bench settles its inputs from DC, so this error is not in its figures.

**SR latch margin.** An operating point with the strobe high and the inputs balanced puts the StrongARM outputs at their metastable point, which the NAND trip (0.51 V at tt, 0.47 V at ss_cold, 0.45 V at ss_hot, 0.57 V at ff_cold) must stay below. That point is 0.624 V, 0.532 V, 0.549 V and 0.711 V at these corners, against 0.593 V, 0.534 V, 0.536 V and 0.656 V before the change.

## Earlier budget of 20 mV

The sections below record the flash at its earlier 20 mV budget.

### What failed

- The plain StrongARM with its pairs at 1.2 um times 6 by 0.5 um had a standard deviation of 14.5 mV over six samples. The pairs gave only 4.7 mV of it and the latch devices 6.4 mV, because the latch gain of that cell was about one.
- The first preamplifier, with pairs of 1.2 um times 4 by 0.5 um, had 7.4 mV. The pairs ran in weak inversion, where the device at 0.7 V carries far more current than the one at 0.5 V. At the flash thresholds the offset of the two strong devices is then referred to the input with a weight near 2, and the total becomes 2.8 times the threshold deviation of one device instead of 2 times.

### Fix

The preamplifier pairs are 1 um long, and the flash uses scale 6 (7.2 um by 1 um, 7.2 um2 a device). The tail and load resistors do not scale, so the flash comparator draws about the same current as the sub-ADC one (11.7 uW against 8.5 uW at tt, because its wider pairs need less gate-source voltage, which lifts the tail node from 0.26 V to 0.39 V), and the fixed-size latch behind the preamplifier gain adds little. Over the 20 samples of the bench the flash standard deviation is 5.0 mV to 5.3 mV and the mean -1.3 mV to -1.6 mV, so the 3 sigma bounds lie between -17.4 mV and +14.4 mV at every corner. Seeds 21 to 60 at tt gave 5.5 mV, so the margin to 20 mV is about 3 mV.

The larger pairs load each flash input with 89 fF at tt.

### Fast, hot and low supply

At ff_hot_low (ff MOS, 1.08 V, 85 C, bcs passives) the flash missed its 20 mV budget. `signoff sim signoff/crossing/crossing.toml comparator --corner ff_hot_low --schematic -j 2 --out /tmp/flash/base` on the scale 6 flash gave f2 -24.0 mV and +20.8 mV (standard deviation 7.5 mV), f1 -13.3 mV and +11.1 mV (4.1 mV) and f0 -24.0 mV and +27.7 mV (8.6 mV), the figures of the crossing runs.

#### Cause

The tail node of the preamplifier sits one gate-source voltage below the highest input. At the f2 and f0 thresholds that input is at 0.7 V, and at fast process and 85 C the gate-source voltage is lowest, so the tail node reaches 0.44 V. The tail and the loads are the same rppd, so the drop across a load is 99/(2 x 39) = 1.27 times the tail voltage, whatever the resistor corner, and the drain-source voltage of the 0.7 V device is the supply minus 2.27 times the tail voltage. At 1.08 V that leaves 0.10 V, below its saturation voltage, and the device enters triode. Its output conductance rises fivefold and the preamplifier gain falls from 3.4 to 1.4, so the latch offset reaches the input almost undivided. At f1 the highest input is 0.6 V and the pair keeps 0.19 V.

The operating points below come from stand-alone ngspice decks (`op` on one flash comparator with the strobe low, corner models without mismatch), with the inputs at the f2 threshold (inp and refp at 0.7 V, inn and refn at 0.5 V) unless f1 is named. The gain is the differential output over the differential input.

| Condition | Flash | da (V) | ptail (V) | Vds, 0.7 V device (V) | Vdsat (V) | gm/Id (1/V) | gds/gm | Gain |
|---|---|---|---|---|---|---|---|---|
| tt | scale 6, 190 um loads | 0.711 | 0.392 | 0.319 | 0.124 | 20.1 | 0.045 | 3.42 |
| ff_hot_low | scale 6, 190 um loads | 0.534 | 0.438 | 0.096 | 0.155 | 15.1 | 0.25 | 1.36 |
| ff_hot_low, f1 | scale 6, 190 um loads | 0.586 | 0.396 | 0.190 | 0.140 | 19.8 | 0.056 | 3.15 |
| tt | scale 8, 150 um loads | 0.794 | 0.412 | 0.382 | 0.120 | 21.5 | 0.041 | 3.21 |
| ff_hot_low | scale 8, 150 um loads | 0.623 | 0.464 | 0.159 | 0.148 | 17.3 | 0.066 | 2.61 |

At ss_hot and tt_low the 0.7 V device keeps 68 mV and 83 mV above its saturation voltage, and at every other condition more, which is why only ff_hot_low failed.

The latch's share was split with the kit's mm_ok switch, which removes the mismatch of chosen devices, in stand-alone copies of the comparator bench over seeds 1 to 20. Each copy draws its own samples, so the shares are not exact parts of the total.

| Condition | Mismatch kept in | f2 (mV) | f1 (mV) | f0 (mV) |
|---|---|---|---|---|
| tt | preamplifier pairs and resistors | 3.2 | 2.3 | 4.4 |
| tt | StrongARM and SR latch | 3.6 | 2.0 | 2.7 |
| ff_hot_low | preamplifier pairs and resistors | 3.2 | 2.3 | 4.5 |
| ff_hot_low | StrongARM and SR latch | 11.1 | 2.3 | 8.5 |

These are standard deviations. The preamplifier's own share does not change, and the latch's share at f2 and f0 triples, as the gain does.

#### Candidates studied

Before the circuit was changed, candidates were tried in the same stand-alone copies over seeds 1 to 20. Some of them changed the whole cell, and only the flash figures are given, as 3 sigma bounds at ff_hot_low.

| Candidate | f2 (mV) | f1 (mV) | f0 (mV) | Note |
|---|---|---|---|---|
| scale 6, loads 160 um | -18.9, +15.7 | -15.5, +12.8 | -15.9, +18.5 | headroom back, gain 2.55 |
| scale 6, loads 150 um | -19.5, +16.0 | -16.7, +13.8 | -16.0, +18.8 | |
| scale 6, tail 152 um, loads 280 um (half the current) | -19.0, +15.6 | -16.1, +13.4 | -15.2, +17.9 | at tt f2 reached -19.0 mV |
| scale 6, loads 160 um, latch input pair 3 um wide (whole cell) | -19.4, +16.0 | -14.0, +12.0 | -15.6, +18.1 | no better than the loads alone |
| scale 8, loads 150 um | -17.6, +14.4 | -15.0, +12.3 | -15.0, +17.7 | chosen |

Once the pair is saturated the latch no longer dominates, so a larger latch gains nothing. Longer pairs (0.6 um times scale by 2 um) lower the tail node but drop the gain to 2.1 at ff_hot_low and 2.5 at tt. Wider pairs or less tail current lift the tail node and make the headroom worse.

#### Attempt 1: larger pairs and shorter loads in the flash

The comparator cell has a new parameter, load_length (190 um by default, as before), and the flash instances set scale=8 load_length=150u. The sub-ADC comparators are unchanged. The pair area grows from 7.2 um2 to 9.6 um2 a device, which lowers the preamplifier's own offset, and the shorter loads (78 kohm) keep the 0.7 V device 11 mV above its saturation voltage at ff_hot_low. No transistor is added, so the converter stays at 762 MOS on the schematic.

Every figure below is the pair of 3 sigma bounds over 20 samples, in mV. The four CI corners come from `signoff sim signoff/numpipetrim.toml comparator --corner X -j 2 --out /tmp/flash/a1/X` and the crossing conditions from `signoff sim signoff/crossing/crossing.toml comparator --corner C --schematic -j 2 --out /tmp/flash/a1/C`. The figures before the change come from the crossing runs of commit a33c41e and, at tt, from a stand-alone copy of the bench that reproduces signoff's ff_hot_low figures exactly.

| Condition | f2 before | f2 | f1 before | f1 | f0 before | f0 | decision_ns |
|---|---|---|---|---|---|---|---|
| tt | -16.8, +14.0 | -16.9, +13.7 | -13.1, +10.9 | -15.3, +12.5 | -13.4, +15.0 | -13.9, +16.4 | 0.823 |
| ss_cold | | -15.4, +12.7 | | -13.3, +11.2 | | -12.9, +14.6 | 1.366 |
| ss_hot | | -16.7, +13.7 | | -16.0, +13.2 | | -14.4, +16.9 | 1.453 |
| ff_cold | | -16.7, +13.4 | | -13.3, +11.1 | | -13.0, +15.2 | 0.530 |
| ff_hot | -17.9, +14.8 | -19.2, +15.4 | -14.2, +11.7 | -16.5, +13.5 | -13.7, +15.9 | -14.8, +18.3 | 0.640 |
| ff_hot_low | -24.0, +20.8 | -17.6, +14.4 | -13.3, +11.1 | -15.0, +12.3 | -24.0, +27.7 | -15.0, +17.7 | 0.904 |
| ss_cold_high | -17.3, +14.2 | -17.3, +13.8 | -13.7, +11.5 | -15.4, +12.7 | -13.4, +15.0 | -13.8, +16.3 | 0.763 |
| tt_low | -16.2, +13.8 | -16.1, +13.1 | -12.5, +10.5 | -14.4, +12.0 | -13.1, +14.3 | -13.3, +15.3 | 1.064 |
| tt_high | -17.6, +14.5 | -18.2, +14.5 | -13.7, +11.4 | -16.1, +13.2 | -13.7, +15.6 | -14.5, +17.4 | 0.682 |
| ss_bcs | -16.2, +13.6 | -15.6, +12.7 | -12.4, +10.5 | -13.9, +11.7 | -13.0, +14.2 | -12.9, +14.8 | 1.369 |
| ff_wcs | -16.7, +13.9 | -16.2, +13.1 | -11.8, +10.0 | -12.8, +10.7 | -12.8, +14.2 | -12.7, +14.7 | 0.529 |

Every flash and sub-ADC row holds at every condition, and at the crossing conditions the sub-ADC rows are those of the runs before the change. The fix is a trade, not a cure. The shorter loads lower the gain where headroom was never short, and they lift the preamplifier outputs (0.79 V instead of 0.71 V at tt), which gives the StrongARM less gain before it regenerates. The f1 bounds therefore grow by about 2 mV everywhere, and at high supply f2 and f0 grow by 1 mV to 2.5 mV. The worst bound is now f2 at ff_hot, -19.2 mV, 0.8 mV inside the limit, against -17.6 mV at ff_hot_low. On other seeds ff_hot may fail, and seeds 21 to 60 were not run.

The larger pairs load each flash input with about 119 fF instead of 89 fF (scaled by area, not measured). The loop bench still instantiates the flash comparators with scale 6 and the default loads, so its rows do not see the change. In stand-alone copies of its decks from `signoff sim signoff/numpipetrim.toml loop --corner tt` and `--corner ff_cold`, and from `signoff sim signoff/crossing/crossing.toml loop --corner ff_hot_low --schematic`, with the three flash lines set to scale=8 load_length=150u, ota_c_pm moves from 64.3 to 63.8 degrees at tt, from 73.7 to 73.1 at ff_cold and from 66.3 to 65.8 at ff_hot_low. The strobe fan-out is unchanged, `python3 -m pytest -q tests/test_clock_loads.py` passes, and `signoff sim signoff/numpipetrim.toml clkgen --corner tt` gives nonoverlap_min 1.868 ns, nonoverlap_max 1.882 ns and stage2_sample_delay 45.28 ns.

`signoff sim signoff/numpipetrim.toml ramp --corner tt --out /tmp/flash/ramp_tt` converts the ramp with code_error_lsb 0 at trim code 8 and power_mw 2.6584, in 1307 Newton iterations a cycle with 17.2 % of the timepoints rejected (18.1 CPU minutes). Its model_agreement row printed no figure. That row does not depend on the flash, and its cause was not looked into.
