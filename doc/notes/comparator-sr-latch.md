# SR latch on the latch outputs

The first comparator drove a NAND SR latch straight from the StrongARM outputs. During an evaluation both outputs dip together to about 0.55 V before they split, which is close to the NAND threshold, so the SR latch starts to flip while the StrongARM is still regenerating. The Miller charge of the flipping NAND gates then reaches the regenerating nodes, and the previous state of the SR latch pushes the decision.

## What failed

A sweep of the sub-ADC input in 4 mV steps at tt gave decisions that were not monotonic over a band of about 24 mV around the threshold. The result of a threshold search depended on the time step (from -10 mV to +7 mV), and with the operating point leaving the SR latch at its metastable point, the decisions near the threshold were inverted.

## Fix

Two inverters with a 0.15 um PMOS and a 1 um NMOS buffer the StrongARM outputs, and their outputs set a NOR SR latch. After the change the same sweep was monotonic, with the threshold between 0 mV and +4 mV. The inverters trip at 0.46 V to 0.56 V over the corners. The latch PMOS were made twice as wide as the latch NMOS, so that with 0.5 mV of overdrive the losing output stays above 0.55 V (ss_cold) to 0.68 V (ff_cold), and the inverter on that side moves by less than 30 mV. Without that margin q could pulse low and back while a decision repeats the previous one.

The reset devices on the internal nodes xa and xb were kept. Without them xa and xb recharge through the latch NMOS only, the side that lost the last decision starts earlier, and a 2 mV overdrive after a decision of the other sign no longer flipped the comparator.
