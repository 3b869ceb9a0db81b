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
| comparator_offset_flash_f2 | -17.85, 14.75 | -23.99, 20.82 | -17.26, 14.21 | -16.2, 13.8 | -17.58, 14.45 | -16.19, 13.62 | -16.66, 13.91 |
| comparator_offset_flash_f1 | -14.24, 11.72 | -13.25, 11.05 | -13.65, 11.45 | -12.45, 10.5 | -13.73, 11.36 | -12.41, 10.51 | -11.81, 10.01 |
| comparator_offset_flash_f0 | -13.65, 15.88 | -23.98, 27.73 | -13.36, 15.01 | -13.05, 14.25 | -13.65, 15.55 | -13.01, 14.21 | -12.84, 14.16 |
| comparator_decision | 0.6406 | 0.9039 | 0.7629 | 1.063 | 0.6822 | 1.371 | 0.5299 |
| nonoverlap_min | 1.709 | 1.779 | 1.957 | 1.979 | 1.813 | 2.115 | 1.938 |
| nonoverlap_max | 1.721 | 1.794 | 1.97 | 1.996 | 1.826 | 2.135 | 1.948 |
| stage2_sample_delay | 45.65 | 45.45 | 45.11 | 45.03 | 45.42 | 44.78 | 45.27 |

Every row holds at every condition except the flash offsets at ff_hot_low, where f2 reaches -24.0 mV and f0 +27.7 mV against the 20 mV budget. The run printed it as missed, and `signoff/pending` lists it. The flash threshold error grows at fast process, low supply and high temperature together, which none of the four CI corners combines. No attempt to fix it was made in this tree. Its likely levers are the flash comparator's input pair (its overdrive at 1.08 V) and the ladder taps.

The OTA A margin in the stage-1 configuration is lowest fast and hot (56.8 degrees at ff_hot_low, 57.3 at ff_hot). On the extracted core it is 57.5 degrees at ff_cold, so the crossing conditions must be run again on the extraction before that margin is relied on. They were not run on the extraction in this tree.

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

Every sample converts every code of the ramp within one code of ideal, against the 1.5 LSB limit of ramp_corners, while the nominal runs are exact. The mismatch ramps were not run on the extracted core.
