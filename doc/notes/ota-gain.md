# OTA gain: folded first stage

A plain two-stage Miller OTA (PMOS pair, NMOS loads, NMOS common source) came out near 58 dB when its gain was estimated from device sweeps. The sg13_lv NMOS has an intrinsic gain (gm/gds) of 15 to 30 between 0.3 V and 0.6 V of drain voltage at every length, so each NMOS-loaded stage stops near 25. No NMOS cascode fits in the output stage, because the output must reach 0.4 V at ss_cold with 50 mV of margin on every device.

The first stage was therefore folded. The input pair drains into NMOS sinks at about 0.25 V, and NMOS cascodes carry the signal to the first-stage output, which long PMOS sources load. The fold source current is 0.6 of the tail current, enough to keep the cascodes on during slewing.

## Raising the gain to 70 dB

The first folded version reached 65.4 dB at tt and 61.6 dB at ss_hot, against the 66 dB that the stage-1 configuration needs at every corner. These changes brought OTA A to 70.6 dB at tt and 67.4 dB at ss_hot (71.5 dB at ss_cold, 73.5 dB at ff_cold, all from the loop bench in `.ci/run` on a clean clone of commit 1859191):

| Change | Effect |
|---|---|
| fold-node bias from a resistor instead of a triode device (see the fold-bias note) | cascodes keep 32 mV or more at ss_hot instead of 7 mV |
| fold sources 4 um long (was 1 um), cascodes 0.6 um (was 0.5 um), widths scaled to keep the currents | first-stage output resistance about 1.4 times |
| sinks and second stage 0.75 um (was 0.5 um), second-stage loads and their bias diode 0.5 um (was 0.3 um) | second-stage gain about 1.25 times |
| nulling resistor 1.4 kohm (was 0.9 kohm) | the left-half-plane zero moves from about 310 MHz to 160 MHz and returns the phase margin that the larger gate capacitance on xp took |

Some changes were tried and not kept:

- Sinks and output devices 1 um long gave only 0.5 dB more and cost 7 degrees of phase margin, because their gates load xp, the Miller node.
- A 120 um input pair gave 0.7 dB but raised the memory figure by about 40 %, because the memory follows C_in / A.
- Loads 0.8 um long gave 1 dB more, but their 1.5 pF of gate on cmc left the common-mode loop without a crossover in p1 and slowed the CMFB start-up (see the CMFB and start-up notes).

At ss_cold every device stays at least 95 mV beyond saturation with the outputs at 0.4 V and 0.8 V (the tail is the closest).

The figures of the earlier versions, the effects in the table, the changes not kept and the saturation margins come from stand-alone device sweeps and copies of the loop bench run while the OTA was designed; those decks are not kept.
