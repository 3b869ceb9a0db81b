# Reset devices on xa and xb

The StrongARM has four reset PMOS. Two pull outa and outb to vddd while strobe is low, and two pull the internal nodes xa and xb (between the latch NMOS and the input pair) to vddd. Without the second pair, xa and xb recharge through the latch NMOS only, which reach vddd minus a threshold and then creep on in weak inversion. Removing them would save two transistors in every comparator.

## What failed

The reset devices on xa and xb were taken out of the cell with the NAND SR latch. Without mismatch every check still passed, including a sweep through the threshold in 0.1 mV steps at ss_cold. Over 20 mismatch samples the offsets matched the cell with all four reset devices. At ff_cold, mismatch sample 20 failed the timing run of the comparator bench: the lower sub-ADC comparator decided 1 at 2 mV above its threshold, but after 50 ns of reset it decided 1 again at 2 mV below it.

The cause is the weak-inversion recharge of xa and xb. Its rate follows the threshold mismatch of the two latch NMOS exponentially, so xa and xb reach different levels at the strobe edge, and those levels depend on the length of the reset and on which side lost the last decision. To compare like with like, the two devices were then put back with their gates on vddd, so that they stay off and the sample draws the same mismatch as the full cell. A search of the threshold over two clock cycles then found -0.47 mV after a decision 30 mV above it and +0.47 mV after one 30 mV below it, while the bench, which starts each search step from the operating point, found +2.25 mV. The bench therefore no longer measures the threshold that the converter sees. With the devices working, the same three searches gave -0.66 mV, -0.84 mV and -0.75 mV.

One PMOS between xa and xb, on during reset, was also tried. It removes the difference between xa and xb, but their common level still depends on the length of the reset, and on one sample the threshold over two clock cycles differed from the bench figure by 1.2 mV.

## Fix

The two reset devices on xa and xb are kept, so the comparator has 23 transistors.
