# Comparator loads in the loop bench

Each OTA output in the converter drives the comparators of two sub-ADCs, and OTA C drives sub-ADC 6 and the flash. The loop bench now instantiates all of them as the comparator cell, on the refladder cell, with their strobes on p1eb and p2eb as in the converter. Sub-ADCs 2 and 3 sit on OTA A, 4 and 5 on OTA B, and 6 with the three flash comparators on OTA C. They replace the estimated capacitors of 12 fF a side on OTAs A and B and 60 fF a side on OTA C.

A stand-alone AC run of the cell at tt (inputs at 0.6 V, 10 MHz) gives 7.0 fF per input at scale 1 and 28.9 fF at scale 6, equal within 0.1 fF in reset and latched. OTAs A and B therefore carry 28 fF a side and OTA C 101 fF a side (87 fF of flash and 14 fF of sub-ADC 6). That deck is not kept.

## Latches at the operating point

In each static phase state, half of the comparators have their strobe high. With their latches left free, an operating point of a copy of the deck at tt put both latch nodes of every latched comparator at about 0.59 V, which is the metastable solution. The deck now holds each latched comparator at the decision that a zero residue gives, through 100 ohm resistors from its latch nodes to the rails. The resistors are 1e12 ohm in the other phase state and in the clocked run. With them, the q outputs are within 1 uV of the rails (latch_error_p2_v and latch_error_p1_v at tt, `signoff sim signoff/numpipetrim.toml loop --corner tt -j 1 --out build/signoff/h3.loop.tt`). The resistors reach the latch nodes by their hierarchical names, and a misspelt name would silently create a node of its own. The deck therefore checks the q outputs of the latched comparators in both states and stops with exit code 1 if they are more than 50 mV off in total. A copy of the deck with two names misspelt stopped with latch_error_p2_v = 0.58.

## Results

The margins of the estimated loads (tt, `signoff sim signoff/numpipetrim.toml loop --corner tt` with the previous deck) were 67.6, 88.3, 75.3, 67.6 and 96.4 degrees, in the row order of the table below. The table gives the new deck on the cells of commit 4c60dbd, run before the latch check was added (the check changes no figure). ss_cold and ff_cold were run with `-j 1 --out build/signoff/h3.loop.CORNER`, and tt and ss_hot without. Every figure is in degrees, and each crossover is that of the differential loop in the named configuration.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pm_a_stage1_deg | 67.4 | 79.8 | 69.0 | 64.8 |
| pm_a_stage2_deg | 88.0 | 100.7 | 86.8 | 89.2 |
| pm_b_deg | 74.8 | 87.5 | 75.0 | 74.5 |
| pm_c_deg | 66.3 | 77.6 | 66.4 | 65.4 |
| pm_cm_deg | 96.2 | 98.2 | 97.6 | 95.8 |
| crossover, stage 1 (MHz) | 97.7 | 118.0 | 71.1 | 141.0 |
| crossover, stage 2 (MHz) | 85.2 | 98.7 | 64.7 | 115.6 |
| crossover, stage 3 (MHz) | 81.8 | 95.2 | 61.5 | 112.8 |
| crossover, stage 4 (MHz) | 89.9 | 104.1 | 67.4 | 123.8 |
| crossover, stage 5 (MHz) | 82.5 | 97.3 | 61.8 | 114.3 |
| crossover, stage 6 (MHz) | 101.8 | 130.1 | 76.5 | 141.2 |

Every margin holds its 55 degree row, so no cell was changed. The worst is pm_a_stage1_deg at ff_cold. OTA C lost 1.3 degrees at tt, and the flash load cost its stage-6 loop about 6 MHz of crossover there. The deck now takes 43 s to 56 s a corner, against 18 s with the estimated capacitors at tt.

These margins were run before the CMFB update gates were widened for the settling fix and before core_a was simulated extracted. The README gives the margins of the present cells from the clean-clone run of commit a33c41e.
