# Flash offset

The flash has no redundancy, so its comparators must stay within 20 mV at 3 sigma, offset and threshold error together. With the Pelgrom coefficient of the kit (3.9 mV um for the NMOS threshold) and four input devices, that needs several square micrometres of gate per device.

## What failed

- The plain StrongARM with its pairs at 1.2 um times 6 by 0.5 um had a standard deviation of 14.5 mV over six samples. The pairs gave only 4.7 mV of it and the latch devices 6.4 mV, because the latch gain of that cell was about one.
- The first preamplifier, with pairs of 1.2 um times 4 by 0.5 um, had 7.4 mV. The pairs ran in weak inversion, where the device at 0.7 V carries far more current than the one at 0.5 V. At the flash thresholds the offset of the two strong devices is then referred to the input with a weight near 2, and the total becomes 2.8 times the threshold deviation of one device instead of 2 times.

## Fix

The preamplifier pairs are 1 um long, and the flash uses scale 6 (7.2 um by 1 um, 7.2 um2 a device). The tail and load resistors do not scale, so the flash comparator draws about the same current as the sub-ADC one (11.7 uW against 8.5 uW at tt, because its wider pairs need less gate-source voltage, which lifts the tail node from 0.26 V to 0.39 V), and the fixed-size latch behind the preamplifier gain adds little. Over the 20 samples of the bench the flash standard deviation is 5.0 mV to 5.3 mV and the mean -1.3 mV to -1.6 mV, so the 3 sigma bounds lie between -17.4 mV and +14.4 mV at every corner. Seeds 21 to 60 at tt gave 5.5 mV, so the margin to 20 mV is about 3 mV.

The larger pairs load each flash input with 89 fF at tt.
