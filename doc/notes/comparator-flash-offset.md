# Flash offset

The flash has no redundancy, so its comparators must stay within 20 mV at 3 sigma, offset and threshold error together. With the Pelgrom coefficient of the kit (3.9 mV um for the NMOS threshold) and four input devices, that needs several square micrometres of gate per device.

## What failed

- The plain StrongARM with its pairs at 1.2 um times 6 by 0.5 um had a standard deviation of 14.5 mV over six samples. The pairs gave only 4.7 mV of it and the latch devices 6.4 mV, because the latch gain of that cell was about one.
- The first preamplifier, with pairs of 1.2 um times 4 by 0.5 um, had 7.4 mV. The pairs ran in weak inversion, where the device at 0.7 V carries far more current than the one at 0.5 V. At the flash thresholds the offset of the two strong devices is then referred to the input with a weight near 2, and the total becomes 2.8 times the threshold deviation of one device instead of 2 times.

## Fix

The preamplifier pairs are 1 um long, and the flash uses scale 6 (7.2 um by 1 um, 7.2 um2 a device). The tail and load resistors do not scale, so the flash comparator draws about the same current as the sub-ADC one (11.7 uW against 8.5 uW at tt, because its wider pairs need less gate-source voltage, which lifts the tail node from 0.26 V to 0.39 V), and the fixed-size latch behind the preamplifier gain adds little. Over the 20 samples of the bench the flash standard deviation is 5.0 mV to 5.3 mV and the mean -1.3 mV to -1.6 mV, so the 3 sigma bounds lie between -17.4 mV and +14.4 mV at every corner. Seeds 21 to 60 at tt gave 5.5 mV, so the margin to 20 mV is about 3 mV.

The larger pairs load each flash input with 89 fF at tt.

## Fast, hot and low supply

At ff_hot_low (ff MOS, 1.08 V, 85 C, bcs passives) the flash missed its 20 mV budget. `signoff sim signoff/crossing/crossing.toml comparator --corner ff_hot_low --schematic -j 2 --out /tmp/flash/base` on the scale 6 flash gave f2 -24.0 mV and +20.8 mV (standard deviation 7.5 mV), f1 -13.3 mV and +11.1 mV (4.1 mV) and f0 -24.0 mV and +27.7 mV (8.6 mV), the figures of the crossing runs.

### Cause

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

### Candidates studied

Before the circuit was changed, candidates were tried in the same stand-alone copies over seeds 1 to 20. Some of them changed the whole cell, and only the flash figures are given, as 3 sigma bounds at ff_hot_low.

| Candidate | f2 (mV) | f1 (mV) | f0 (mV) | Note |
|---|---|---|---|---|
| scale 6, loads 160 um | -18.9, +15.7 | -15.5, +12.8 | -15.9, +18.5 | headroom back, gain 2.55 |
| scale 6, loads 150 um | -19.5, +16.0 | -16.7, +13.8 | -16.0, +18.8 | |
| scale 6, tail 152 um, loads 280 um (half the current) | -19.0, +15.6 | -16.1, +13.4 | -15.2, +17.9 | at tt f2 reached -19.0 mV |
| scale 6, loads 160 um, latch input pair 3 um wide (whole cell) | -19.4, +16.0 | -14.0, +12.0 | -15.6, +18.1 | no better than the loads alone |
| scale 8, loads 150 um | -17.6, +14.4 | -15.0, +12.3 | -15.0, +17.7 | chosen |

Once the pair is saturated the latch no longer dominates, so a larger latch gains nothing. Longer pairs (0.6 um times scale by 2 um) lower the tail node but drop the gain to 2.1 at ff_hot_low and 2.5 at tt. Wider pairs or less tail current lift the tail node and make the headroom worse.

### Attempt 1: larger pairs and shorter loads in the flash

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
