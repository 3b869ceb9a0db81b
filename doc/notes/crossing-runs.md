# Crossing runs

The crossing conditions lie outside the four corners of CI: fast and hot at both supply ends, slow and cold at high supply, typical process at both supply ends, and passives against transistors (slow MOS with bcs resistors and capacitors, fast MOS with wcs). `make crossing` runs the loop, settle, memory, comparator and clkgen benches at each, through signoff/crossing/crossing.toml, which adds these conditions to the project's configuration. The comparator bench draws its 20 mismatch samples at each condition.

| Condition | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot | ff | 1.32 | 85 | bcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_high | ss | 1.32 | -40 | wcs |
| tt_low | tt | 1.08 | 27 | typical |
| tt_high | tt | 1.32 | 27 | typical |
| ss_bcs | ss | 1.08 | -40 | bcs |
| ff_wcs | ff | 1.32 | -40 | wcs |

## Results

From `signoff sim signoff/crossing/crossing.toml loop settle memory comparator clkgen --corner CONDITION -j 2 --schematic --out build/crossing/CONDITION` at each condition (the commands of `make crossing`), on the cells of commit a33c41e with core_a as its schematic without wire loads, tabulated by `tools/crossing_table.py`. Phase margins are in degrees, settling in %, memory in LSB, offsets in mV (mean minus and plus 3 sigma of 20 samples) and times in ns.

| Row | ff_hot | ff_hot_low | ss_cold_high | tt_low | tt_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ota_a_pm_stage1 | 57.25 | 56.76 | 69.74 | 65.1 | 64.43 | 69.2 | 67.03 |
| ota_a_pm_stage2 | 80.1 | 78.98 | 98.39 | 87.1 | 88.53 | 90.2 | 97.59 |
| ota_b_pm | 66.13 | 65.44 | 79.95 | 72.34 | 72.83 | 75.73 | 79.28 |
| ota_c_pm | 57.68 | 56.11 | 71.29 | 63.31 | 64.44 | 66.28 | 70.33 |
| cmfb_pm | 95.41 | 97.62 | 97.54 | 98.94 | 96.48 | 97.56 | 98.58 |
| residue_settling | 1.113e-05 | 3.343e-05 | 0.0008451 | 3.339e-05 | 2.224e-05 | 0.01186 | 1.112e-05 |
| memory_stage1 | 0.02236 | 0.0379 | 0.007549 | 0.02279 | 0.009779 | 0.02302 | 0.00815 |
| comparator_offset_subadc_high | -28.12, 32.67 | -26.45, 30.35 | -30.53, 36.43 | -27.16, 31.56 | -28.64, 33.74 | -28.87, 33.87 | -27.97, 32.77 |
| comparator_offset_subadc_low | -15.79, 21.04 | -16.05, 21.25 | -18.3, 22.45 | -17.22, 21.87 | -16.67, 21.47 | -18.28, 22.58 | -18.69, 22.24 |
| comparator_offset_flash_f2 | -19.19, 15.36 | -17.57, 14.42 | -17.27, 13.78 | -16.06, 13.11 | -18.22, 14.55 | -15.6, 12.73 | -16.24, 13.14 |
| comparator_offset_flash_f1 | -16.55, 13.5 | -14.99, 12.34 | -15.41, 12.73 | -14.39, 11.99 | -16.11, 13.21 | -13.88, 11.66 | -12.78, 10.65 |
| comparator_offset_flash_f0 | -14.83, 18.25 | -14.95, 17.7 | -13.82, 16.27 | -13.32, 15.35 | -14.51, 17.41 | -12.93, 14.83 | -12.67, 14.74 |
| comparator_decision | 0.6406 | 0.9039 | 0.7629 | 1.063 | 0.6822 | 1.371 | 0.5299 |
| nonoverlap_min | 1.709 | 1.779 | 1.957 | 1.979 | 1.813 | 2.115 | 1.938 |
| nonoverlap_max | 1.721 | 1.794 | 1.97 | 1.996 | 1.826 | 2.135 | 1.948 |
| stage2_sample_delay | 45.65 | 45.45 | 45.11 | 45.03 | 45.42 | 44.78 | 45.27 |

The three flash rows come from the flash with scale 8 and 150 um loads, rerun with `signoff sim signoff/crossing/crossing.toml comparator --corner CONDITION --schematic -j 2 --out /tmp/flash/a1/CONDITION` at all seven conditions. The other rows are those of the runs above, and the comparator bench reproduced its sub-ADC rows unchanged.

Every row now holds at every condition. The flash missed its 20 mV budget at ff_hot_low on the scale 6 flash (f2 -24.0 mV, f0 +27.7 mV), because the pair device at the 0.7 V input ran in triode at fast process, 85 C and 1.08 V and the preamplifier gain fell to 1.4. The flash offset note gives the cause and the fix. The worst flash bound is now f2 at ff_hot, -19.2 mV, so that condition has the least margin.

The rows of OTA margins, settling and memory above are from the schematic of core_a with the compensation it had then (Rz 1 um by 5 um, Cc 1 pF).

## On the extracted core_a

The loop, settle and memory benches depend on core_a, so they were run again at the seven conditions on its extraction, with `signoff sim signoff/crossing/crossing.toml loop settle memory --corner CONDITION -j 3 --out DIR` (no `--schematic`). The first such run, on the compensation above, missed ota_a_pm_stage1 at ff_hot (52.3 degrees) and at ff_hot_low (52.0 degrees), and every other row held. The OTA A margin note gives the cause and the attempts. With Rz 1 um by 6 um and Cc 1.2 pF in core_a and in the ota cell, the same command gave the table below, and every row holds.

| Row | ff_hot | ff_hot_low | ss_cold_high | tt_low | tt_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ota_a_pm_stage1 | 62.75 | 62.41 | 66.78 | 69.36 | 68.01 | 70.42 | 61.63 |
| ota_a_pm_stage2 | 86.06 | 84.85 | 96.61 | 93.74 | 94.89 | 96.52 | 88.16 |
| ota_b_pm | 76.96 | 75.94 | 87.14 | 83.33 | 83.94 | 86.12 | 82.39 |
| ota_c_pm | 68.12 | 66.32 | 73.81 | 73.95 | 74.96 | 76.7 | 66.3 |
| cmfb_pm | 99.42 | 101.5 | 102.1 | 103.2 | 100.9 | 101 | 103.2 |
| residue_settling | 0.001076 | 0.0003697 | 0.02624 | 0.0001454 | 0.0004588 | 0.01866 | 0.0007605 |
| memory_stage1 | 0.02344 | 0.03664 | 0.02268 | 0.02219 | 0.01139 | 0.0353 | 0.009554 |


## On the present cells

After the trim bank was shielded, the flash comparators were enlarged for 10 mV and the clock generator was rebuilt, the benches were run again at the seven conditions on commit 999ab64. The loop, settle and memory rows are from `signoff sim signoff/crossing/crossing.toml loop settle memory --corner ff_hot,ff_hot_low,ss_cold_high,tt_low,tt_high,ss_bcs,ff_wcs -j 5` on the extraction of core_a (fingers joined), and the comparator rows from `signoff sim signoff/crossing/crossing.toml comparator --corner ss_cold_high,tt_low,tt_high,ss_bcs,ff_wcs -j 3 --schematic`. The comparator bench at ff_hot and ff_hot_low and the clock bench at all seven conditions were run on the same cells before they were merged, and their figures are in the flash offset note and the clock generator timepoints note. The flash offset note records only the flash rows of those two conditions, and the sub-ADC rows there were not kept.

| Row | ff_hot | ff_hot_low | ss_cold_high | tt_low | tt_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ota_a_pm_stage1 | 62.28 | 61.96 | 66.87 | 68.97 | 67.64 | 70.25 | 61.92 |
| ota_a_pm_stage2 | 85.84 | 84.64 | 96.26 | 93.51 | 94.64 | 96.28 | 87.91 |
| ota_b_pm | 76.96 | 75.94 | 87.14 | 83.33 | 83.94 | 86.12 | 82.39 |
| ota_c_pm | 60.31 | 57.85 | 72.08 | 66.34 | 67.66 | 68.24 | 69.36 |
| cmfb_pm | 96.66 | 98.26 | 98.71 | 99.84 | 97.8 | 97.63 | 99.96 |
| residue_settling | 0.001233 | 0.0004707 | 0.01105 | 9.966e-05 | 0.0005149 | 0.01856 | 0.0008055 |
| memory_stage1 | 0.02121 | 0.03408 | 0.01755 | 0.02104 | 0.00896 | 0.04683 | 0.007227 |
| comparator_offset_subadc_high | not recorded | not recorded | -30.36, 35.96 | -27, 31.25 | -28.43, 33.63 | -28.79, 33.84 | -27.94, 32.64 |
| comparator_offset_subadc_low | not recorded | not recorded | -18.39, 22.49 | -17.25, 21.8 | -16.63, 21.43 | -18.19, 22.44 | -18.68, 22.18 |
| comparator_offset_flash_f2 | -8.05, 6.63 | -8.86, 8.01 | -7.577, 6.227 | -7.509, 6.384 | -7.812, 6.387 | -7.328, 6.153 | -7.473, 6.148 |
| comparator_offset_flash_f1 | -5.45, 4.75 | -5.87, 5.09 | -4.885, 4.285 | -5.011, 4.386 | -5.097, 4.447 | -4.84, 4.24 | -4.614, 4.139 |
| comparator_offset_flash_f0 | -6.25, 7.12 | -8.87, 9.37 | -6.188, 6.763 | -6.6, 6.925 | -6.132, 6.882 | -6.323, 6.698 | -5.867, 6.392 |
| comparator_decision | not recorded | not recorded | 0.7625 | 1.064 | 0.6808 | 1.369 | 0.5294 |
| nonoverlap_min | 1.890 | 1.898 | 2.060 | 1.968 | 1.974 | 1.635 | 2.244 |
| nonoverlap_max | 1.915 | 1.931 | 2.093 | 2.009 | 2.003 | 1.689 | 2.270 |
| stage2_sample_delay | 45.57 | 45.45 | 45.06 | 45.17 | 45.33 | 45.50 | 45.01 |

Every row holds at every condition. The two with the least margin are ota_c_pm at ff_hot_low, 57.85 degrees against 55, because the larger flash inputs load OTA C more (66.3 degrees there with the earlier flash), and flash f0 at ff_hot_low, +9.37 mV against 10 mV. The shortest non-overlap is now at ss_bcs, 1.635 ns against 1.5 ns, because the rppd resistor's corner sets the gap of the rebuilt clock generator.

## Whole converter under mismatch

`make mismatch` runs the ramp (trim search and whole converter) at tt on three mismatch samples and at ss_cold on two, because signoff sim draws no fewer than two. From `signoff sim signoff/crossing/crossing.toml ramp --corner tt --samples 3 --schematic` and the same at ss_cold with `--samples 2`, on the same cells as above:

| Run | Trim code | Worst code error (LSB) | Power (mW) |
|---|---|---|---|
| tt | 9 | 0 | 2.6555 |
| tt_sample_1 | 9 | 1 | 2.6512 |
| tt_sample_2 | 8 | 1 | 2.6585 |
| tt_sample_3 | 9 | 1 | 2.6345 |
| ss_cold | 9 | 0 | 2.2283 |
| ss_cold_sample_1 | 9 | 1 | 2.2256 |
| ss_cold_sample_2 | 9 | 1 | 2.2263 |

Every sample converts every code of the ramp within one code of ideal, against the 1.5 LSB limit of ramp_corners, while the nominal runs are exact. The mismatch ramps were made on the cells of commit a33c41e, before the flash and OTA compensation changes, and were not run again on the present cells or on the extracted core. `make mismatch` was not run on commit 999ab64 either.
