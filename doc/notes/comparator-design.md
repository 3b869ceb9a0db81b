# Comparators, decoder and reference ladder

Every comparator of the converter is the same cell. A static differential-difference preamplifier compares inp - inn with refp - refn, and a StrongARM latch behind it decides on the preamplifier output when strobe rises. Two low-threshold inverters pass the decision to an SR latch of two NOR gates, which holds q and qb until the next evaluation. The preamplifier pairs never switch, so the strobe edge pulls no channel charge from the inputs or the ladder taps, and the threshold does not depend on the impedance that drives them.

The preamplifier has four NMOS devices of 1.2 um times scale by 1 um on a common source node, a 39 kohm rppd tail and two 99 kohm rppd loads. Its current, 7 uA to 10 uA at tt, is set by the tail resistor and the highest input whatever the scale, and its outputs sit near 0.87 V (0.71 V in the flash), which suits the NMOS pair of the latch down to ss_cold. Only the preamplifier pairs grow with scale, because their mismatch sets the offset. The latch, inverters and SR latch have fixed sizes, and the preamplifier gain divides their offset.

| Use | Instance | scale | Thresholds (refp, refn) |
|---|---|---|---|
| sub-ADC, upper | subadc xhigh | 1 | r650, r550 |
| sub-ADC, lower | subadc xlow | 1 | r550, r650 |
| flash f2, f1, f0 | flash xtop, xmid, xbottom | 6 | r700 and r500, r600 and r600, r500 and r700 |

The decoder makes the one-hot DAC controls with NOR gates fed by inverted inputs, so that each output is pulled up by a PMOS stack of 2 um (NOR2) or 3 um (NOR3) devices. The pab input sits next to the output in each stack because it arrives last. If qh = 1 and ql = 0, which needs a comparator error above 100 mV, up and down are both asserted, as the decoding equations give.

The reference ladder has eight rppd units of 1 um by 11 um (2.93 kohm) between vrefp and vrefn and draws 17 uA. Each of the five taps has 1 pF of MIM capacitance to vss.

## Results

The comparator bench runs one sub-ADC and one flash on a ladder, with the inputs through 1 kohm and 500 fF and the strobe through 50 ohm with 100 ps edges. It finds each threshold by a binary search over DC inputs, nine short transients that test both comparators at once, to 0.5 mV for the sub-ADC and 0.25 mV for the flash. The offsets include the ladder. A last transient over one clock cycle, with 2 mV of overdrive and every SR latch starting at q = 0, gives the decision time (strobe at half supply to q at 90 % of the supply) and the power. The figures below come from `signoff sim signoff/numpipetrim.toml comparator` on the schematic with 20 mismatch samples at each corner.

| Corner | offset_subadc_mv, 3 sigma | offset_flash_mv, 3 sigma | decision_ns | decision_flash_ns | Power per sub-ADC comparator (uW) | Power per flash comparator (uW) |
|---|---|---|---|---|---|---|
| tt | 33.6 | 13.6 | 0.70 to 0.77 | 0.60 to 0.66 | 8.7 | 11.8 |
| ss_cold | 34.1 | 13.2 | 1.08 to 1.20 | 0.97 to 1.08 | 5.7 | 8.2 |
| ss_hot | 33.7 | 14.1 | 1.18 to 1.29 | 1.08 to 1.20 | 6.7 | 9.2 |
| ff_cold | 32.6 | 13.2 | 0.45 to 0.46 | 0.38 to 0.40 | 11.1 | 14.9 |

The limits are 50 mV for the sub-ADC and 20 mV for the flash, and the decision must come within 2 ns at ss_cold. The standard deviation is about 10 mV for the sub-ADC and 4.5 mV for the flash at every corner, and the mean stays within 2.5 mV of zero. A run of the bench takes 7 s of CPU at tt and 10 s at ff_cold. At tt the 15 comparators of the converter draw 140 uW, and the ladder 17 uA from the references.

The following checks were run once in stand-alone ngspice decks, which are not part of the project's benches:

| Check | Result |
|---|---|
| Threshold error without mismatch at tt, source of 300 ohm with 200 fF, 1 ohm with 200 fF, and 1 kohm with 500 fF | within 0.25 mV for both sizes (0.5 mV search step) |
| Same, 1 kohm with 500 fF, at ss_cold, ss_hot and ff_cold | within 0.25 mV |
| Input capacitance at 10 MHz, tt, strobe low | 14.5 fF per side for a sub-ADC, 89 fF per side for the flash |
| Ladder taps with six sub-ADCs (three on each strobe phase) and the flash, tt | r650 - r550 within 15 uV and r700 - r500 within 75 uV of their static values just before every decision, with peaks of 0.15 mV and 0.26 mV |
| Decoder into 100 fF, pa rise to output at half supply | 0.43 ns at tt, 0.66 ns at ss_cold, 0.68 ns at ss_hot, 0.28 ns at ff_cold |
| Decoder into 100 fF, pa fall to output at half supply | 0.45 ns at tt, 0.71 ns at ss_cold, 0.72 ns at ss_hot, 0.31 ns at ff_cold |
| Sub-ADC with decoder, differential inputs of +-0.2 V, +-0.12 V, +-0.08 V and 0 V | up, down and mid as expected |

The flash input capacitance loads the outputs of OTA C, so the benches of that OTA must include it. The crossing corners (fast and hot at low supply, passives against transistors) have not been run for these cells.

## Transistor count

| Cell | MOS | rppd | MIM |
|---|---|---|---|
| comparator | 27 | 3 | 0 |
| decoder | 20 | 0 | 0 |
| refladder | 0 | 8 | 5 |
| subadc (two comparators and a decoder) | 74 | 6 | 0 |
| flash (three comparators) | 81 | 9 | 0 |

The converter holds 15 comparators and 6 decoders, which gives 525 MOS and 45 rppd, against the 430 devices that the simulation-time budget allowed.
