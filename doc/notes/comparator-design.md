# Comparators, decoder and reference ladder

Every comparator of the converter is the same cell. A static differential-difference preamplifier compares inp - inn with refp - refn, and a StrongARM latch behind it decides on the preamplifier output when strobe rises. A NAND SR latch, driven straight from the StrongARM outputs, holds q and qb until the next evaluation. The preamplifier pairs never switch, so the strobe edge pulls no channel charge from the inputs or the ladder taps, and the threshold does not depend on the impedance that drives them.

The preamplifier has four NMOS devices of 1.2 um times scale by pair_length on a common source node, a 39 kohm rppd tail and two rppd loads of load_length (99 kohm at the default 190 um). Its current, 7 uA to 10 uA at tt, is set by the tail resistor and the highest input whatever the scale, and its outputs sit near 0.87 V (0.82 V in the flash at its outer thresholds), which suits the NMOS pair of the latch down to ss_cold. The preamplifier gain of about 3 divides the offset of the StrongARM behind it. The sub-ADC keeps the defaults (scale 1, pair_length 1 um, latch_scale 1). The flash has larger pairs and widens the StrongARM input pair, latch NMOS and latch PMOS by latch_scale, because at its 10 mV budget the StrongARM offset matters as much as the pairs (flash offset note). The tail switch, the reset devices and the SR latch have fixed sizes in every comparator, so the strobe load is the same for all 15.

Each side of the SR latch is a NAND gate whose input from the StrongARM drives a 0.15 um set PMOS and the lower 1 um NMOS of the stack. The gate trips between 0.45 V and 0.57 V over the corners, as the low-threshold inverters of the earlier cell did, so it stays below the common-mode dip of the StrongARM outputs (see the SR latch note). The NMOS driven by the StrongARM sits at the bottom of the stack. In reset it is on with its source and drain at vss, whatever state the SR latch holds, so the load on outa and outb does not depend on the last decision.

| Use | Instance | scale | Thresholds (refp, refn) |
|---|---|---|---|
| sub-ADC, upper | subadc xhigh | 1 | r650, r550 |
| sub-ADC, lower | subadc xlow | 1 | r550, r650 |
| flash f2, f1, f0 | flash xtop, xmid, xbottom | 16, with pair_length 2 um, 130 um loads and latch_scale 8 | r700 and r500, r600 and r600, r500 and r700 |

## Decoder

The decoder forms the one-hot DAC controls as NOR gates of complements that already exist: qhb and qlb from the SR latches of the two comparators, and pab from the clock generator (p2b for stages 1, 3 and 5, p1b for stages 2, 4 and 6).

| Output | Function | Gate |
|---|---|---|
| up | qh & pa | NOR(qhb, pab) |
| mid | ql & !qh & pa | NOR(qlb, qh, pab) |
| down | !ql & pa | NOR(ql, pab) |

The three pull-up stacks share one 3 um PMOS on pab at the top, because only one output conducts at a time. Below it, up and down each have a 2 um device and mid two 3 um devices in series. Every output has its own 0.5 um NMOS on pab, which holds it low while pa is low. The pa port is kept in the port list, but no device uses it. If qh = 1 and ql = 0, which needs a comparator error above 100 mV, up and down are both asserted, as the decoding equations give, and share the top device. Each output carries an estimated 5 fF of wire to the DAC switches.

## Reference ladder

The reference ladder has eight rppd units of 1 um by 11 um (2.93 kohm) between vrefp and vrefn and draws 17 uA. Each of the five taps has 1 pF of MIM capacitance to vss.

## Results

The comparator bench runs two sub-ADCs and one flash on a ladder, with the inputs through 1 kohm and 500 fF and the strobe through 50 ohm with 100 ps edges. One sub-ADC is searched at its upper threshold and the other at its lower threshold. A binary search over DC inputs, short transients that test every judged comparator at once, finds each threshold to 0.5 mV for the sub-ADC and 0.25 mV for the flash. It spans +-64 mV for the sub-ADC and +-32 mV for the flash in eight transients; it spanned twice that in nine transients in run W, the clean-clone run of a32c2b9, and on the same 20 samples at tt (`signoff sim signoff/numpipetrim.toml comparator --corner tt -j 2`) the narrower spans gave every bound exactly as run W did. A threshold outside its span gives no figure, so the bench fails. The offsets include the ladder. The fixture and the search are shared files (benches/comparator_fixture.spice and benches/comparator_search.ctl); the model's threshold deck runs the same search with spans of 128 mV and nine halvings, so that a ladder tap one segment off is still found. The comparator deck runs the search alone on each mismatch sample. The comparator_timing deck, run without mismatch only because no row judges a decision time under mismatch, repeats the search and then runs a last transient over one clock cycle and one more strobe, with every SR latch starting at q = 0, decides 2 mV above each threshold and then, after a 50 ns reset, 2 mV below it. A decision time runs from the strobe at half supply until q and qb are both within 10 % of the supply of their rails. decision_ns is the slowest of the four sub-ADC decisions (two comparators, two directions), and decision_flash_ns the slower of the two flash decisions. The power is taken over the first clock cycle.

The figures below come from `signoff sim signoff/numpipetrim.toml comparator` on the schematic with 20 mismatch samples at each corner, on the cell before its latch and preamplifier nets carried estimated wiring (see the closing paragraph for the present cell). Offsets are given as mean and standard deviation, followed by the 3 sigma bounds.

| Corner | offset_subadc_mv | offset_flash_mv | offset_subadc_low_mv, standard deviation | decision_ns | decision_flash_ns |
|---|---|---|---|---|---|
| tt | 2.4, 10.5 (-29.0 to 33.8) | -1.5, 5.3 (-17.4 to 14.4) | 6.4 | 0.67 to 0.72 | 0.59 to 0.65 |
| ss_cold | 2.5, 10.5 (-29.0 to 34.0) | -1.3, 5.0 (-16.2 to 13.7) | 6.9 | 1.08 to 1.20 | 0.98 to 1.02 |
| ss_hot | 2.3, 10.5 (-29.0 to 33.7) | -1.4, 5.2 (-16.9 to 14.2) | 6.3 | 1.15 to 1.26 | 1.13 to 1.17 |
| ff_cold | 2.4, 10.2 (-28.3 to 33.0) | -1.6, 5.2 (-17.2 to 14.1) | 6.6 | 0.45 to 0.49 | 0.37 to 0.40 |

The flash columns of this table and of the power table below are those of the scale 6 flash. The limits are 50 mV for the sub-ADC and 10 mV for the flash at 3 sigma (20 mV when these figures were taken), and a decision within 2 ns for the sub-ADC. Without mismatch the thresholds are within 0.25 mV of ideal (one search step) at every corner. A stand-alone run of mismatch seeds 21 to 60 at tt gave a standard deviation of 11.0 mV for the sub-ADC and 5.5 mV for the flash, and the earlier cell with inverters and a NOR SR latch gave 11.4 mV and 5.3 mV on the same seeds. The flash bound is therefore closer to its limit than the 20-sample figure suggests, at about 17 mV. The limit applies to both signs of the threshold error, and every comparator position (upper and lower sub-ADC threshold, flash f2, f1 and f0) has its own row with both bounds.

| Corner | Power per sub-ADC comparator (uW) | Power per flash comparator (uW) | CPU per run (s) |
|---|---|---|---|
| tt | 8.5 | 11.7 | 8.7 |
| ss_cold | 5.6 | 8.2 | 8.2 |
| ss_hot | 6.6 | 9.2 | 7.3 |
| ff_cold | 10.9 | 14.9 | 10.1 |

The CPU time is the mean of 21 runs at two at a time. At tt the 15 comparators of the converter draw 140 uW, and the ladder 17 uA from the references.

The following checks were run once in stand-alone ngspice decks, which are not part of the project's benches:

| Check | Result |
|---|---|
| Sub-ADC with decoder through 14 clock cycles (strobe, pa and pab as in stage 1, 100 fF on each output), differential inputs of +-0.2 V, +-0.12 V, +-0.08 V and 0 V, every corner without mismatch | up, mid and down as expected in every cycle, one-hot, and all three below 10 % of the supply while pa is low |
| Decoder into 100 fF, pab fall to output rise at half supply | 0.33 ns to 0.42 ns at tt, 0.50 ns to 0.65 ns at ss_cold, 0.52 ns to 0.66 ns at ss_hot, 0.22 ns to 0.27 ns at ff_cold |
| Decoder into 100 fF, pab rise to output fall at half supply | 0.42 ns to 0.45 ns at tt, 0.66 ns to 0.70 ns at ss_cold, 0.68 ns to 0.72 ns at ss_hot, 0.29 ns to 0.30 ns at ff_cold |
| Input swept through the threshold in 0.1 mV steps, up and back down, with a 20 ns strobe period, ss_cold without mismatch | one band of 0.3 mV where a decision may follow the opposite of the last one, monotonic outside it |
| Threshold after a decision 30 mV above it, against one 30 mV below it, 100 ns strobe period, seeds 1 to 4 at ss_cold and ff_cold | differences of 0 mV to 0.4 mV in search steps of 0.19 mV (0 mV to 0.2 mV for the earlier cell) |
| Threshold error without mismatch for other input sources than 1 kohm with 500 fF | not run for this cell; the preamplifier that sets it is unchanged |

The decoder delays were taken with pa and pab as ideal complementary pulses with 100 ps edges. In the converter they depend on the edge of p2b or p1b from the clock generator. The flash input capacitance loads the outputs of OTA C, so the benches of that OTA must include it. The crossing conditions are in the crossing-run note.

## Transistor count

| Cell | MOS | rppd | MIM |
|---|---|---|---|
| comparator | 23 | 3 | 0 |
| decoder | 12 | 0 | 0 |
| refladder | 0 | 8 | 5 |
| subadc (two comparators and a decoder) | 58 | 6 | 0 |
| flash (three comparators) | 69 | 9 | 0 |

The converter holds 15 comparators and 6 decoders, which gives 417 MOS and 45 rppd. The earlier cells (27 MOS a comparator, 20 a decoder) gave 525 MOS.

## Present cell

The latch and preamplifier nets now carry 0.5 fF to 2 fF of estimated wiring (outa, outb, xa, xb, tail, sq, sqb, ptail), and the decoder's stack nodes 1 fF, because the converter's Newton iteration diverged across decisions on nets with device capacitance alone (see the ramp run-time note). In `.ci/run` on a clean clone of commit 1859191, decision_ns is 0.78 (tt), 1.30 (ss_cold), 1.37 (ss_hot) and 0.50 (ff_cold), the sub-ADC offset lies between -28.7 mV and +33.5 mV and the offset of the scale 6 flash between -16.9 mV and +14.1 mV at 3 sigma over all four corners.

## Flash comparators

The flash comparators are now the cell with scale=16 pair_length=2u load_length=130u latch_scale=8 (pairs of 19.2 um by 2 um, StrongARM devices eight times as wide as in the sub-ADC). The flash offset note gives the reasons, the attempts and the costs. `signoff sim signoff/numpipetrim.toml comparator --corner C -j 2` at commit 0891e89 gives the figures below, with bounds of mean minus and plus 3 sigma over 20 samples in mV, and the nominal run's decision time and power.

| Corner | f2 | f1 | f0 | decision_flash_ns | Power per flash comparator (uW) |
|---|---|---|---|---|---|
| tt | -7.60, +6.30 | -5.09, +4.44 | -6.30, +6.88 | 0.895 | 15.2 |
| ss_cold | -7.32, +6.24 | -4.82, +4.24 | -6.27, +6.55 | 1.418 | 10.8 |
| ss_hot | -7.74, +6.59 | -5.54, +4.79 | -7.14, +7.61 | 1.574 | 12.0 |
| ff_cold | -7.49, +6.16 | -4.65, +4.15 | -5.95, +6.50 | 0.575 | 18.8 |

Each flash input carries 334 fF at tt with a zero differential input and 1.1 pF at +0.4 V (an AC run of one flash with the strobe low, not part of the benches), against 109 fF and 289 fF for the scale 8 flash. The same run gives 89 fF at zero for the scale 6 flash, which the earlier scaled estimate of 119 fF for scale 8 overstated. The three flash comparators draw 45.6 uW at tt, 8.2 uW more than the scale 8 flash.
