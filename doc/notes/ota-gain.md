# OTA gain: folded first stage

A plain two-stage Miller OTA (PMOS pair, NMOS loads, NMOS common source) came out near 58 dB when its gain was estimated from device sweeps. The sg13_lv NMOS has an intrinsic gain (gm/gds) of 15 to 30 between 0.3 V and 0.6 V of drain voltage at every length, so each NMOS-loaded stage stops near 25. No NMOS cascode fits in the output stage, because the output must reach 0.4 V at ss_cold with 50 mV of margin on every device.

The first stage was therefore folded. The input pair drains into NMOS sinks at about 0.27 V, and NMOS cascodes carry the signal to the first-stage output, which long PMOS sources load. The output resistance there is about 56 kohm, so the first stage gains about 100 and the whole OTA 65 dB at tt. The fold source current is 0.6 of the tail current, enough to keep the cascodes on during slewing.
