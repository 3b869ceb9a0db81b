# Kickback of the StrongARM input pairs

The first comparator was a plain StrongARM latch with the signal pair and the threshold pair on one tail switch. Between evaluations the tail node floats up to about Vg - Vt, so the input devices carry no channel. When strobe rises, the tail falls and each device pulls a channel charge of about (2/3) Cox W L (Vg - Vt) from its gate, which is proportional to its own gate voltage. The differential part of that charge shrinks the input difference by C_channel / (C_channel + C_source) on each port. The ladder taps carry 1 pF while the signal port sees only the driver, so the two ports lose different fractions and the threshold moves.

## What failed

Thresholds without mismatch at tt, as offsets from the ideal (sub-ADC +100 mV, flash +200 mV with its pair 1.2 um times 6 by 0.5 um):

| Input source | sub-ADC (mV) | flash (mV) |
|---|---|---|
| 300 ohm with 200 fF | 2.8 | 76.3 |
| 1 ohm with 200 fF (taps only) | -2.3 | -19.8 |
| 1 kohm with 500 fF | 1.3 | 38.3 |

The flash needed 20 mV at 3 sigma including its mismatch when this was written (10 mV now), and its real driver, the output of OTA C, lies somewhere in this range.

## What was tried

- Dummy NMOS devices on every input with source and drain on strobe, which lose their channel as strobe rises. They release their charge early in the strobe edge while the main devices take theirs late, so the error changed sign with the source impedance (at 0.5 of the main width: 37 mV, 1 mV and 2 mV for the three sources). Driving them from a buffered strobe made them release after the decision.
- PMOS dummies on an inverted strobe. At Vsg near 0.6 V they hold little charge, and the error grew slightly.
- A weaker tail (down to 0.2 um by 4 um). The slower integration lets a fast source recover, but the charge taken from the taps stays, and errors of up to 22 mV (0.3 um by 2 um) and 13 mV (0.2 um by 4 um) remained.
- The strobe switch moved above the pairs, with the pair sources on vss. The channels then exist in reset too and the threshold error fell below 1 mV for every source, but the pairs work in triode at the start of the evaluation, the switch and latch mismatch reaches the input almost unattenuated, and the offset grew to a standard deviation of 36 mV (sub-ADC) and 32 mV (flash) over six samples.

## Fix

A static differential-difference preamplifier compares inp - inn with refp - refn, and the StrongARM latch decides on its output. The preamplifier pairs always conduct, so their channel charge does not change at the strobe edge. The latch pair still kicks the preamplifier outputs, but those are equal at the threshold, so the kick is common mode there. The threshold error is now within the 0.5 mV search step for all three sources and at every corner. With the enlarged flash of the 10 mV budget, a 1 ohm source at tt gives 0.6 mV (flash offset note). The cost is about 7 uA of static current per comparator at tt.
