# SR latch on the latch outputs

The SR latch that holds q and qb must not respond while the StrongARM is still regenerating. During an evaluation both StrongARM outputs dip together before they split, and the losing output stays above 0.55 V (ss_cold) to 0.68 V (ff_cold) with 0.5 mV of overdrive, because the latch PMOS are twice as wide as the latch NMOS. Whatever the SR latch has on its inputs must trip well below that dip.

## What failed

The first comparator drove a NAND SR latch of ordinary sizes straight from the StrongARM outputs. Its trip point was close to the dip, so the SR latch started to flip while the StrongARM was still regenerating, and the Miller charge of the flipping gates reached the regenerating nodes. A sweep of the sub-ADC input in 4 mV steps at tt gave decisions that were not monotonic over a band of about 24 mV around the threshold. The result of a threshold search depended on the time step (from -10 mV to +7 mV), and with the operating point leaving the SR latch at its metastable point, the decisions near the threshold were inverted.

## Fix

The next cell buffered the StrongARM outputs with two inverters of a 0.15 um PMOS and a 1 um NMOS, which trip at 0.46 V to 0.56 V over the corners, and set a NOR SR latch from them (12 transistors). The same sweep was then monotonic.

The present cell builds that trip point into the SR latch itself and saves the four inverter devices. It is again a NAND SR latch driven straight from the StrongARM, but the input from the StrongARM drives a 0.15 um set PMOS and a 1 um NMOS at the bottom of a stack of two 1 um devices. Measured with a slow ramp on one input, the gate trips at 0.51 V at tt, 0.47 V at ss_cold, 0.45 V at ss_hot and 0.57 V at ff_cold, within 10 mV of the inverters. A sweep through the threshold in 0.1 mV steps at ss_cold is monotonic outside a band of 0.3 mV, in which a decision may follow the opposite of the last one.

The reset devices on the internal nodes xa and xb are kept (see the reset-device note).
